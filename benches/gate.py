import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from yelka import gate, spice, wave  # noqa: E402

STOP = 40e-6  # enable at 1 us, the slowest opening seen (19.4 us at slow-cold) and 12 us after it, with margin


def main():
    c = spice.corner()
    hold, worst, when, cpu = gate.run(c, STOP)
    print("hold_us = %.3f" % (hold * 1e6))
    print("error_mv = %.2f" % (worst * 1e3))
    print("error_at_us = %.3f" % (when * 1e6))
    print("cpu_s = %.1f" % cpu)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, wave.MeasurementError) as error:
        print("gate bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
