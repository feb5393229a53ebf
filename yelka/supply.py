"""Supply current of each block of a level, from the currents of its devices on the supply nets."""

import pathlib

import numpy as np

MOSFETS = {
    "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8",
    "sky130_fd_pr__pfet_01v8_hvt",
}
RESISTOR = "sky130_fd_pr__res_high_po"
# The kit's fixed-width resistors wrap the generic one as instance x0
BINNED = {"sky130_fd_pr__res_high_po_%s" % width for width in ("0p35", "0p69", "1p41", "2p85", "5p73")}
CAPACITORS = {"sky130_fd_pr__cap_mim_m3_1"}


class SupplyError(ValueError):
    pass


def _lines(text):
    """Logical lines of a SPICE file with continuations joined and comments dropped."""
    joined = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip() if " $" in raw or raw.startswith("$") else raw.rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise SupplyError("continuation with nothing before it")
            joined[-1] += " " + stripped[1:]
        else:
            joined.append(stripped)
    return joined


def subcircuits(texts):
    """Ports and element lines of every .subckt in the texts, nested ones included."""
    found = {}
    for text in texts:
        stack = []
        for line in _lines(text):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                if len(words) < 2:
                    raise SupplyError("unnamed .subckt")
                ports = [word for word in words[2:] if "=" not in word]
                stack.append((words[1].lower(), [port.lower() for port in ports], []))
            elif keyword == ".ends":
                if not stack:
                    raise SupplyError(".ends without .subckt")
                name, ports, body = stack.pop()
                if name in found and found[name] != (ports, body):
                    raise SupplyError("subcircuit %s defined twice" % name)
                found[name] = (ports, body)
            elif stack and not keyword.startswith("."):
                stack[-1][2].append([word.lower() for word in words])
        if stack:
            raise SupplyError("subcircuit %s has no .ends" % stack[-1][0])
    return found


def _instance(words):
    nets = [word for word in words[1:] if "=" not in word]
    if len(nets) < 2:
        raise SupplyError("instance %s names no subcircuit" % words[0])
    return nets[:-1], nets[-1]


def _walk(library, cell, nets, path, supplies, terms):
    if cell not in library:
        raise SupplyError("no subcircuit %s" % cell)
    ports, body = library[cell]
    if len(ports) != len(nets):
        raise SupplyError("%s has %d ports, %d nets given at %s" % (cell, len(ports), len(nets), path or "top"))
    outer = dict(zip(ports, nets))
    prefix = path + "." if path else ""

    def net(name):
        return outer.get(name, prefix + name if name not in ("0", "gnd") else "0")

    for words in body:
        name = words[0]
        kind = name[0]
        if kind == "x":
            inner, model = _instance(words)
            here = [net(n) for n in inner]
            where = prefix + name
            if model in MOSFETS:
                if len(here) != 4:
                    raise SupplyError("%s: %d terminals for a MOSFET" % (where, len(here)))
                # ngspice gives id in the direction of conduction, from the higher of drain
                # and source to the lower, whichever terminal is named drain. A device with
                # one terminal on a supply draws id from it while its other terminal stays
                # below the supply, as every logic and bias node does.
                vector = "@m.%s.m%s[id]" % (where, model)
                drain, _, source, _ = here
                if (drain in supplies) != (source in supplies):
                    terms.append((drain if drain in supplies else source, vector, 1.0))
            elif model == RESISTOR or model in BINNED:
                if len(here) != 3:
                    raise SupplyError("%s: %d terminals for a resistor" % (where, len(here)))
                inside = where if model == RESISTOR else where + ".x0"
                first, second, _ = here
                if first in supplies and second not in supplies:
                    terms.append((first, "@r.%s.rhead[i]" % inside, 1.0))
                elif second in supplies and first not in supplies:
                    terms.append((second, "@r.%s.rbody[i]" % inside, -1.0))
            elif model in CAPACITORS:
                continue  # a capacitor draws no mean current over whole periods
            elif model.startswith("sky130_fd_pr__"):
                if any(n in supplies for n in here):
                    raise SupplyError("%s: device %s on a supply is not handled" % (where, model))
            else:
                _walk(library, model, here, where, supplies, terms)
        elif kind == "r":
            first, second = net(words[1]), net(words[2])
            vector = "@r.%s%s[i]" % (prefix, name) if prefix else "@%s[i]" % name
            if first in supplies and second not in supplies:
                terms.append((first, vector, 1.0))
            elif second in supplies and first not in supplies:
                terms.append((second, vector, -1.0))
        elif kind in "ck":
            continue
        elif kind == "l":
            if net(words[1]) in supplies or net(words[2]) in supplies:
                raise SupplyError("%s: inductor on a supply is not handled" % (prefix + name))
        else:
            raise SupplyError("%s: element kind %s is not handled" % (prefix + name, kind))


def block_terms(library, level, nets, supplies):
    """For each instance in level, the (supply net, vector, sign) whose sum is the current it draws.

    nets are the level's port nets in the deck, and the level is instanced as x<level>.
    """
    if level not in library:
        raise SupplyError("no subcircuit %s" % level)
    ports, body = library[level]
    if len(ports) != len(nets):
        raise SupplyError("%s has %d ports, %d nets given" % (level, len(ports), len(nets)))
    outer = dict(zip(ports, nets))
    top = "x" + level
    supplies = set(supplies)
    blocks = {}
    for words in body:
        if words[0][0] != "x":
            continue
        inner, model = _instance(words)
        here = [outer.get(n, n if n == "0" else top + "." + n) for n in inner]
        if model in MOSFETS or model == RESISTOR:
            raise SupplyError("%s: a bare device in the level is not a block" % words[0])
        if model.startswith("sky130_fd_pr__"):
            continue
        terms = []
        _walk(library, model, here, "%s.%s" % (top, words[0]), supplies, terms)
        blocks[words[0][1:]] = terms
    return blocks


def read_library(paths):
    texts = []
    for path in paths:
        path = pathlib.Path(path)
        if not path.is_file():
            raise SupplyError("no netlist %s" % path)
        texts.append(path.read_text(errors="replace"))
    return subcircuits(texts)


def mean_power(time, data, terms, supply_voltage, start, stop):
    """Mean power (W) that a block draws from its supplies over start..stop.

    supply_voltage maps a supply net to its voltage vector. Every vector a term names
    must be in data."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2 or np.any(np.diff(time) <= 0):
        raise SupplyError("time must increase")
    slack = 0.5 * np.median(np.diff(time))  # the ends may fall a rounding short of the window
    if time[0] > start + slack or time[-1] < stop - slack or not stop > start:
        raise SupplyError("data covers %.4g..%.4g s, the window needs %.4g..%.4g s"
                          % (time[0], time[-1], start, stop))
    inside = (time >= start) & (time <= stop)
    power = np.zeros(np.count_nonzero(inside))
    for supply, vector, sign in terms:
        if vector not in data:
            raise SupplyError("no vector %s in the run" % vector)
        if supply not in supply_voltage:
            raise SupplyError("no voltage for supply %s" % supply)
        current = np.asarray(data[vector], dtype=float)[inside]
        voltage = np.asarray(supply_voltage[supply], dtype=float)[inside]
        if not np.all(np.isfinite(current)):
            raise SupplyError("%s holds nan or inf" % vector)
        power += sign * current * voltage
    t = time[inside]
    return float(np.trapezoid(power, t) / (t[-1] - t[0]))
