"""Icarus runs of the loop controller's own testbenches, for the logic bench."""

import pathlib
import re
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^reset_unknowns = (\d+)$", re.M)


class LogicError(RuntimeError):
    pass


def _tool(name):
    path = shutil.which(name)
    if not path:
        raise LogicError("%s is not installed" % name)
    return path


def reset_unknowns(folder, rtl=None, bench=None):
    """Unknown output bits that the reset testbench counts after reset.

    The testbench is compiled and run in folder. rtl (the project's rtl/ by
    default) and bench (tests/rtl/tb_reset.sv) may point at copies. A failed
    compile, a run that prints no figure, or a run that fails with no unknown
    bit raises LogicError.
    """
    folder = pathlib.Path(folder)
    rtl = pathlib.Path(rtl) if rtl else ROOT / "rtl"
    bench = pathlib.Path(bench) if bench else ROOT / "tests" / "rtl" / "tb_reset.sv"
    sources = sorted(rtl.glob("*.sv"))
    if not sources:
        raise LogicError("no SystemVerilog source in %s" % rtl)
    if not bench.is_file():
        raise LogicError("no reset testbench at %s" % bench)
    folder.mkdir(parents=True, exist_ok=True)

    binary = folder / "tb_reset.vvp"
    compiled = subprocess.run([_tool("iverilog"), "-g2012", "-o", str(binary), "-s", "tb_reset",
                               *map(str, sources), str(bench)], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise LogicError("tb_reset does not compile:\n" + compiled.stderr[-3000:])

    run = subprocess.run([_tool("vvp"), "-n", str(binary)], capture_output=True, text=True, cwd=folder)
    found = FIGURE.findall(run.stdout)
    if len(found) != 1:
        raise LogicError("tb_reset printed %d reset_unknowns lines:\n%s" % (len(found), run.stdout[-3000:]))
    unknowns = int(found[0])
    if run.returncode != 0 and unknowns == 0:
        raise LogicError("tb_reset failed with no unknown bit:\n" + run.stdout[-3000:])
    return unknowns
