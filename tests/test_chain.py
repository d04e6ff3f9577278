# Chain netlists against ngspice

import math
import statistics
from pathlib import Path

import pytest

from fukrel import block, budget, kit as kit_module, reference, spice

ROOT = Path(__file__).resolve().parent.parent
KIT = kit_module.load("sky130A")
LONG_PMOS = ROOT / "sizing" / "trial_long_pmos.toml"
SEGMENT = block.Unit("res_xhigh_po_1p41", 1.41, 24.0)


@pytest.mark.parametrize("library, temp", [("tt", 27.0), ("ss", -40.0)])
def test_the_body_copy_adds_four_kt_over_r(library, temp, tmp_path):
    body, whole, added, hand = block.body_check(KIT, library, temp, SEGMENT, tmp_path)
    print(f"check body at {library}, {temp:g} C: {body:.0f} of {whole:.0f} ohm, added {added:.4g}, "
          f"4kT R_body / R^2 {hand:.4g} A2/Hz")
    assert added == pytest.approx(hand, rel=1e-4)
    assert 0.95 * whole < body < whole


def test_the_body_is_the_card_sheet_times_its_squares(tmp_path):
    body, _, _, _ = block.body_check(KIT, "tt", 27.0, SEGMENT, tmp_path)
    sheet = reference.resistor_card(KIT)[3]["nom"]

    # the card draws the body 0.0592 um shorter and 0.056 um narrower than the segment
    hand = sheet * (SEGMENT.l - 0.0592) / (SEGMENT.w - 0.056)
    print(f"check body against the card: {body:.0f} ohm, {sheet:g} ohm/sq by hand {hand:.0f} ohm")
    assert body == pytest.approx(hand, rel=0.03)


def test_every_segment_gets_a_body_copy():
    sizing = block.load(LONG_PMOS)
    deck = block.chain_netlist(sizing, KIT, "tt", 27.0, 1.2)
    copies = [line.split()[0] for line in deck.splitlines() if line.startswith("Fnb_")]
    print(f"check body copies: {copies}")
    assert copies == ["Fnb_r_0", "Fnb_r_1"]
    assert "alter fnb_r_1 gain = $&ratio_r_1" in deck


def test_a_missing_body_copy_fails():
    sizing = block.load(LONG_PMOS)
    names = [f"onoise.m.x{stem}_{unit}_0.mfet" for stem, count in
             (("mp1", 4), ("mp2", 1), ("mp3", 4), ("ms1", 4), ("ms2", 1), ("mn1", 4), ("mn2", 16), ("ma", 4),
              ("mc", 4), ("msu", 1), ("mpu1", 1), ("mpu2", 1), ("mnc", 4), ("mpo", 1), ("mso", 1)) for unit in range(count)]
    data = {"onoise_spectrum": [1e-16, 1e-17], "onoise_r.xr_0.x0.rend1": [1e-18, 1e-19]}
    for name in names:
        data[name] = data[f"{name}.1overf"] = [1e-20, 1e-21]
    with pytest.raises(spice.SpiceError, match="no body copy of segment r_0"):
        block.noise_shares(sizing, data)


PAIR = ROOT / "sizing" / "trial_pmos_pair.toml"
AMPLIFIER = ROOT / "sizing" / "trial_amplifier.toml"


@pytest.fixture(scope="module", params=[LONG_PMOS, PAIR, AMPLIFIER], ids=["long_pmos", "pmos_pair", "amplifier"])
def trial(request):
    corners = [reference.corner_by_name("sf"), reference.corner_by_name("tt")]
    return reference.context(request.param, corners, jobs=2)


def test_the_model_headroom_is_within_20_mv_of_the_chain(trial, tmp_path):
    sizing, kit, tables, values, card = trial
    corner = reference.corner_by_name("sf")
    point = reference.biased(sizing, tables, values, card, corner, -40.0, 1.1)
    model = reference.headroom_margins(sizing, tables, corner, -40.0, 1.1, point.voltages, point.currents)
    chain = block.run_headroom(sizing, kit, corner.process, -40.0, 1.1, tmp_path, nodes=point.voltages)
    for group, margin in model.items():
        device = "MPO" if group == "copy" else group
        print(f"check headroom of {group} at sf, -40 C, 1.1 V: model {margin * 1e3:.0f}, chain {chain[device] * 1e3:.0f} mV")
        assert abs(margin - chain[device]) < 0.020


