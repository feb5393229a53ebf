"""Writing and running ngspice decks for the command benches."""

import os
import pathlib
import re
import resource
import subprocess

import numpy as np


class SimulationError(RuntimeError):
    pass


def root():
    return pathlib.Path(__file__).resolve().parent.parent


def corner():
    """The corner that signoff hands a command bench."""
    names = ("CORNER", "PROCESS", "VDD", "TEMP", "HEADER", "NETLIST", "DIR")
    missing = [n for n in names if not os.environ.get("SIGNOFF_" + n)]
    if missing:
        raise SimulationError("not run by signoff: SIGNOFF_%s unset" % ", SIGNOFF_".join(missing))
    return {
        "name": os.environ["SIGNOFF_CORNER"],
        "process": os.environ["SIGNOFF_PROCESS"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "seed": os.environ.get("SIGNOFF_SEED", ""),
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "dir": pathlib.Path(os.environ["SIGNOFF_DIR"]),
    }


def includes(levels=()):
    """Model and cell includes for a deck, then the connecting levels by name."""
    c = corner()
    lines = [".include %s" % c["header"], ".include %s" % c["netlist"]]
    lines += [".include %s" % (root() / "levels" / ("%s.spice" % name)) for name in levels]
    return "\n".join(lines) + "\n"


def kit_cells():
    """The kit's standard-cell netlists, for refbuf and the code buffers."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SimulationError("PDK_ROOT unset")
    path = pathlib.Path(pdk) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not path.is_file():
        raise SimulationError("kit cells not found at %s" % path)
    return ".include %s\n" % path


def subckt_lines(path, cell):
    """Ports of the subcircuit `cell` in a netlist, and its element lines as lists of words.

    Continuations are joined and "$" comments dropped; a missing file, a missing cell or a cell
    defined twice is an error."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SimulationError("no netlist %s" % path)
    ports = None
    body = []
    inside = False
    for line in path.read_text().replace("\n+", " ").splitlines():
        words = line.split("$")[0].split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            if inside:
                if ports is not None:
                    raise SimulationError("%s holds %s twice" % (path.name, cell))
                ports = words[2:]
        elif keyword == ".ends":
            inside = False
        elif inside and not keyword.startswith("*"):
            body.append(words)
    if ports is None:
        raise SimulationError("%s holds no subcircuit %s" % (path.name, cell))
    return ports, body


class Run:
    def __init__(self, name, log, cpu_s, folder, reversals=()):
        self.name = name
        self.log = log
        self.cpu_s = cpu_s
        self.folder = folder
        self.reversals = list(reversals)

    def measure(self, key):
        """A value printed by .meas or print as 'key = number'."""
        for line in self.log.splitlines():
            parts = line.split("=")
            if len(parts) >= 2 and parts[0].strip().lower() == key.lower():
                text = parts[1].split()[0] if parts[1].split() else ""
                try:
                    return float(text)
                except ValueError:
                    break
        raise SimulationError("%s: no value for %s" % (self.name, key))

    def data(self, name="wave"):
        return read_wrdata(self.folder / ("%s.txt" % name))


REVERSAL = re.compile(r"^Error: time reversal \(([-+0-9.eE]+)->([-+0-9.eE]+)\) in Icarus Shim VPI!$")


def reversals(log, slack):
    """Split a log into the Icarus shim's time reversals (in s) and its other error lines.

    The shim reports a reversal when ngspice rejects an analog step that the logic
    has already passed. A reversal up to slack is returned as a number; a larger one,
    or one that can't be read, stays an error line.
    """
    found, errors = [], []
    for line in log.splitlines():
        lower = line.lower()
        if not (lower.startswith(("error", "fatal")) or "simulation interrupted" in lower
                or "timestep too small" in lower):
            continue
        match = REVERSAL.match(line.strip())
        if slack is not None and match:
            back = float(match.group(1)) - float(match.group(2))
            if 0 <= back <= slack:
                found.append(back)
                continue
        errors.append(line)
    return found, errors


def run(deck, name, folder=None, cosim_slack=None):
    """Run one deck in batch mode and fail on any ngspice error.

    With cosim_slack (s), the Icarus shim's time reversals up to that size are
    counted on the Run and not taken as errors.
    """
    folder = pathlib.Path(folder or corner()["dir"])
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / ("%s.sp" % name)
    path.write_text(deck)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    proc = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    (folder / ("%s.log" % name)).write_text(proc.stdout)
    found, bad = reversals(proc.stdout, cosim_slack)
    if proc.returncode != 0 or bad:
        raise SimulationError("%s failed (exit %d): %s" % (name, proc.returncode, "; ".join(bad[:3])))
    return Run(name, proc.stdout, cpu, folder, found)


def read_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SimulationError("no waveform file %s" % path)
    with open(path) as handle:
        names = handle.readline().split()
        rows = np.loadtxt(handle, ndmin=2)
    if not names or rows.size == 0 or rows.shape[1] != len(names):
        raise SimulationError("garbled waveform file %s" % path)
    return {name: rows[:, i] for i, name in enumerate(names)}


def control(analysis, vectors, name="wave", extra=""):
    """A control block that runs one analysis and writes the vectors named."""
    return """.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
%s
%s
wrdata %s.txt %s
quit
.endc
""" % (analysis, extra, name, " ".join(vectors))
