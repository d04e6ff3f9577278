# Candidate geometry

import math
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

import pytest

from fukrel import geometry, kit
from fukrel.geometry import Candidate, GeometryError

CASES = Path(__file__).resolve().parent / "cases" / "geometry"
TOLERANCE = 1e-4
NET = re.compile(r"_(n?\d+)_(n?\d+)#$")

# generator options of the project's units
UNIT = {"guard": 0, "topc": 1, "botc": 0, "full_metal": 1}
LENGTHS = {"nfet_01v8_lvt": (0.15, 0.5, 1.0, 4.0), "pfet_01v8_lvt": (0.35, 1.0, 4.0), "nfet_03v3_nvt": (0.5, 0.9)}
WIDTHS = (1.0, 2.5, 5.0)
OPTIONS = ({"guard": 1}, {"botc": 1}, {"guard": 1, "full_metal": 0})


@pytest.fixture(scope="module")
def sky130():
    return kit.load()


def drawings():
    """Return (cell, candidate, generator options) of every device drawn in Magic."""
    items = []
    for device, lengths in LENGTHS.items():
        for l in lengths:
            for width in WIDTHS:
                for nf in (1, 2, 3, 4):
                    items.append((Candidate(device, l, width, nf), {}))

        # split drains, drawn by the generator as one device with its diffusions apart
        for nf in (2, 3, 4):
            items.append((Candidate(device, lengths[1], 2.5, nf, drains="split"), {"doverlap": 0}))

        # the same device with other generator options
        for options in OPTIONS:
            items.append((Candidate(device, lengths[1], 2.5, 3), options))

    # short fingers, whose pitch the generator stretches
    items.append((Candidate("nfet_01v8_lvt", 0.15, 1.0, 3, drains="split"), {"doverlap": 0}))
    items += [(Candidate("nfet_01v8_lvt", 0.17, 1.0, nf), {}) for nf in (2, 3)]
    return [(f"cell{index}", candidate, options) for index, (candidate, options) in enumerate(items)]


DRAWINGS = drawings()


