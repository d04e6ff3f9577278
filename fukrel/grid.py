# Candidate grids

import itertools
import math
from dataclasses import dataclass
from pathlib import Path

from fukrel import FukrelError, read_toml
from fukrel.geometry import DRAINS, Candidate

GROUP_KEYS = {"device", "l", "finger_width", "nf", "extension", "drains"}
BIAS_KEYS = {"vds", "currents", "temperatures", "corners", "vgs_step"}


class GridError(FukrelError):
    """A grid file that cannot be read."""


@dataclass(frozen=True)
class Bias:
    vds: float
    currents: tuple[float, ...]
    temperatures: tuple[float, ...]
    corners: tuple[str, ...]
    vgs_step: float = 0.01


@dataclass(frozen=True)
class Grid:
    candidates: tuple[Candidate, ...]
    bias: Bias
    source: str


def _list(path, where, key, value, kind):
    values = value if isinstance(value, list) else [value]
    if not values:
        raise GridError(f"{path}: {where} {key} is empty")
    for item in values:
        number = isinstance(item, (int, float)) and not isinstance(item, bool)
        fits = {float: number, int: number and isinstance(item, int), str: isinstance(item, str)}[kind]
        if not fits:
            raise GridError(f"{path}: {where} {key} holds '{item}', which is not a {kind.__name__}")
        if kind is float and not math.isfinite(item):
            raise GridError(f"{path}: {where} {key} holds a non-finite value")
    return [float(item) if kind is float else item for item in values]


def _check_keys(path, where, table, allowed):
    unknown = sorted(set(table) - allowed)
    if unknown:
        raise GridError(f"{path}: {where} has unknown key(s) {', '.join(unknown)}")
    missing = sorted(key for key in allowed if key not in table and key not in ("extension", "drains", "vgs_step"))
    if missing:
        raise GridError(f"{path}: {where} lacks {', '.join(missing)}")


def load(path):
    """Read a grid file into its candidates and bias settings."""
    path = Path(path)
    data = read_toml(path, "grid file", GridError)

    unknown = sorted(set(data) - {"group", "bias"})
    if unknown:
        raise GridError(f"{path}: unknown table(s) {', '.join(unknown)}")
    groups = data.get("group")
    if not isinstance(groups, list) or not groups:
        raise GridError(f"{path}: no [[group]] of candidates")

    # expand every group
    candidates = []
    for index, group in enumerate(groups, 1):
        where = f"group {index}"
        _check_keys(path, where, group, GROUP_KEYS)
        devices = _list(path, where, "device", group["device"], str)
        lengths = _list(path, where, "l", group["l"], float)
        widths = _list(path, where, "finger_width", group["finger_width"], float)
        fingers = _list(path, where, "nf", group["nf"], int)
        extensions = _list(path, where, "extension", group.get("extension", 0.0), float)
        drains = _list(path, where, "drains", group.get("drains", "shared"), str)
        for drain in drains:
            if drain not in DRAINS:
                raise GridError(f"{path}: {where} drains '{drain}' is not one of {', '.join(DRAINS)}")
        for combination in itertools.product(devices, lengths, widths, fingers, extensions, drains):
            candidate = Candidate(*combination)
            if candidate not in candidates:
                candidates.append(candidate)

    # bias settings
    bias = data.get("bias")
    if not isinstance(bias, dict):
        raise GridError(f"{path}: no [bias] table")
    _check_keys(path, "[bias]", bias, BIAS_KEYS)
    vds = _list(path, "[bias]", "vds", bias["vds"], float)
    if len(vds) != 1 or not 0 < vds[0] <= 3.3:
        raise GridError(f"{path}: [bias] vds must be one value in (0, 3.3] V")
    currents = _list(path, "[bias]", "currents", bias["currents"], float)
    if any(current <= 0 for current in currents):
        raise GridError(f"{path}: [bias] currents must be positive")
    step = _list(path, "[bias]", "vgs_step", bias.get("vgs_step", 0.01), float)
    if len(step) != 1 or not 0 < step[0] <= 0.1:
        raise GridError(f"{path}: [bias] vgs_step must be one value in (0, 0.1] V")
    return Grid(
        candidates=tuple(candidates),
        bias=Bias(
            vds=vds[0],
            currents=tuple(currents),
            temperatures=tuple(_list(path, "[bias]", "temperatures", bias["temperatures"], float)),
            corners=tuple(_list(path, "[bias]", "corners", bias["corners"], str)),
            vgs_step=step[0],
        ),
        source=str(path),
    )
