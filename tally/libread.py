# ---------------------------------------------------------------
# libread.py  Liberty access shared by the readers
# ---------------------------------------------------------------

import dataclasses
import pathlib

from liberty.parser import parse_liberty
from liberty.types import EscapedString


class LibertyError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Table:
    index_1: tuple
    index_2: tuple
    values: tuple

    def at(self, row, column=0):
        return self.values[row][column]

    @property
    def scalar(self):
        return not self.index_1


def text(value):
    return value.value if isinstance(value, EscapedString) else str(value)


def single(group, key, where):
    """The value of an attribute given at most once, or None."""
    values = group.get_attributes(key)
    if len(values) > 1:
        raise LibertyError(f"{where}: {key} given {len(values)} times")
    return text(values[0]) if values else None


def one(group, key, where):
    found = single(group, key, where)
    if found is None:
        raise LibertyError(f"{where}: no {key}")
    return found


def numbers(value, where):
    items = value if isinstance(value, list) else [value]
    found = []
    for item in items:
        for word in text(item).replace("\\\n", "").split(","):
            try:
                found.append(float(word))
            except ValueError:
                raise LibertyError(f"{where}: {word.strip()!r} is not a number") from None
    return tuple(found)


def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: no Liberty file")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        first = str(error).splitlines()[0] if str(error) else type(error).__name__
        raise LibertyError(f"{path}: unreadable Liberty: {first}") from None
    if library.group_name != "library":
        raise LibertyError(f"{path}: top group is {library.group_name}, not library")
    return library


def templates(library):
    """Variables and indices of every table and power template, by name."""
    found = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for group in library.get_groups(kind):
            name = text(group.args[0]) if group.args else ""
            where = f"{kind} {name}"
            variables = tuple(value for value in (single(group, key, where) for key in ("variable_1", "variable_2"))
                              if value is not None)
            indices = tuple(numbers(group.get_attributes(key)[0], where) if group.get_attributes(key) else None
                            for key in ("index_1", "index_2"))
            found[name] = (variables, *indices)
    return found


def table(parent, name, axes, known, where):
    """One table of a group, on the axes given; a 1-D table comes back as one column."""
    groups = parent.get_groups(name)
    if not groups:
        raise LibertyError(f"{where}: no {name} table")
    if len(groups) > 1:
        raise LibertyError(f"{where}: {len(groups)} {name} tables")
    group = groups[0]
    where = f"{where} {name}"
    template = text(group.args[0]) if group.args else ""
    if template == "scalar":
        return scalar(group, where)
    if template not in known:
        raise LibertyError(f"{where}: no template {template!r}")
    variables, index_1, index_2 = known[template]
    if variables != tuple(axes):
        raise LibertyError(f"{where}: template {template} has variables {', '.join(variables)}, "
                           f"expected {', '.join(axes)}")

    # a table's own index overrides its template's
    own = [group.get_attributes(key) for key in ("index_1", "index_2")]
    index_1 = numbers(own[0][0], where) if own[0] else index_1
    index_2 = numbers(own[1][0], where) if own[1] else index_2
    if not index_1 or (len(axes) == 2 and not index_2):
        raise LibertyError(f"{where}: index_1 or index_2 missing")

    rows = group.get_attributes("values")
    if len(rows) != 1:
        raise LibertyError(f"{where}: values given {len(rows)} times")
    items = rows[0] if isinstance(rows[0], list) else [rows[0]]
    values = tuple(numbers(item, where) for item in items)
    shape = (len(index_1), len(index_2)) if len(axes) == 2 else (1, len(index_1))
    if len(values) != shape[0] or any(len(line) != shape[1] for line in values):
        widths = "/".join(str(width) for width in sorted({len(line) for line in values}))
        raise LibertyError(f"{where}: values are {len(values)} rows of {widths}, "
                           f"index is {shape[0]} x {shape[1]}")
    if len(axes) == 1:
        return Table(index_1, (0.0,), tuple((value,) for value in values[0]))
    return Table(index_1, index_2, values)


def scalar(group, where):
    """A table of Liberty's predefined scalar template: one value and no index."""
    rows = group.get_attributes("values")
    if len(rows) != 1:
        raise LibertyError(f"{where}: values given {len(rows)} times")
    items = rows[0] if isinstance(rows[0], list) else [rows[0]]
    values = [value for item in items for value in numbers(item, where)]
    if len(values) != 1:
        raise LibertyError(f"{where}: scalar table holds {len(values)} values")
    return Table((), (), ((values[0],),))
