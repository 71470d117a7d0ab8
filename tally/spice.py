# ---------------------------------------------------------------
# spice.py  corners, model header and ngspice runs
# ---------------------------------------------------------------

import dataclasses
import math
import os
import pathlib
import re
import subprocess
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "slices.limits.toml"
CORNERS = ("tt_1p20V_25C", "ss_1p08V_125C")

# cornerDIO.lib has no sf or fs section
PROCESSES = ("tt", "ss", "ff")
OSDI = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")


class SpiceError(Exception):
    pass


# ---------------------------------------------------------------
# corners
# ---------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def read_corners(path=LIMITS, names=CORNERS):
    path = pathlib.Path(path)
    try:
        with open(path, "rb") as handle:
            limits = tomllib.load(handle)
    except FileNotFoundError:
        raise SpiceError(f"{path}: no limits file")
    except tomllib.TOMLDecodeError as error:
        raise SpiceError(f"{path}: {error}")

    entries = limits.get("corner")
    if not isinstance(entries, list) or not entries:
        raise SpiceError(f"{path}: no [[corner]] entries")
    found = {}
    for entry in entries:
        if not isinstance(entry, dict) or not isinstance(entry.get("name"), str):
            raise SpiceError(f"{path}: a [[corner]] entry has no name")
        found[entry["name"]] = entry

    corners = []
    for name in names:
        entry = found.get(name)
        if entry is None:
            raise SpiceError(f"{path}: no corner {name}")
        process, vdd, temp = entry.get("process"), entry.get("vdd"), entry.get("temp")
        if process not in PROCESSES:
            raise SpiceError(f"{path}: corner {name} has process {process!r}, not one of {', '.join(PROCESSES)}")
        if not is_number(vdd) or vdd <= 0:
            raise SpiceError(f"{path}: corner {name} has no usable vdd")
        if not is_number(temp):
            raise SpiceError(f"{path}: corner {name} has no usable temp")
        # The header for other resistor, capacitor or HBT corners has not been
        # compared with signoff's, so such a corner stops the study.
        spreads = [key for key in ("res", "cap", "hbt") if key in entry]
        if spreads:
            raise SpiceError(f"{path}: corner {name} sets {', '.join(spreads)}, which the study does not follow")
        corners.append(Corner(name, process, float(vdd), temp))
    return corners


def number(value):
    return f"{value:g}"


def pdk_root():
    return os.environ.get("PDK_ROOT", "/opt/pdk")


# The header repeats the one that signoff writes for a bench, so that a
# study run and a signoff run of the same cell see the same models.
def header(corner, root=None):
    models = f"{root or pdk_root()}/ihp-sg13g2/libs.tech/ngspice/models"
    return "\n".join([
        f"* run at {corner.process}, {number(corner.vdd)} V, {number(corner.temp)} C",
        f".lib {models}/cornerMOSlv.lib mos_{corner.process}",
        f".lib {models}/cornerMOShv.lib mos_{corner.process}",
        f".lib {models}/cornerRES.lib res_typ",
        f".lib {models}/cornerCAP.lib cap_typ",
        f".lib {models}/cornerHBT.lib hbt_typ",
        f".lib {models}/cornerDIO.lib dio_{corner.process}",
        f".include {models}/sg13g2_bondpad.lib",
        ".option seed=1 ",
        f".temp {number(corner.temp)}",
        f".param vdd={number(corner.vdd)}",
    ]) + "\n"


# signoff's own settings, with a fixed seed for the random sources
def spiceinit(root=None):
    osdi = f"{root or pdk_root()}/ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set rndseed=1"]
    lines += [f"osdi {osdi}/{name}.osdi" for name in OSDI]
    return "\n".join(lines) + "\n"




# ---------------------------------------------------------------
# ngspice processes
# ---------------------------------------------------------------

FAULT = re.compile(r"\berror\b|timestep too small|simulation interrupted|doanalyses", re.IGNORECASE)
MARK = "@@tally-done"


def environment():
    env = dict(os.environ, OMP_NUM_THREADS="1")
    env.pop("SPICE_USERINIT_DIR", None)
    return env


def prepare(folder, deck_text, root=None):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck_text)
    (folder / ".spiceinit").write_text(spiceinit(root))
    return folder


def check_output(text, source):
    for line in text.splitlines():
        if FAULT.search(line):
            raise SpiceError(f"{source}: {line.strip()}")


class Session:
    """One ngspice process in pipe mode, fed a command batch at a time."""

    def __init__(self, folder, deck_text, root=None):
        self.folder = prepare(folder, deck_text, root)
        self.log = open(self.folder / "run.log", "w")
        self.cpu_s = 0.0
        self.runs = 0
        try:
            self.process = subprocess.Popen(
                ["ngspice", "-p", "run.sp"], cwd=self.folder, env=environment(),
                stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                text=True, bufsize=1)
        except FileNotFoundError:
            self.log.close()
            raise SpiceError("ngspice is not on PATH")

    def send(self, commands):
        self.runs += sum(1 for line in commands if line.strip().split()[:1] in (["run"], ["tran"], ["op"]))
        text = "\n".join([*commands, f"echo {MARK}"]) + "\n"
        try:
            self.process.stdin.write(text)
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SpiceError(f"{self.folder}: ngspice stopped")

        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == MARK:
                break
            lines.append(line)
        else:
            raise SpiceError(f"{self.folder}: ngspice stopped before the batch ended")
        output = "".join(lines)
        check_output(output, str(self.folder))
        return output

    def close(self):
        try:
            if self.process.poll() is None:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.stdin.close()
            rest = self.process.stdout.read()
            self.log.write(rest)
        except (BrokenPipeError, ValueError):
            pass
        _, status, usage = os.wait4(self.process.pid, 0)
        self.process.returncode = os.waitstatus_to_exitcode(status)
        self.cpu_s += usage.ru_utime + usage.ru_stime
        self.log.close()
        return self.process.returncode

    def __enter__(self):
        return self

    def __exit__(self, kind, value, trace):
        code = self.close()
        if kind is None and code != 0:
            raise SpiceError(f"{self.folder}: ngspice exited with {code}")
        return False


def batch(folder, deck_text, root=None):
    """One ngspice run in batch mode; returns its output and CPU seconds."""
    folder = prepare(folder, deck_text, root)
    try:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, env=environment(),
                                   stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH")
    output = process.stdout.read()
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    (folder / "run.log").write_text(output)
    if process.returncode != 0:
        raise SpiceError(f"{folder}: ngspice exited with {process.returncode}")
    check_output(output, str(folder))
    return output, usage.ru_utime + usage.ru_stime


MEASURE = re.compile(r"^\s*([a-z_][\w]*)\s*=\s*([-+0-9.eE]+)", re.IGNORECASE)
FAILED = re.compile(r"^\s*([a-z_][\w]*)\s*=\s*failed", re.IGNORECASE | re.MULTILINE)


def measures(text, names, source="ngspice"):
    """Values printed as 'name = number' for every name asked; a measure that failed or is missing is an error."""
    failed = {match.group(1).lower() for match in FAILED.finditer(text)}
    found = {}
    for line in text.splitlines():
        match = MEASURE.match(line)
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                raise SpiceError(f"{source}: unreadable value {line.strip()}")
            if not math.isfinite(value):
                raise SpiceError(f"{source}: {line.strip()}")
            found[match.group(1).lower()] = value
    result = {}
    for name in names:
        key = name.lower()
        if key in failed:
            raise SpiceError(f"{source}: measure {name} failed")
        if key not in found:
            raise SpiceError(f"{source}: no measure {name}")
        result[name] = found[key]
    return result
