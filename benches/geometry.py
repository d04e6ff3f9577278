#!/usr/bin/env python3
# Geometry bench: computed AD, AS, PD and PS against the extraction

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from fukrel import FukrelError, geometry, kit as kit_module, testcell  # noqa: E402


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
    return largest(errors)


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
    try:
        error, name, field = compare(Path(netlist), kit_module.load("sky130A"))
    except FukrelError as exc:
        print(f"geometry: {exc}", file=sys.stderr)
        return 1
    print(f"adas_error_pct = {error:.6g}")
    print(f"largest difference on {name} {field}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