def tcl_dict(values):
    return " ".join(f"{key} {value:g}" if isinstance(value, float) else f"{key} {value}"
                    for key, value in values.items())


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """Draw and extract every device in one Magic run, and read back its fingers."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set, so Magic's rc file cannot be found")
    magicrc = Path(pdk_root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH, so the geometry cannot be checked against Magic")
    if not magicrc.is_file():
        pytest.fail(f"{magicrc}: Magic startup file of the kit missing")
    folder = tmp_path_factory.mktemp("magic")

    # write one script for every cell
    lines = ["proc draw {name model params} {",
             "    load $name -silent",
             "    box values 0 0 0 0",
             "    set p [dict merge [sky130::${model}_defaults] $params]",
             "    sky130::${model}_draw $p",
             "    extract all",
             "    ext2spice lvs",
             "    ext2spice $name",
             "    puts \"EXTRACTED $name\"",
             "}",
             "if {[catch {"]
    for cell, candidate, options in DRAWINGS:
        params = {"w": candidate.finger_width, "l": candidate.l, "nf": candidate.nf, **UNIT, **options}
        lines.append(f"    draw {cell} sky130_fd_pr__{candidate.device} {{{tcl_dict(params)}}}")
    lines += ["} problem]} {", "    puts stderr \"geometry test: $problem\"", "    exit 1", "}", "quit -noprompt", ""]
    script = folder / "draw.tcl"
    script.write_text("\n".join(lines))

    print(f"draw and extract {len(DRAWINGS)} devices in {folder}")
    start = time.monotonic()
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), script.name],
                            cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=600)
    (folder / "magic.log").write_text(result.stdout + result.stderr)
    print(f"magic finished in {time.monotonic() - start:.1f} s with exit code {result.returncode}")
    if result.returncode != 0:
        pytest.fail(f"magic failed ({result.returncode}), see {folder / 'magic.log'}:\n{result.stderr[-2000:]}")
    done = set(re.findall(r"^EXTRACTED (\S+)$", result.stdout, re.M))
    missing = [cell for cell, _, _ in DRAWINGS if cell not in done]
    if missing:
        pytest.fail(f"magic did not extract {', '.join(missing)}, see {folder / 'magic.log'}")
    return {cell: geometry.read_extracted(folder / f"{cell}.spice") for cell, _, _ in DRAWINGS}


def position(net, where):
    match = NET.search(net)
    if not match:
        raise AssertionError(f"{where}: net '{net}' carries no position, so its diffusion cannot be placed")
    return tuple(-int(value[1:]) if value.startswith("n") else int(value) for value in match.groups())


def measured(fingers, candidate, roles, model, where):
    """Sum the extracted fingers by the role of their diffusion, and give each finger's share."""
    assert len(fingers) == candidate.nf, f"{where}: {len(fingers)} fingers extracted, not {candidate.nf}"
    for finger in fingers:
        assert finger.model == model, f"{finger.where}: model {finger.model}, not {model}"
        assert math.isclose(finger.w, candidate.finger_width, rel_tol=TOLERANCE), f"{finger.where}: w {finger.w}"
        assert math.isclose(finger.l, candidate.l, rel_tol=TOLERANCE), f"{finger.where}: l {finger.l}"

    # number the diffusions from left to right, and the fingers by their gates
    nets = sorted({net for finger in fingers for net in (finger.drain, finger.source)},
                  key=lambda net: position(net, where))
    assert len(nets) == len(roles), f"{where}: {len(nets)} diffusions extracted, not {len(roles)}"
    index = {net: number for number, net in enumerate(nets)}
    fingers = sorted(fingers, key=lambda finger: position(finger.gate, where))

    totals = {"d": [0.0, 0.0], "s": [0.0, 0.0]}
    shares = []
    for finger in fingers:
        part = {}
        for net, area, perimeter in ((finger.drain, finger.ad, finger.pd), (finger.source, finger.as_, finger.ps)):
            role = roles[index[net]]
            assert role not in part, f"{finger.where}: both terminals lie on '{role}' diffusions"
            part[role] = (area, perimeter)
            totals[role][0] += area
            totals[role][1] += perimeter
        shares.append(geometry.Share(ad=part["d"][0], as_=part["s"][0], pd=part["d"][1], ps=part["s"][1]))
    return totals, shares


def close(found, expected):
    return math.isclose(found, expected, rel_tol=TOLERANCE, abs_tol=1e-9)


@pytest.mark.parametrize("cell, candidate, options", DRAWINGS,
                         ids=[f"{cell}-{candidate.name}{''.join(f'-{k}{v}' for k, v in options.items())}"
                              for cell, candidate, options in DRAWINGS])
def test_magic_extracts_the_computed_diffusion(sky130, extracted, cell, candidate, options):
    shape = geometry.compute(candidate, sky130)
    model = sky130.device(candidate.device).model
    totals, shares = measured(extracted[cell], candidate, shape.roles, model, f"{cell} {candidate.name}")
    found = {"ad": totals["d"][0], "as": totals["s"][0], "pd": totals["d"][1], "ps": totals["s"][1]}
    expected = {"ad": shape.ad, "as": shape.as_, "pd": shape.pd, "ps": shape.ps}
    print(f"compare {cell} {candidate.name} {options or ''}: Magic "
          + " ".join(f"{key}={value:.6g}" for key, value in found.items()) + ", computed "
          + " ".join(f"{key}={value:.6g}" for key, value in expected.items()))
    wrong = [key for key in found if not close(found[key], expected[key])]
    assert not wrong, f"{candidate.name}: {', '.join(wrong)} differ, Magic {found}, computed {expected}"

    # every finger holds the part of each diffusion that Magic gives it
    for number, (share, computed) in enumerate(zip(shares, shape.fingers)):
        pairs = zip((share.ad, share.as_, share.pd, share.ps), (computed.ad, computed.as_, computed.pd, computed.ps))
        assert all(close(a, b) for a, b in pairs), f"{candidate.name}: finger {number} is {share}, computed {computed}"


