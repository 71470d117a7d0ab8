# ---------------------------------------------------------------
# preflight.py  modules and tools needed before any build step
# ---------------------------------------------------------------

import argparse
import ast
import importlib
import os
import pathlib
import shutil
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
OWN_PACKAGE = "tally"

# signoff runs magic, netgen and klayout itself, and the demo's ORFS run
# needs yosys, openroad and klayout, so all of them are looked for here.
TOOLS = ("signoff", "ngspice", "klayout", "magic", "netgen",
         "yosys", "openroad", "iverilog", "vvp")


class PreflightError(Exception):
    pass


# ---------------------------------------------------------------
# modules
# ---------------------------------------------------------------

def project_sources(root=ROOT):
    return sorted((root / OWN_PACKAGE).rglob("*.py")) + sorted((root / "tests").glob("*.py"))


def imported_names(path):
    path = pathlib.Path(path)
    try:
        text = path.read_text()
        tree = ast.parse(text, filename=str(path))
    except (OSError, UnicodeDecodeError) as error:
        raise PreflightError(f"cannot read {path}: {error}")
    except SyntaxError as error:
        raise PreflightError(f"cannot parse {path}: line {error.lineno}: {error.msg}")

    names = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            names.update(alias.name.split(".")[0] for alias in node.names)
        elif isinstance(node, ast.ImportFrom) and node.level == 0:
            names.add(node.module.split(".")[0])
    return names


def third_party(names):
    return {name for name in names
            if name not in sys.stdlib_module_names and name != OWN_PACKAGE}


def find_module(name):
    # The module is imported, not only located, so that a package whose own
    # dependency is missing stops the build here as well.
    try:
        importlib.import_module(name)
    except Exception:
        return False
    return True


def check_modules(paths):
    problems, users = [], {}
    for path in paths:
        try:
            names = third_party(imported_names(path))
        except PreflightError as error:
            problems.append(str(error))
            continue
        for name in names:
            users.setdefault(name, []).append(pathlib.Path(path))

    for name in sorted(users):
        if not find_module(name):
            first = display(users[name][0])
            more = len(users[name]) - 1
            where = f"{first} and {more} more" if more else first
            problems.append(f"missing module {name} (imported by {where})")
    return problems, sorted(users)


def display(path):
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


# ---------------------------------------------------------------
# tools
# ---------------------------------------------------------------

def check_tools(names):
    return [f"missing tool {name} (not on PATH)" for name in names if shutil.which(name) is None]


def check_flow(flow_home):
    if not flow_home:
        return ["missing OpenROAD-flow-scripts (FLOW_HOME is not set)"]
    makefile = pathlib.Path(flow_home) / "Makefile"
    if not makefile.is_file():
        return [f"missing OpenROAD-flow-scripts (no {makefile})"]
    return []


# ---------------------------------------------------------------
# command line
# ---------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tally.preflight")
    parser.add_argument("--source", action="append", type=pathlib.Path,
                        help="Python file to scan (default: tally/ and tests/*.py)")
    parser.add_argument("--tool", action="append",
                        help=f"program to find on PATH (default: {', '.join(TOOLS)})")
    parser.add_argument("--flow-home", default=os.environ.get("FLOW_HOME", ""),
                        help="OpenROAD-flow-scripts flow folder (default: $FLOW_HOME)")
    options = parser.parse_args(argv)

    sources = options.source or project_sources()
    tools = options.tool or list(TOOLS)
    if not sources:
        print("preflight: no Python sources to scan", file=sys.stderr)
        return 1

    module_problems, modules = check_modules(sources)
    problems = module_problems + check_tools(tools) + check_flow(options.flow_home)
    for problem in problems:
        print(f"preflight: {problem}", file=sys.stderr)
    if problems:
        print(f"preflight: {len(problems)} missing or unreadable, interpreter {sys.executable}",
              file=sys.stderr)
        return 1

    print(f"preflight: {len(sources)} sources, modules {' '.join(modules) or 'none'}, "
          f"{len(tools)} tools, {options.flow_home}/Makefile found")
    return 0


if __name__ == "__main__":
    sys.exit(main())
