import json
import os
import pathlib
import pickle
import resource
import shutil
import subprocess
import sys

from model import plant

ROOT = pathlib.Path(__file__).resolve().parent.parent
HARNESS = ROOT / "model" / "harness.sv"
TOP = "loop_harness"
PERIOD_PS = 10000
WAKE_PS = 1  # the model reads the codes just after each rising reference edge
FS = 1e-15
SLOTS = 6

# REGISTER MAP
CTRL = 0x00
PRESET_COARSE = 0x04
PRESET_FINE = 0x08
KP = 0x0C
KI = 0x10
GAIN = 0x14
STATUS = 0x1C
FINE_NOW = 0x20
CODE_NOW = 0x24
KP_ACQ = 0x28
KI_ACQ = 0x2C
K_DESIGN = 0x30
COUNT_LSB = 0x34
BAND_LSB = 0x38
ENABLE, TRACK, N_SEL, BIAS_EN, DITHER_OFF = 1, 2, 4, 8, 16


class CosimError(RuntimeError):
    pass


# BUILD AND RUN

def rtl_sources(folder=None):
    folder = pathlib.Path(folder or ROOT / "rtl")
    sources = sorted(folder.glob("*.sv"))
    if not sources:
        raise CosimError("no RTL under %s" % folder)
    return sources


def simulate(module, jobs, folder, test_path=None, rtl=None):
    """Run a cocotb module on the harness in Icarus with a job list; returns (results, cpu_s).

    Jobs go in as JSON and results come back as a pickle, both in folder.
    """
    from cocotb_tools.runner import get_runner

    if shutil.which("iverilog") is None:
        raise CosimError("iverilog is not installed")
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    jobs_path = folder / "jobs.json"
    results_path = folder / "results.pkl"
    jobs_path.write_text(json.dumps(jobs))
    if results_path.exists():
        results_path.unlink()

    sources = rtl_sources(rtl)
    # The runner hands its own sys.path to the simulator's Python.
    for path in [str(ROOT)] + ([str(test_path)] if test_path else []):
        if path not in sys.path:
            sys.path.insert(0, path)
    environment = {"YELKA_JOBS": str(jobs_path), "YELKA_RESULTS": str(results_path)}
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    runner = get_runner("icarus")
    log = folder / "cocotb.log"
    try:
        runner.build(sources=[HARNESS] + sources, hdl_toplevel=TOP, build_dir=folder / "sim",
                     timescale=("1ps", "1fs"), build_args=["-g2012"], always=True,
                     log_file=folder / "build.log")
        runner.test(hdl_toplevel=TOP, test_module=module, build_dir=folder / "sim", test_dir=folder,
                    extra_env=environment, results_xml=str(folder / "results.xml"), log_file=log)
    except (SystemExit, subprocess.CalledProcessError, RuntimeError) as error:
        raise CosimError("cocotb run of %s failed: %s (see %s)" % (module, error, log))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if not results_path.is_file():
        raise CosimError("cocotb run of %s left no results (see %s)" % (module, log))
    with open(results_path, "rb") as handle:
        results = pickle.load(handle)
    if len(results) != len(jobs):
        raise CosimError("%d results for %d jobs" % (len(results), len(jobs)))
    return results, cpu


def load_jobs():
    path = os.environ.get("YELKA_JOBS")
    if not path:
        raise CosimError("YELKA_JOBS unset")
    return json.loads(pathlib.Path(path).read_text())


def save_results(results):
    with open(os.environ["YELKA_RESULTS"], "wb") as handle:
        pickle.dump(results, handle)


# RTL SIDE

class Bus:
    """One APB3 transfer at a time, advanced on each reference cycle."""

    def __init__(self, dut):
        self.dut = dut
        self.queue = []
        self.phase = 0
        self.replies = {}

    def write(self, address, value):
        self.queue.append((address, value, True, None))

    def read(self, address, key):
        self.queue.append((address, 0, False, key))

    @property
    def busy(self):
        return bool(self.queue) or self.phase != 0

    def advance(self):
        dut = self.dut
        if self.phase == 1:
            address, value, write, key = self.queue[0]
            if not write:
                self.replies[key] = dut.prdata.value.to_unsigned()
            dut.penable.value = 1
            self.phase = 2
        elif self.phase == 2:
            self.queue.pop(0)
            dut.psel.value = 0
            dut.penable.value = 0
            self.phase = 0
        if self.phase == 0 and self.queue:
            address, value, write, key = self.queue[0]
            dut.paddr.value = address
            dut.pwdata.value = value & 0xFFFFFFFF
            dut.pwrite.value = int(write)
            dut.psel.value = 1
            dut.penable.value = 0
            self.phase = 1


