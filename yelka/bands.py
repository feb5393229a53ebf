"""Band table figures: range, overlap of adjacent coarse bands and fine LSB."""

import csv
import math
import pathlib

BANDS = 32
FINE_STEPS = 63
HEADER = ["band", "f_fine0_hz", "f_fine63_hz"]


class BandTableError(ValueError):
    pass


def check(table):
    """Validate a table given as {band: (f at fine 0, f at fine 63)} in Hz."""
    if not isinstance(table, dict):
        raise BandTableError("band table must map band to (f fine 0, f fine 63)")
    if sorted(table) != list(range(BANDS)):
        missing = sorted(set(range(BANDS)) - set(table))
        extra = sorted(set(table) - set(range(BANDS)), key=str)
        raise BandTableError("band table needs bands 0..%d exactly (missing %s, extra %s)"
                             % (BANDS - 1, missing, extra))
    for band in range(BANDS):
        pair = table[band]
        if len(pair) != 2:
            raise BandTableError("band %d needs two frequencies" % band)
        high, low = (float(value) for value in pair)
        if not (math.isfinite(high) and math.isfinite(low)) or high <= 0 or low <= 0:
            raise BandTableError("band %d holds an invalid frequency" % band)
        if high <= low:
            raise BandTableError("band %d: fine code 63 is not below fine code 0" % band)
    for band in range(BANDS - 1):
        if table[band + 1][0] >= table[band][0]:
            raise BandTableError("band %d at fine 0 is not below band %d" % (band + 1, band))
    return table


def overlaps(table):
    """Overlap of band k + 1 on band k, as a percentage of band k's fine span, k = 0..30."""
    check(table)
    result = []
    for band in range(BANDS - 1):
        high, low = table[band]
        result.append(100.0 * (table[band + 1][0] - low) / (high - low))
    return result


def overlap_pct(table):
    return min(overlaps(table))


def worst_pair(table):
    """Lower band of the pair with the least overlap."""
    values = overlaps(table)
    return values.index(min(values))


def fine_lsb_hz(table):
    """Largest mean fine step over the bands."""
    check(table)
    return max((high - low) / FINE_STEPS for high, low in table.values())


def fmax_hz(table):
    return check(table)[0][0]


def write_csv(path, table):
    check(table)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(HEADER)
        for band in range(BANDS):
            writer.writerow([band, "%.1f" % table[band][0], "%.1f" % table[band][1]])


def read_csv(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise BandTableError("no band table at %s" % path)
    table = {}
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or [cell.strip() for cell in rows[0]] != HEADER:
        raise BandTableError("%s: header must be %s" % (path, ",".join(HEADER)))
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != 3:
            raise BandTableError("%s line %d: three columns expected" % (path, number))
        try:
            band = int(row[0])
            values = (float(row[1]), float(row[2]))
        except ValueError:
            raise BandTableError("%s line %d: not a number" % (path, number)) from None
        if band in table:
            raise BandTableError("%s line %d: band %d repeated" % (path, number, band))
        table[band] = values
    return check(table)
