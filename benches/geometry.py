#!/usr/bin/env python3
# Geometry bench: computed AD, AS, PD and PS against the extraction

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from fukrel import FukrelError, block, geometry, kit as kit_module, testcell  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORE_SIZING = ROOT / "sizing" / "fukrel_iref.toml"


def compare(netlist, kit):
    """Return (error in %, device, field) of the largest difference over every device of fukrel_geometry."""
    fingers = geometry.read_extracted(netlist)
    wanted = dict(testcell.devices())
    sums = {name: {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0, "fingers": 0} for name in wanted}

    # add the fingers of each device by the nets of its own ports
    for finger in fingers:
        for name in wanted:
            drain, source = f"D_{name}", f"S_{name}"
            if {finger.drain, finger.source} == {drain, source} and finger.gate == f"G_{name}":
                first_is_drain = finger.drain == drain
                total = sums[name]
                total["ad"] += finger.ad if first_is_drain else finger.as_
                total["as"] += finger.as_ if first_is_drain else finger.ad
                total["pd"] += finger.pd if first_is_drain else finger.ps
                total["ps"] += finger.ps if first_is_drain else finger.pd
                total["fingers"] += 1
                break
        else:
            raise FukrelError(f"{finger.where}: extracted device {finger.name} ({finger.drain} {finger.gate} "
                              f"{finger.source}) matches no device of the cell")

    # compare every device with the model
    errors = []
    for name, candidate in wanted.items():
        total = sums[name]
        if total["fingers"] != candidate.nf:
            raise FukrelError(f"{netlist}: {name} has {total['fingers']} extracted fingers, {candidate.nf} drawn")
        shape = geometry.compute(candidate, kit)
        for field, computed in (("ad", shape.ad), ("as", shape.as_), ("pd", shape.pd), ("ps", shape.ps)):
            error = abs(computed - total[field]) / total[field] * 100
            print(f"{name} {field}: computed {computed:.6g}, extracted {total[field]:.6g} ({error:.4f} %)")
            errors.append((error, name, field))
    return errors


def core_candidates(sizing):
    """Candidates of the units of fukrel_core by (model, finger width, L), with the MNC wired with inner drains."""
    found = {}
    for section in ("nmos_unit", "ma_unit", "pmos_unit", "series_unit", "compensation", "startup", "startup_pullup",
                    "startup_cutoff"):
        unit = sizing.units[section]
        finger = round(unit.w / unit.nf, 4)
        drains = "inner" if unit.nf > 1 else "shared"
        found[(f"sky130_fd_pr__{unit.device}", finger, unit.l)] = geometry.Candidate(unit.device, unit.l, finger, unit.nf,
                                                                                  0.0, drains)
    return found


def compare_core(netlist, kit, sizing):
    """Return the errors of every device of fukrel_core whose drain and source are apart.

    A dummy has every terminal on one net and a capacitor has its drain on its
    source, and the diffusion of either butts a tap or a neighbour, which Magic
    counts into one of them, so neither is compared.
    """
    candidates = core_candidates(sizing)
    drains = {(element.nodes[1], tuple(sorted((element.nodes[0], element.nodes[2])))): element.nodes[0]
              for element in block.core_elements(sizing) if element.kind != "resistor"}
    groups = {}
    for finger in geometry.read_extracted(netlist):
        if finger.drain == finger.source:
            continue
        key = (finger.model, finger.w, finger.l)
        if key not in candidates:
            raise FukrelError(f"{finger.where}: {finger.model} w={finger.w:g} l={finger.l:g} is no unit of {sizing.source}")
        nets = tuple(sorted((finger.drain, finger.source)))
        total = groups.setdefault((key, finger.gate, nets), {"ad": {}, "as": 0.0, "fingers": 0, "area": {}, "perimeter": {}})
        for net, area, perimeter in ((finger.drain, finger.ad, finger.pd), (finger.source, finger.as_, finger.ps)):
            total["area"][net] = total["area"].get(net, 0.0) + area
            total["perimeter"][net] = total["perimeter"].get(net, 0.0) + perimeter
        total["fingers"] += 1
    if not groups:
        raise FukrelError(f"{netlist}: no device of fukrel_core to compare")

    # the model gives one device of nf fingers, repeated for the units of a group
    errors = []
    for (key, gate, nets), total in groups.items():
        candidate = candidates[key]
        units, left = divmod(total["fingers"], candidate.nf)
        if left:
            raise FukrelError(f"{netlist}: {total['fingers']} fingers of {key[0]} on {gate} are no whole number of devices")
        shape = geometry.compute(candidate, kit)
        if (gate, nets) not in drains:
            raise FukrelError(f"{netlist}: {key[0]} on gate {gate} between {nets[0]} and {nets[1]} is in no group "
                              f"of {sizing.source}")
        drain = drains[gate, nets]
        source = nets[1] if drain == nets[0] else nets[0]
        label = f"fukrel_core {candidate.device} {gate} {drain}/{source}"
        for field, computed, extracted in (("ad", shape.ad, total["area"][drain]), ("as", shape.as_, total["area"][source]),
                                           ("pd", shape.pd, total["perimeter"][drain]),
                                           ("ps", shape.ps, total["perimeter"][source])):
            error = abs(units * computed - extracted) / extracted * 100 if extracted else 100.0
            print(f"{label} {field}: computed {units * computed:.6g}, extracted {extracted:.6g} ({error:.4f} %)")
            errors.append((error, label, field))
    return errors


def largest(errors):
    """Return the (error, device, field) with the largest error."""
    if not errors:
        raise FukrelError("no device to compare")
    return max(errors, key=lambda item: item[0])


def main():
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        print("geometry: SIGNOFF_NETLIST is not set", file=sys.stderr)
        return 1

    # compare whichever cell this entry of the bench holds
    try:
        text = Path(netlist).read_text()
    except OSError as exc:
        print(f"geometry: {netlist}: extracted netlist cannot be read ({exc})", file=sys.stderr)
        return 1
    cells = re.findall(r"^\.subckt\s+(\S+)", text, re.M)
    try:
        kit = kit_module.load("sky130A")
        if cells == ["fukrel_geometry"]:
            errors = compare(Path(netlist), kit)
        elif cells == ["fukrel_core"]:
            errors = compare_core(Path(netlist), kit, block.load(CORE_SIZING))
        else:
            raise FukrelError(f"{netlist}: holds {', '.join(cells) or 'no cell'}, not fukrel_geometry or fukrel_core alone")
        error, name, field = largest(errors)
    except FukrelError as exc:
        print(f"geometry: {exc}", file=sys.stderr)
        return 1
    print(f"adas_error_pct = {error:.6g}")
    print(f"largest difference on {name} {field}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
