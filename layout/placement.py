# Core sizing rules and common-centroid placement

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

VARIANT = "replica_degenerated_diode"
MOS_SECTIONS = ("nmos_unit", "ma_unit", "pmos_unit", "series_unit", "compensation", "startup", "startup_pullup",
                "startup_cutoff")
COUNTS = ("mn1", "mn2", "ma", "mp1", "mp2", "mp3")
DUMMIES = {
    "nmos_dummies": "one at each end of each row of the NMOS pair array",
    "pmos_dummies": "one at each end of each row of the PMOS array",
    "series_dummies": "the same number at each end of the series row",
}


KINDS = {int: "whole number", float: "number", str: "string"}


class Refused(Exception):
    """A sizing that the layout cannot draw."""


@dataclass
class Device:
    model: str
    w: float
    l: float


@dataclass
class Sizing:
    path: str
    units: dict = field(default_factory=dict)
    counts: dict = field(default_factory=dict)

    @property
    def nmos_rows(self):
        return self.counts["nmos_dummies"] // 2

    @property
    def pmos_rows(self):
        return self.counts["pmos_dummies"] // 2

    @property
    def series_ends(self):
        return self.counts["series_dummies"] // 2


def read_sizing(path):
    """Read the core sections of a sizing file, refusing what the layout cannot draw."""
    path = Path(path)
    name = str(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise Refused(f"{name}: cannot read ({error.strerror})") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise Refused(f"{name}: not a TOML file ({error})") from None
    sizing = Sizing(name)

    def table(section):
        found = data.get(section)
        if not isinstance(found, dict):
            raise Refused(f"{name}: missing table [{section}]")
        return found

    def value(section, key, kind):
        found = table(section)
        if key not in found:
            raise Refused(f"{name}: [{section}] lacks {key}")
        item = found[key]
        if kind is float and type(item) is int:
            item = float(item)
        if type(item) is not kind:
            raise Refused(f"{name}: [{section}] {key} must be a {KINDS[kind]}, not {item!r}")
        if kind is float and not item > 0:
            raise Refused(f"{name}: [{section}] {key} must be positive, not {item}")
        return item

    def count(section, key, least):
        item = value(section, key, int)
        if item < least:
            raise Refused(f"{name}: [{section}] {key} = {item} must be at least {least}")
        return item

    # check the variant
    variant = table("core").get("variant")
    if variant != VARIANT:
        raise Refused(f"{name}: [core] variant {variant!r} has no layout, only {VARIANT} has")

    # read the units
    # A sizing without [ma_unit] draws MA from the pair's unit, as the block model does.
    for section in MOS_SECTIONS:
        source = "nmos_unit" if section == "ma_unit" and section not in data else section
        sizing.units[section] = Device(value(source, "model", str), value(source, "w", float),
                                       value(source, "l", float))
    sizing.units["resistor"] = Device(value("resistor", "model", str), value("resistor", "w", float),
                                      value("resistor", "l", float))

    # read the counts
    for key in COUNTS:
        sizing.counts[key] = count("units", key, 1)
    for key in DUMMIES:
        sizing.counts[key] = count("units", key, 0)
    sizing.counts["segments"] = count("resistor", "segments", 1)
    sizing.counts["resistor_dummies"] = count("resistor", "dummies", 0)
    sizing.counts["compensation"] = count("compensation", "devices", 1)
    sizing.counts["pullups"] = count("startup_pullup", "devices", 1)
    sizing.counts["cutoff_fingers"] = count("startup_cutoff", "nf", 1)

    # check the rows rule
    for key, meaning in DUMMIES.items():
        item = sizing.counts[key]
        if item < 2 or item % 2:
            raise Refused(f"{name}: [units] {key} = {item} must be even and at least 2, {meaning}")
    pair = sizing.counts["mn1"] + sizing.counts["mn2"]
    if sizing.nmos_rows > pair:
        raise Refused(f"{name}: [units] nmos_dummies = {sizing.counts['nmos_dummies']} asks for "
                      f"{sizing.nmos_rows} rows of the NMOS pair array, more than its {pair} units")
    mirror = sizing.counts["mp1"] + sizing.counts["mp2"] + sizing.counts["mp3"]
    if sizing.pmos_rows > mirror:
        raise Refused(f"{name}: [units] pmos_dummies = {sizing.counts['pmos_dummies']} asks for "
                      f"{sizing.pmos_rows} rows of the PMOS array, more than its {mirror} units")
    dummies = sizing.counts["resistor_dummies"]
    if dummies < 2 or dummies % 2:
        raise Refused(f"{name}: [resistor] dummies = {dummies} must be even and at least 2, "
                      f"the same number at each end of the segments")
    if sizing.counts["pullups"] != 2:
        raise Refused(f"{name}: [startup_pullup] devices = {sizing.counts['pullups']} must be 2 (MPU1 and MPU2)")
    return sizing


# Row lengths
# Extra cells go to the middle row and then to pairs of rows equally far from
# the middle, which keeps the lengths point-symmetric wherever the count allows.
def row_lengths(total, rows):
    if rows < 1 or total < rows:
        raise ValueError(f"{total} cells cannot fill {rows} rows")
    lengths = [total // rows] * rows
    extra = total % rows
    middle = rows // 2
    if rows % 2 and extra % 2:
        lengths[middle] += 1
        extra -= 1
    low, high = (middle - 1, middle + 1) if rows % 2 else (middle - 1, middle)
    while extra >= 2:
        lengths[low] += 1
        lengths[high] += 1
        extra -= 2
        low, high = low - 1, high + 1
    if extra:
        lengths[middle] += 1
    return lengths


def cell_position(lengths, row, column, scale=(1.0, 1.0)):
    """Position of a cell from the array centre, rows bottom first."""
    return ((column - (lengths[row] - 1) / 2) * scale[0], (row - (len(lengths) - 1) / 2) * scale[1])


# Common-centroid grid
# Cells are paired with their point reflection and handed out from the centre
# outwards, so that every group is spread over the whole array. A group with an
# odd count takes a single cell, the centre cell first. The smallest odd groups
# are served first, because a displaced cell moves their centroid the most.
def common_centroid(groups, rows, scale=(1.0, 1.0)):
    """Fill rows (bottom first) with the names of groups, given as (name, count) in order."""
    names = [name for name, _ in groups]
    if len(set(names)) != len(names):
        raise ValueError(f"group names repeat: {names}")
    if any(count < 0 for _, count in groups):
        raise ValueError(f"negative count in {groups}")
    wanted = dict(groups)
    lengths = row_lengths(sum(wanted.values()), rows)

    # order cells from the centre out
    def where(cell):
        return cell_position(lengths, *cell, scale)

    def rank(cell):
        x, y = where(cell)
        return (round(math.hypot(x, y), 6), round(math.atan2(y, x) % (2 * math.pi), 6), cell)

    cells = sorted(((row, column) for row in range(rows) for column in range(lengths[row])), key=rank)
    at = {tuple(round(v, 6) for v in where(cell)): cell for cell in cells}

    # pair each cell with its reflection
    pairs, singles, used = [], [], set()
    for cell in cells:
        if cell in used:
            continue
        x, y = where(cell)
        mate = at.get((round(-x, 6) + 0.0, round(-y, 6) + 0.0))
        if mate is not None and mate != cell and mate not in used:
            pairs.append((cell, mate))
            used |= {cell, mate}
        else:
            singles.append(cell)
            used.add(cell)

    # serve the odd groups from the most central singles
    order = {name: index for index, name in enumerate(names)}
    odd = sorted((name for name in names if wanted[name] % 2), key=lambda name: (wanted[name], order[name]))
    while len(singles) < len(odd) and pairs:
        singles = sorted(singles + list(pairs.pop(0)), key=rank)
    grid = {}
    for name in odd:
        grid[singles.pop(0)] = name
    while len(singles) >= 2:
        pairs.append((singles.pop(0), singles.pop(0)))
    pairs.sort(key=lambda pair: rank(pair[0]))

    # hand out the pairs by largest shortfall
    need = {name: wanted[name] // 2 for name in names}
    total = sum(need.values())
    given = {name: 0 for name in names}
    for index, pair in enumerate(pairs):
        open_names = [name for name in names if given[name] < need[name]]
        name = max(open_names, key=lambda name: (need[name] * (index + 1) / total - given[name], need[name],
                                                  -order[name]))
        given[name] += 1
        for cell in pair:
            grid[cell] = name
    return [[grid[(row, column)] for column in range(lengths[row])] for row in range(rows)]


def centroid_offset(grid, name, scale=(1.0, 1.0)):
    """Centroid of one group from the array centre, in the units of scale."""
    lengths = [len(row) for row in grid]
    points = [cell_position(lengths, row, column, scale) for row in range(len(grid))
              for column in range(lengths[row]) if grid[row][column] == name]
    if not points:
        raise ValueError(f"no cell of {name}")
    return (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))


# Choices of the floorplan
# The core script weighs its options with these, so that the rules can be
# tested without drawing.
def fitting(width, pitch):
    """Units of a pitch that fit side by side in a width."""
    return int((width + 1e-6) // pitch)


def best_fill(options):
    """The (count, top, rows) option with the most units, then the lowest top, or None if none holds a unit."""
    best = None
    for option in options:
        if option[0] >= 1 and (best is None or (option[0], -option[1]) > (best[0], -best[1])):
            best = option
    return best


def smallest(outlines):
    """The (width, height, form) outline of the least area, then the least height, the first of equals."""
    best = None
    for outline in outlines:
        key = (round(outline[0] * outline[1], 3), round(outline[1], 3))
        if best is None or key < best[0]:
            best = (key, outline)
    return None if best is None else best[1]
