"""Small PNG plots for the datasheet, from the files that the benches leave in their run folders."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from yelka import bands, loop  # noqa: E402


def band_arrays(path):
    table = bands.read_csv(path)
    order = sorted(table)
    return (np.array(order, dtype=float), np.array([table[k][0] for k in order]),
            np.array([table[k][1] for k in order]))


def panels(tables):
    """Tables grouped by the part of their label before "/", in first-seen order; one group without it."""
    groups = {}
    for label, path in tables:
        panel, _, name = label.rpartition("/")
        groups.setdefault(panel, []).append((name, path))
    return list(groups.items())


def tuning(out, tables, title):
    """Fine span of every band, one bar a band and table; labels "ss/extracted" put ss's tables in one panel."""
    groups = panels(tables)
    figure, axes = plt.subplots(len(groups), 1, sharex=True, squeeze=False,
                                figsize=(6.4, 1.2 + 2.4 * len(groups)), dpi=100)
    for axis, (panel, members) in zip(axes[:, 0], groups):
        offsets = np.linspace(-0.2, 0.2, len(members)) if len(members) > 1 else [0.0]
        for index, ((label, path), offset) in enumerate(zip(members, offsets)):
            band, high, low = band_arrays(path)
            axis.vlines(band + offset, low / 1e9, high / 1e9, linewidth=2.0, color="C%d" % index, label=label)
        axis.axhspan(3.08, 3.22, color="0.85", zorder=0, label="3.08 to 3.22 GHz")
        axis.set_ylabel("GHz, fine 0 to 63")
        axis.legend(fontsize=7, loc="upper right")
        axis.grid(alpha=0.3)
        if panel:
            axis.set_title(panel, fontsize=8, loc="left")
    axes[-1, 0].set_xlabel("coarse band")
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(out)


def lock(out, trace_path, title):
    """TDC error and fine code y against time from a loop run's logic trace."""
    trace = loop.read_trace(trace_path)
    if trace["e"].size < 2:
        raise ValueError("trace %s holds fewer than two cycles" % trace_path)
    time_us = trace["time"] * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.0), dpi=100)
    top.step(time_us, trace["e"], where="post")
    top.set_ylabel("TDC error e")
    top.grid(alpha=0.3)
    bottom.plot(time_us, trace["y"], label="y")
    bottom.step(time_us, trace["code"], where="post", alpha=0.5, label="applied code")
    bottom.set_ylabel("fine code (LSB)")
    bottom.set_xlabel("time (us)")
    bottom.legend(fontsize=8)
    bottom.grid(alpha=0.3)
    top.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(out)


def main(argv):
    if len(argv) >= 5 and argv[1] == "tuning":
        pairs = argv[4:]
        if len(pairs) % 2:
            raise SystemExit("tuning OUT TITLE LABEL CSV [LABEL CSV ...]")
        tuning(argv[2], list(zip(pairs[0::2], pairs[1::2])), argv[3])
        return 0
    if len(argv) == 5 and argv[1] == "lock":
        lock(argv[2], argv[3], argv[4])
        return 0
    print("usage: python3 -m yelka.plots tuning OUT.png TITLE LABEL band_table.csv [...]\n"
          "       python3 -m yelka.plots lock OUT.png trace.txt TITLE", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