def test_the_model_line_against_two_operating_points(trial, tmp_path):
    sizing, kit, tables, values, card = trial
    corner = reference.corner_by_name("tt")
    model = budget.line(reference.biased(sizing, tables, values, card, corner, 27.0))
    found = {}
    for vdd in (1.1, 1.2, 1.3):
        point = reference.biased(sizing, tables, values, card, corner, 27.0, vdd)
        found[vdd] = block.run_operating_point(sizing, kit, "tt", 27.0, vdd, tmp_path / f"{vdd:g}", nodes=point.voltages)[0]
    chain = (found[1.3] - found[1.1]) / found[1.2] / 0.2 * 100
    print(f"check line of {Path(sizing.source).name} at tt, 27 C: model {model:+.3f}, chain {chain:+.3f} %/V")
    assert abs(model - chain) < 0.1 + 0.2 * abs(chain)


def test_the_two_copies_of_a_core_differ_by_their_mismatch(tmp_path):
    sizing = block.load(LONG_PMOS)
    samples = block.run_mismatch(sizing, KIT, (1, 2), tmp_path, jobs=2)
    for sample in samples:
        first, second = sample[0]
        print(f"check copies: {first * 1e6:.4f} and {second * 1e6:.4f} uA")
        assert 0.5e-6 < first < 5e-6 and first != second
        assert abs(second / first - 1) < 0.2
    assert samples[0][0] != samples[1][0]


def test_a_garbled_device_line_fails(tmp_path, monkeypatch):
    sizing = block.load(LONG_PMOS)
    monkeypatch.setattr(spice, "execute", lambda run: "FUKREL device MP1 0.3\n")
    with pytest.raises(spice.SpiceError, match="garbled device line"):
        block.run_headroom(sizing, KIT, "sf", -40.0, 1.1, tmp_path)


def test_a_missing_device_fails(tmp_path, monkeypatch):
    sizing = block.load(LONG_PMOS)
    monkeypatch.setattr(spice, "execute", lambda run: "FUKREL out_current 1e-6\nFUKREL device MP1 0.3 0.1\n")
    with pytest.raises(spice.SpiceError, match="no operating point of MP2"):
        block.run_headroom(sizing, KIT, "sf", -40.0, 1.1, tmp_path)


def test_a_missing_output_current_fails(tmp_path, monkeypatch):
    sizing = block.load(LONG_PMOS)
    names = [element.name for element in block.elements(sizing) if element.kind in ("mos", "series")]
    monkeypatch.setattr(spice, "execute", lambda run: "".join(f"FUKREL device {name} 0.3 0.1\n" for name in names))
    with pytest.raises(spice.SpiceError, match="no output current"):
        block.run_operating_point(sizing, KIT, "sf", -40.0, 1.1, tmp_path)


def test_the_model_sigma_within_the_bounds_of_40_samples(tmp_path):
    sizing = block.load(LONG_PMOS)
    corners = [reference.corner_by_name("tt")]
    _, kit, tables, values, card = reference.context(LONG_PMOS, corners, jobs=2)
    circuit = reference.biased(sizing, tables, values, card, corners[0], 27.0)
    samples = block.run_mismatch(sizing, KIT, range(1, 41), tmp_path, jobs=2)
    outputs = [sample[0][0] for sample in samples]
    ratios = [sample[0][1] / sample[0][0] for sample in samples]
    figures = (("OUT0", budget.output_sigma(circuit, kit, sizing), statistics.stdev(outputs) / statistics.mean(outputs)),
               ("leg ratio", math.sqrt(2) * budget.output_sigma(circuit, kit, sizing, {"copy"}),
                statistics.stdev(ratios) / statistics.mean(ratios)))
    for name, model, sampled in figures:
        print(f"check {name} sigma: model {model * 100:.3f} %, 40 samples {sampled * 100:.3f} %")
        assert budget.sigma_agrees(model, sampled, 40)