def test_split_drains_equal_single_fingers(sky130, extracted):
    # compare each split device with nf copies of its drawn single finger
    singles = {(candidate.device, candidate.l, candidate.finger_width): cell
               for cell, candidate, options in DRAWINGS if candidate.nf == 1 and not options}
    compared = 0
    for cell, candidate, options in DRAWINGS:
        if candidate.drains != "split" or candidate.l < 0.185:
            continue
        single = extracted[singles[(candidate.device, candidate.l, candidate.finger_width)]][0]
        shape = geometry.compute(candidate, sky130)
        print(f"compare {candidate.name} with {candidate.nf} single fingers")
        for found, expected in zip((single.ad, single.as_, single.pd, single.ps), (shape.ad, shape.as_, shape.pd, shape.ps)):
            assert close(candidate.nf * found, expected)
        compared += 1
    assert compared == 3 * len(LENGTHS)


def test_end_diffusion_is_the_generator_rule(sky130, extracted):
    # a single finger's drain area over its width is the end diffusion length
    for cell, candidate, options in DRAWINGS:
        if candidate.nf == 1 and not options:
            finger = extracted[cell][0]
            assert close(finger.ad / finger.w, 0.29) and close(finger.as_ / finger.w, 0.29)
            assert close(geometry.compute(candidate, sky130).sa, 0.29)
    print("check end diffusion of 0.29 um at extension 0")


# Extension


def test_extension_raises_single_finger_diffusion(sky130):
    plain = geometry.compute(Candidate("nfet_01v8_lvt", 1.0, 2.0, 1), sky130)
    extended = geometry.compute(Candidate("nfet_01v8_lvt", 1.0, 2.0, 1, extension=0.5), sky130)
    print(f"check extension 0.5 um: sa {plain.sa:g} -> {extended.sa:g}, ad {plain.ad:g} -> {extended.ad:g}")

    # sa = 0.29 + 0.5, ad = 2 * 0.79, pd = 2 * (0.79 + 2)
    assert extended.sa == pytest.approx(0.79) and extended.sb == pytest.approx(0.79)
    assert extended.ad == pytest.approx(1.58) and extended.as_ == pytest.approx(1.58)
    assert extended.pd == pytest.approx(5.58) and extended.ps == pytest.approx(5.58)
    assert extended.ad - plain.ad == pytest.approx(1.0)
    assert extended.pd - plain.pd == pytest.approx(1.0)


def test_extension_goes_to_the_outer_diffusions_only(sky130):
    plain = geometry.compute(Candidate("pfet_01v8_lvt", 1.0, 2.5, 4), sky130)
    extended = geometry.compute(Candidate("pfet_01v8_lvt", 1.0, 2.5, 4, extension=0.3), sky130)
    print(f"check extension 0.3 um at nf 4: ad {plain.ad:g} -> {extended.ad:g}, as {plain.as_:g} -> {extended.as_:g}")

    # with an even nf both ends are drain, so the source keeps its inner diffusions
    assert extended.ad - plain.ad == pytest.approx(2 * 2.5 * 0.3)
    assert extended.pd - plain.pd == pytest.approx(2 * 2 * 0.3)
    assert extended.as_ == pytest.approx(plain.as_) and extended.ps == pytest.approx(plain.ps)
    assert extended.sa == pytest.approx(0.59) and extended.sd == pytest.approx(plain.sd) == pytest.approx(0.29)


def test_split_extension_reaches_every_finger(sky130):
    split = geometry.compute(Candidate("nfet_03v3_nvt", 0.9, 1.0, 3, extension=0.2, drains="split"), sky130)
    print(f"check split extension: ad {split.ad:g}, sd {split.sd:g}")
    assert split.ad == pytest.approx(3 * 1.0 * 0.49) and split.ps == pytest.approx(3 * 2 * (0.49 + 1.0))
    assert split.sd == 0.0


# Instances