class RtlLogic:
    """pll_ctrl in Icarus, seen by the model once a reference cycle."""

    def __init__(self, dut):
        from cocotb.triggers import Timer

        self.dut = dut
        self.bus = Bus(dut)
        self.period = Timer(PERIOD_PS, "ps")
        self.slot = 0
        self.toggle = [0] * SLOTS
        self.slots = [getattr(dut, "div_at%d" % i) for i in range(SLOTS)]
        self.codes_handle = dut.codes
        self.q_handle = dut.q_next
        self.cycle = 0  # model reference edges since the loop started

    def codes(self):
        try:
            packed = self.codes_handle.value.to_unsigned()
        except ValueError:
            raise CosimError("unknown logic output at cycle %d" % self.cycle)
        if not packed >> 26:
            raise CosimError("fine lines are not a thermometer at cycle %d" % self.cycle)
        return plant.Codes(
            band=packed & 0x1F, fine=(packed >> 19) & 0x7F, p=(packed >> 5) & 0x1F, s=(packed >> 10) & 0x7,
            dither=(packed >> 13) & 0x7, div_rst_n=(packed >> 16) & 1, locked=(packed >> 17) & 1,
            cal_fail=(packed >> 18) & 1)

    def filter_state(self):
        """The filter's run flag and e, read with the codes."""
        try:
            return int(self.dut.dut.run.value), self.dut.dut.e.value.to_signed()
        except ValueError:
            raise CosimError("unknown run flag or e at cycle %d" % self.cycle)

    async def reset(self, writes):
        """Reset, then the register writes, and the model starts on the next edge."""
        from cocotb.triggers import Timer

        dut = self.dut
        dut.rst_n.value = 0
        await Timer(PERIOD_PS // 4, "ps")
        dut.rst_n.value = 1
        await Timer(PERIOD_PS - PERIOD_PS // 4 + WAKE_PS, "ps")
        for address, value in writes:
            self.bus.write(address, value)
        while self.bus.busy:
            self.bus.advance()
            await self.period
        self.cycle = 0
        return self.codes()

    async def step(self, word, edges):
        """Hand over the TDC word and the divider edges of this period, and wait one period."""
        self.q_handle.value = word
        now = self.cycle * PERIOD_PS * 1e-12 + WAKE_PS * 1e-12
        for edge in edges:
            # an edge within the wake-up time of its reference edge reaches the logic at once
            delay = max(int(round((edge - now) / FS)), 1) if edge > now - WAKE_PS * 1e-12 else 0
            if not 0 < delay < (1 << 31):
                raise CosimError("divider edge %.4g s away from cycle %d" % (edge - now, self.cycle))
            self.toggle[self.slot] ^= 1
            self.slots[self.slot].value = (self.toggle[self.slot] << 31) | delay
            self.slot = (self.slot + 1) % SLOTS
        if self.bus.busy:
            self.bus.advance()
        await self.period
        self.cycle += 1
        return self.codes()

    def write(self, address, value):
        self.bus.write(address, value)

    def read(self, address, key):
        self.bus.read(address, key)


# SETTINGS

def control(ratio, track=False, dither=True):
    return (ENABLE | BIAS_EN | (TRACK if track else 0) | (N_SEL if ratio == 32 else 0)
            | (0 if dither else DITHER_OFF))


def track_writes(band, preset, ratio, gain=1.0, kp=None, ki=None, dither=True):
    """Registers of a start-in-track run from preset codes, with the reset gains unless given."""
    writes = [(PRESET_COARSE, band), (PRESET_FINE, int(round(preset * 65536))),
              (GAIN, int(round(gain * 4096)))]
    if kp is not None:
        writes += [(KP, int(round(kp * 65536))), (KI, int(round(ki * 65536)))]
    return writes + [(CTRL, control(ratio, track=True, dither=dither))]


def cold_writes(ratio, dither=True):
    return [(CTRL, control(ratio, dither=dither))]
