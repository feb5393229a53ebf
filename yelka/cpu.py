"""CPU seconds of every bench run under a signoff run folder."""

import pathlib
import re
import sys

LINE = re.compile(r"^\s*cpu_s\s*=\s*(\S+)\s*$")
CLOCK = re.compile(r"^(\d+)m(\d+(?:[.,]\d+)?)s$")  # bash prints the locale's decimal mark


def read_log(path):
    """The cpu_s figure of one command log, or None where the bench printed none."""
    values = []
    for line in pathlib.Path(path).read_text(errors="replace").splitlines():
        match = LINE.match(line)
        if match:
            values.append(float(match.group(1)))
    if len(values) > 1:
        raise ValueError("%s prints cpu_s %d times" % (path, len(values)))
    return values[0] if values else None


def collect(spec_folder):
    """(run, seconds) for each command.log below spec_folder, seconds None where missing."""
    folder = pathlib.Path(spec_folder)
    if not folder.is_dir():
        raise FileNotFoundError("no run folder %s" % folder)
    runs = []
    for log in sorted(folder.rglob("command.log")):
        runs.append(("/".join(log.parent.relative_to(folder).parts), read_log(log)))
    if not runs:
        raise FileNotFoundError("no command.log below %s" % folder)
    return runs


def summary(runs):
    timed = [(name, seconds) for name, seconds in runs if seconds is not None]
    if not timed:
        raise ValueError("no run printed cpu_s")
    longest = max(timed, key=lambda item: item[1])
    missing = [name for name, seconds in runs if seconds is None]
    return sum(seconds for _, seconds in timed), longest, missing


def _clock(word):
    match = CLOCK.match(word)
    if not match:
        raise ValueError("%r is not a time of the shell's times" % word)
    return int(match.group(1)) + float(match.group(2).replace(",", ".")) / 60


def children_minutes(text):
    """User plus system minutes of the shell's children, from the two lines that bash's times prints."""
    lines = [line.split() for line in text.strip().splitlines()]
    if len(lines) != 2 or any(len(words) != 2 for words in lines):
        raise ValueError("times printed %d lines where it prints 2 of 2 fields" % len(lines))
    user, system = lines[1]
    return _clock(user) + _clock(system)


def main(argv):
    if len(argv) == 3 and argv[1] == "--times":
        minutes = children_minutes(pathlib.Path(argv[2]).read_text())
        print("CI CPU: %.1f min of every process it waited for (user and system), against 180" % minutes)
        return 0
    if len(argv) != 2:
        print("usage: python3 -m yelka.cpu build/signoff/NAME/spec | --times FILE", file=sys.stderr)
        return 2
    runs = collect(argv[1])
    total, longest, missing = summary(runs)
    for name, seconds in runs:
        print("  %-28s %s" % (name, "no cpu_s printed" if seconds is None else "%.0f s" % seconds))
    print("CPU over %d runs: %.1f min in all, longest %s at %.1f min" % (len(runs), total / 60, longest[0], longest[1] / 60))
    if missing:
        print("runs that printed no cpu_s: %s" % ", ".join(missing))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
