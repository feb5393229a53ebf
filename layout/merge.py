"""Merge the parallel fingers of an extracted netlist into one instance each.

Magic writes one transistor a finger. Fingers of one model, width and length that share
gate, bulk and both channel nets are one device to the simulator, so they become one
instance with m set to their count and the mean of their junction areas and perimeters,
each finger's drain and source taken in the group's orientation. Every other line is kept.
"""
import re
import sys

MOSFETS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8")
JUNCTIONS = ("ad", "as", "pd", "ps")


class MergeError(ValueError):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise MergeError("continuation with nothing before it")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def parse_device(line):
    """Name, nets, model and parameters of a transistor line, or None for any other line."""
    words = line.split()
    if not words or not words[0].upper().startswith("X"):
        return None
    models = [k for k, word in enumerate(words) if word in MOSFETS]
    if not models:
        return None
    at = models[0]
    nets = words[1:at]
    if len(nets) != 4:
        raise MergeError("%s: %d terminals for a transistor" % (words[0], len(nets)))
    parameters = {}
    for word in words[at + 1:]:
        match = re.fullmatch(r"(\w+)=([-+0-9.eE]+)", word)
        if not match:
            raise MergeError("%s: unreadable parameter %s" % (words[0], word))
        parameters[match.group(1).lower()] = float(match.group(2))
    if sorted(parameters) != sorted(("w", "l") + JUNCTIONS):
        raise MergeError("%s: parameters %s, where w, l, ad, as, pd and ps are expected" % (words[0], " ".join(parameters)))
    return words[0], nets, words[at], parameters


def merge(text):
    lines = logical_lines(text)
    groups = {}
    order = []
    for number, line in enumerate(lines):
        device = parse_device(line)
        if device is None:
            order.append(line)
            continue
        name, (drain, gate, source, bulk), model, parameters = device
        key = (model, parameters["w"], parameters["l"], gate, bulk, frozenset((drain, source)))
        if key not in groups:
            groups[key] = (name, drain, source, [])
            order.append(key)
        first_drain = groups[key][1]
        values = dict(parameters)
        if drain != first_drain:
            values["ad"], values["as"] = parameters["as"], parameters["ad"]
            values["pd"], values["ps"] = parameters["ps"], parameters["pd"]
        groups[key][3].append(values)

    out = []
    for item in order:
        if isinstance(item, str):
            out.append(item)
            continue
        model, w, l, gate, bulk, _ = item
        name, drain, source, fingers = groups[item]
        count = len(fingers)
        mean = {key: sum(finger[key] for finger in fingers) / count for key in JUNCTIONS}
        out.append("%s %s %s %s %s %s w=%.6g l=%.6g %s m=%d" % (
            name, drain, gate, source, bulk, model, w, l,
            " ".join("%s=%.6g" % (key, mean[key]) for key in JUNCTIONS), count))
    return "\n".join(out) + "\n"


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: merge.py EXTRACTED MERGED")
    with open(sys.argv[1]) as handle:
        text = handle.read()
    try:
        merged = merge(text)
    except MergeError as error:
        sys.exit("merge.py: %s" % error)
    with open(sys.argv[2], "w") as handle:
        handle.write(merged)


if __name__ == "__main__":
    main()