def test_instances_of_shared_and_split_drains(sky130):
    shared = geometry.instances(Candidate("nfet_01v8_lvt", 4.0, 2.5, 4), sky130)
    split = geometry.instances(Candidate("nfet_01v8_lvt", 4.0, 2.5, 4, drains="split"), sky130)
    print(f"check instances: shared {len(shared)}, split {len(split)}")
    keys = ["l", "w", "nf", "ad", "as", "pd", "ps", "nrd", "nrs", "sa", "sb", "sd"]
    assert [sorted(item) for item in shared + split] == [sorted(keys)] * 8
    assert all(item["w"] == 2.5 and item["nf"] == 1 and item["sd"] == 0.0 for item in shared + split)
    assert sum(item["ad"] for item in shared) == pytest.approx(2.175)
    assert sum(item["as"] for item in shared) == pytest.approx(1.45)
    assert [item["ad"] for item in shared] == pytest.approx([0.725, 0.3625, 0.3625, 0.725])
    assert sum(item["ad"] for item in split) == pytest.approx(4 * 2.5 * 0.29)
    assert split[0]["nrd"] == shared[0]["nrd"] == pytest.approx(0.14 / 2.5)


def test_fingers_of_a_shared_diffusion_see_its_far_ends(sky130):
    # each finger reaches the diffusion ends across its neighbours, 4.29 um a gate
    shared = geometry.instances(Candidate("nfet_01v8_lvt", 4.0, 2.5, 4), sky130)
    split = geometry.instances(Candidate("nfet_01v8_lvt", 4.0, 2.5, 4, drains="split"), sky130)
    print(f"check finger sa: {[item['sa'] for item in shared]}")
    assert [item["sa"] for item in shared] == pytest.approx([0.29, 4.58, 8.87, 13.16])
    assert [item["sb"] for item in shared] == pytest.approx([13.16, 8.87, 4.58, 0.29])
    assert all(item["sa"] == item["sb"] == pytest.approx(0.29) for item in split)


def test_odd_nf_puts_the_source_at_the_right_end(sky130):
    shape = geometry.compute(Candidate("nfet_01v8_lvt", 1.0, 1.0, 3), sky130)
    print(f"check roles of nf 3: {''.join(shape.roles)}")
    assert shape.roles == ("d", "s", "d", "s")
    assert shape.ad == pytest.approx(shape.as_)


def test_short_fingers_stretch_the_pitch(sky130):
    # below min_effl = 0.185 um the contacts move out by 0.095 um less half of L
    shape = geometry.compute(Candidate("nfet_01v8_lvt", 0.15, 1.0, 2), sky130)
    alone = geometry.compute(Candidate("nfet_01v8_lvt", 0.15, 1.0, 1), sky130)
    print(f"check pitch stretch: sa {shape.sa:g}, sd {shape.sd:g}, single sa {alone.sa:g}")
    assert shape.sa == pytest.approx(0.31) and shape.sd == pytest.approx(0.33)
    assert alone.sa == pytest.approx(0.29)


# Gate


def test_gate_resistance_falls_and_contact_cap_rises_with_nf(sky130):
    shapes = [geometry.compute(Candidate("nfet_01v8_lvt", 1.0, 8.0 / nf, nf), sky130) for nf in (1, 2, 4, 8)]
    resistances = [shape.gate_resistance for shape in shapes]
    capacitances = [shape.gate_contact_cap for shape in shapes]
    print("check gate at 8 um: " + ", ".join(f"{r:.4g} ohm {c * 1e15:.4g} fF" for r, c in zip(resistances, capacitances)))
    assert all(a > b for a, b in zip(resistances, resistances[1:]))
    assert all(a < b for a, b in zip(capacitances, capacitances[1:]))


def test_gate_of_a_long_finger(sky130):
    shape = geometry.compute(Candidate("nfet_01v8_lvt", 4.0, 2.5, 1), sky130)
    print(f"check long gate: {shape.gate_resistance:.4g} ohm, {shape.gate_contact_cap * 1e18:.4g} aF")

    # 48.2 ohm/sq * 2.5 / 4 / 3, and 152 ohm over 11 cuts of a 3.84 um pad
    assert shape.gate_cuts == 11
    assert shape.gate_resistance == pytest.approx(48.2 * 2.5 / 4 / 3 + 152 / 11)

    # a 0.11 um neck and a 0.33 um pad as wide as the gate, 106.13 aF/um2 and 55.27 aF/um
    assert shape.gate_contact_cap == pytest.approx((106.13 * (4 * 0.11 + 4 * 0.33) + 55.27 * (2 * 0.11 + 4 + 2 * 0.33)) * 1e-18)


def test_gate_of_a_short_finger(sky130):
    shape = geometry.compute(Candidate("nfet_01v8_lvt", 0.15, 1.0, 1), sky130)
    print(f"check short gate: {shape.gate_resistance:.4g} ohm, {shape.gate_contact_cap * 1e18:.4g} aF")

    # the 0.33 um pad is wider than the gate, so it overhangs by 0.09 um on each side
    assert shape.gate_cuts == 1
    assert shape.gate_resistance == pytest.approx(48.2 * 1.0 / 0.15 / 3 + 152)
    assert shape.gate_contact_cap == pytest.approx(
        (106.13 * (0.15 * 0.11 + 0.33 * 0.33) + 55.27 * (2 * 0.11 + 0.33 + 2 * 0.33 + 0.18)) * 1e-18)


def test_gates_contacted_at_both_ends(sky130):
    candidate = Candidate("pfet_01v8_lvt", 1.0, 5.0, 2)
    top = geometry.compute(candidate, sky130)
    both = geometry.compute(candidate, sky130, gate_ends=2)
    print(f"check both ends: {top.gate_resistance:.4g} -> {both.gate_resistance:.4g} ohm")
    assert both.gate_resistance < top.gate_resistance / 2
    assert both.gate_contact_cap == pytest.approx(2 * top.gate_contact_cap)
    with pytest.raises(GeometryError, match="gate ends"):
        geometry.compute(candidate, sky130, gate_ends=3)


def test_pmos_contacts_sit_farther_out(sky130):
    # the generator places the pfet poly contact 0.32 um from the diffusion, the nfet one 0.275 um
    nmos = geometry.compute(Candidate("nfet_01v8_lvt", 1.0, 2.5, 1), sky130)
    pmos = geometry.compute(Candidate("pfet_01v8_lvt", 1.0, 2.5, 1), sky130)
    print(f"check contact cap: nfet {nmos.gate_contact_cap * 1e18:.4g} aF, pfet {pmos.gate_contact_cap * 1e18:.4g} aF")
    assert pmos.gate_contact_cap - nmos.gate_contact_cap == pytest.approx((106.13 * 0.045 + 55.27 * 0.09) * 1e-18)


# Extracted netlists


@pytest.mark.parametrize("name, message", [
    ("missing_ad.spice", r"missing_ad.spice:5: device line lacks ad="),
    ("garbled_value.spice", r"garbled_value.spice:4: pd='2.7o9' is not a number"),
    ("no_device.spice", r"no_device.spice: no device line"),
    ("absent.spice", r"absent.spice: extracted netlist cannot be read"),
])
def test_unreadable_extraction_fails(name, message):
    with pytest.raises(GeometryError, match=message) as error:
        geometry.read_extracted(CASES / name)
    print(f"check {name}: {error.value}")


def test_scale_suffixes_are_read():
    # Magic writes a merged diffusion's perimeter as 1.48494k and small values in milli
    first, second = geometry.read_extracted(CASES / "scaled_values.spice")
    assert first.ps == pytest.approx(1484.94) and first.as_ == pytest.approx(207.495)
    assert second.ad == pytest.approx(0.58) and second.ps == pytest.approx(4.58)


@pytest.mark.parametrize("text, value", [("1.5k", 1500.0), ("2meg", 2e6), ("2MEG", 2e6), ("3u", 3e-6), ("-2.5e+2", -250.0),
                                         ("1.5x", None), ("k", None), ("1..2", None), ("", None)])
def test_spice_numbers(text, value):
    found = geometry.spice_number(text)
    assert found == (None if value is None else pytest.approx(value))


def test_candidate_outside_the_kit_is_refused(sky130):
    with pytest.raises(GeometryError, match="L 0.34 um is outside"):
        geometry.compute(Candidate("pfet_01v8_lvt", 0.34, 1.0, 1), sky130)
    print("check compute refuses a candidate past a limit")
