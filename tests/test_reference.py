# Block model of bias and noise

from pathlib import Path

import pytest

from fukrel import block, cli, kit as kit_module, reference, spice

CASES = Path(__file__).resolve().parent / "cases" / "reference"
ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "tests" / "cases" / "first_core.toml"
KIT = kit_module.load("sky130A")
DECIBEL = 10 ** 0.1


def mos(name, nodes, gm, gds=0.0):
    device = reference.Device(name, name, block.Unit("nfet_01v8_lvt", 1.0, 1.0), nodes, 1)
    device.values = {"gm": gm, "gmbs": 0.0, "gds": gds, "cgs": 0.0, "cgd": 0.0, "cdb": 0.0}
    return device


def test_a_diode_into_a_one_to_one_mirror_has_unit_power_gains():
    devices = [mos("diode", ("a", "a", "VSS", "VSS"), 2e-5), mos("output", ("OUT0", "a", "VSS", "VSS"), 2e-5)]
    found = reference.gains(devices, 100.0)
    print(f"check mirror gains: diode {abs(found['diode']) ** 2:.6f}, output {abs(found['output']) ** 2:.6f}")
    assert abs(found["diode"]) ** 2 == pytest.approx(1.0, rel=1e-9)
    assert abs(found["output"]) ** 2 == pytest.approx(1.0, rel=1e-9)


def test_a_two_to_one_mirror_halves_the_diode_current_gain():
    devices = [mos("diode", ("a", "a", "VSS", "VSS"), 4e-5), mos("output", ("OUT0", "a", "VSS", "VSS"), 2e-5)]
    found = reference.gains(devices, 100.0)
    assert abs(found["diode"]) == pytest.approx(0.5, rel=1e-9)


def result(value, corner="tt", temp=27.0):
    return reference.Result(corner, temp, 1.2, "simulated", 1e-6, (value, value / 10), (value, 0.0), (0.0, 0.0),
                            {}, {}, {})


@pytest.mark.parametrize("value, passes", [(1.01e-12, False), (0.99e-12, True)])
def test_the_noise_limit(value, passes):
    print(f"check limit at {value:g}")
    assert reference.meets([result(0.5e-12, "ss"), result(value)]) is passes


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_corner_in_either_order(order):
    results = [result(2.0e-12, "ss", -40.0), result(1.5e-12, "tt", 27.0), result(1.9e-12, "ff", 85.0)][::order]
    found = reference.worst(results)
    assert (found.corner, found.temp) == ("ss", -40.0)


def test_no_results_fail():
    with pytest.raises(reference.ModelError):
        reference.worst([])


def test_a_missing_table_fails():
    tables = reference.Tables([])
    with pytest.raises(reference.ModelError, match="no device table for nfet_01v8_lvt_l4_w5"):
        tables.at(block.Unit("nfet_01v8_lvt", 5.0, 4.0), "tt", 27.0, 1e-6)


@pytest.mark.parametrize("case, message", [("wrong_key.toml", "[units] has unknown key(s) mn0"),
                                           ("wrong_k.toml", "[core] k = 3 but the units give"),
                                           ("missing.toml", "sizing file missing"),
                                           ("zero_ratio.toml", "[units] mp2 = 0, but every group of the core"),
                                           ("missing_unit.toml", "missing table [pmos_unit]"),
                                           ("unknown_unit_key.toml", "[ma_unit] has unknown key(s) fingers"),
                                           ("short_pmos.toml", "[pmos_unit] l = 0.3 um, but every PMOS unit")])
def test_a_bad_sizing_fails(case, message):
    with pytest.raises(block.SizingError) as caught:
        block.load(CASES / case)
    print(f"check sizing: {caught.value}")
    assert message in str(caught.value)


@pytest.mark.parametrize("case, message", [("garbled.noise", "garbled value '1.7e-1x'"),
                                           ("short.noise", "7 values for 2 points of 3 variables"),
                                           ("absent.noise", "noise output missing")])
def test_a_bad_noise_output_fails(case, message):
    with pytest.raises(spice.SpiceError) as caught:
        block.read_raw(CASES / case)
    assert message in str(caught.value)


# Model against the chain .noise run

SIZINGS = {"core": SIZING, "ratio": ROOT / "sizing" / "trial_ratio.toml",
           "long_pmos": ROOT / "sizing" / "trial_long_pmos.toml", "pmos_pair": ROOT / "sizing" / "trial_pmos_pair.toml",
           "amplifier": ROOT / "sizing" / "trial_amplifier.toml"}


@pytest.fixture(scope="module", params=list(SIZINGS))
def model(request):
    corners = [reference.corner_by_name("tt"), reference.corner_by_name("ss")]
    return reference.context(SIZINGS[request.param], corners, jobs=2)


@pytest.fixture(scope="module", params=[("tt", 27.0), ("ss", -40.0)], ids=["tt27", "ss-40"])
def pair(request, model, tmp_path_factory):
    corner_name, temp = request.param
    sizing, kit, tables, values, card = model
    corner = reference.corner_by_name(corner_name)
    predicted = reference.evaluate(sizing, tables, values, card, corner, temp)
    chain = block.run_chain(sizing, KIT, corner.process, temp, 1.2, tmp_path_factory.mktemp("chain"),
                            nodes=predicted.voltages)
    print(f"check {Path(sizing.source).name} at {corner_name}, {temp:g} C")
    return predicted, chain


def test_the_model_total_is_within_one_decibel_of_noise(pair):
    predicted, chain = pair
    for f, frequency in enumerate(reference.FREQUENCIES):
        print(f"check total at {frequency:g} Hz: model {predicted.rel_noise[f]:.4g}, .noise {chain.rel_noise[f]:.4g} /Hz")
        assert chain.rel_noise[f] / DECIBEL <= predicted.rel_noise[f] <= chain.rel_noise[f] * DECIBEL


def test_every_large_group_is_within_one_decibel(pair):
    predicted, chain = pair
    for group, parts in chain.shares.items():
        simulated = parts["flicker"][0] + parts["thermal"][0]
        if simulated < 0.05 * chain.rel_noise[0]:
            continue
        modelled = predicted.shares[group]["flicker"][0] + predicted.shares[group]["thermal"][0]
        print(f"check {group}: model {modelled:.4g}, .noise {simulated:.4g} /Hz")
        assert simulated / DECIBEL <= modelled <= simulated * DECIBEL


def test_the_resistor_with_its_body_is_within_one_decibel(pair):
    predicted, chain = pair
    simulated = chain.shares["R"]["thermal"][0]
    modelled = predicted.shares["R"]["thermal"][0]
    print(f"check R: model {modelled:.4g}, .noise {simulated:.4g} /Hz, of which body {chain.shares['R']['body'][0]:.4g}")
    assert chain.shares["R"]["body"][0] > 0.9 * simulated
    assert simulated / DECIBEL <= modelled <= simulated * DECIBEL


def test_a_missing_contribution_fails(pair, tmp_path):
    sizing = block.load(SIZING)
    data = {"onoise_spectrum": [1e-16, 1e-17]}
    with pytest.raises(spice.SpiceError, match="contributions of MP1"):
        block.noise_shares(sizing, data)


def test_the_command_prints_the_noise_first(capsys):
    assert cli.main(["noise", str(SIZING), "--corner", "tt", "--temp", "27"]) == 0
    lines = capsys.readouterr().out.splitlines()
    print(f"check command output: {lines[:2]}")
    assert lines[0].startswith("rel_noise_100hz = ")
    assert any(line.startswith("share_MN1 = ") for line in lines)


def test_the_chain_holds_every_unit_of_the_sizing():
    sizing = block.load(SIZING)
    deck = block.chain_netlist(sizing, KIT, "tt", 27.0, 1.2)
    instances = [line.split()[0] for line in deck.splitlines() if line.startswith("X")]
    counts = {stem: sum(1 for name in instances if name.startswith(f"X{stem}_")) for stem in ("mc", "mn2", "mp2", "r")}
    print(f"check chain devices: {counts}")
    assert counts == {"mc": 4, "mn2": 16, "mp2": 4, "r": 2}


def test_the_trial_sizings_read_back():
    for name in ("trial_ratio", "trial_long_pmos"):
        sizing = block.load(ROOT / "sizing" / f"{name}.toml")
        print(f"check {name}: K = {sizing.k:g}, MA unit {sizing.units['ma_unit']}")
        assert sizing.k == 16 and sizing.counts["mp1"] == 4 and sizing.counts["mp2"] == 1
        assert sizing.units["ma_unit"] == sizing.units["nmos_unit"]


def test_ma_takes_the_pair_unit_when_it_has_none():
    sizing = block.load(SIZING)
    assert sizing.units["ma_unit"] == sizing.units["nmos_unit"]
    ma = [element for element in block.elements(sizing) if element.name == "MA"][0]
    assert ma.unit == sizing.units["nmos_unit"]


# State of the loop


@pytest.fixture(scope="module")
def narrow():
    corners = [reference.corner_by_name("tt")]
    found = {}
    for case in ("triode_state", "just_saturated"):
        found[case] = reference.context(CASES / f"{case}.toml", corners, jobs=2)
    return found


def test_a_core_in_the_triode_state_fails(narrow):
    sizing, kit, tables, values, card = narrow["triode_state"]
    with pytest.raises(reference.ModelError) as caught:
        reference.biased(sizing, tables, values, card, reference.corner_by_name("tt"), 27.0)
    print(f"check triode state: {caught.value}")
    assert "lands in the state with the PMOS devices in triode" in str(caught.value)


def test_a_core_just_in_saturation_is_biased(narrow):
    sizing, kit, tables, values, card = narrow["just_saturated"]
    corner = reference.corner_by_name("tt")
    circuit = reference.biased(sizing, tables, values, card, corner, 27.0)
    margins = reference.core_pmos_margins(sizing, tables, corner, 27.0, 1.2, circuit.voltages, circuit.currents)
    print(f"check just saturated: MP1 at {margins['MP1'] * 1e3:.1f} mV")
    assert 0 < margins["MP1"] < 0.05


@pytest.mark.parametrize("order", [1, -1])
def test_the_triode_error_names_the_worst_device(narrow, monkeypatch, order):
    sizing, kit, tables, values, card = narrow["just_saturated"]
    margins = list({"MP1": -0.010, "MP2": -0.030, "MP3": 0.2}.items())[::order]
    monkeypatch.setattr(reference, "core_pmos_margins", lambda *args: dict(margins))
    with pytest.raises(reference.ModelError, match=r"\(worst MP2\)"):
        reference.biased(sizing, tables, values, card, reference.corner_by_name("tt"), 27.0)


def test_a_core_with_no_state_in_the_tables_fails(narrow, monkeypatch):
    sizing, kit, tables, values, card = narrow["just_saturated"]
    corner = reference.corner_by_name("tt")
    with pytest.raises(reference.ModelError, match="no intended state inside the tables"):
        reference.solve_bias(sizing, tables, corner, 27.0, 1.2, 1.0)


def test_python_runs_the_command_line():
    import subprocess
    import sys

    found = subprocess.run([sys.executable, "-m", "fukrel", "--help"], capture_output=True, text=True, cwd=ROOT)
    print(f"check python -m fukrel: exit {found.returncode}")
    assert found.returncode == 0 and "noise" in found.stdout and "budget" in found.stdout


def test_the_spice_command_prints_the_body_part(capsys):
    assert cli.main(["noise", str(SIZINGS["long_pmos"]), "--corner", "ss", "--temp", "-40", "--spice"]) == 0
    lines = capsys.readouterr().out.splitlines()
    body = [line for line in lines if line.startswith("rel_resistor_body_100hz = ")]
    print(f"check .noise command: {lines[0]}, {body}")
    assert lines[0].startswith("rel_noise_100hz = ") and body and float(body[0].split(" = ")[1]) > 0


def test_the_pmos_pair_reads_back():
    sizing = block.load(SIZINGS["pmos_pair"])
    names = [element.name for element in block.elements(sizing)]
    print(f"check PMOS pair: K = {sizing.k:g}, devices {names}")
    assert sizing.k == 16 and "MN3" in names and "MP3" not in names and "MSU" not in names
    assert [element.nodes for element in block.elements(sizing) if element.name == "R"] == [("VDD", "rs")]


def test_a_pmos_pair_with_an_nmos_ma_fails(tmp_path):
    text = SIZINGS["pmos_pair"].read_text().replace('[ma_unit]\nmodel = "sky130_fd_pr__pfet_01v8_lvt"',
                                                  '[ma_unit]\nmodel = "sky130_fd_pr__nfet_01v8_lvt"')
    (tmp_path / "pair.toml").write_text(text)
    with pytest.raises(block.SizingError, match="wrong type for the pmos_pair core"):
        block.load(tmp_path / "pair.toml")


def test_a_pmos_pair_with_replica_counts_fails(tmp_path):
    text = SIZINGS["pmos_pair"].read_text().replace("mn3 = 4", "mp3 = 4")
    (tmp_path / "pair.toml").write_text(text)
    with pytest.raises(block.SizingError, match=r"\[units\] has unknown key\(s\) mp3"):
        block.load(tmp_path / "pair.toml")


def test_the_amplifier_core_reads_back():
    sizing = block.load(SIZINGS["amplifier"])
    names = [element.name for element in block.elements(sizing)]
    print(f"check amplifier core: K = {sizing.k:g}, devices {names}")
    assert sizing.k == 16 and {"MI1", "MI2", "ML1", "ML2", "MT"} <= set(names) and "MA" not in names


@pytest.mark.parametrize("old, new, message", [
    ("[core]", "[ma_unit]\nmodel = \"sky130_fd_pr__nfet_01v8_lvt\"\nw = 5.0\nl = 4.0\n\n[core]",
     "the amplifier core has no device for [ma_unit]"),
    ('[load_unit]\nmodel = "sky130_fd_pr__pfet_01v8_lvt"', '[load_unit]\nmodel = "sky130_fd_pr__nfet_01v8_lvt"',
     "[load_unit] nfet_01v8_lvt is of the wrong type"),
    ("mt = 1", "mt = 0", "[units] mt = 0, but every group of the core")])
def test_a_garbled_amplifier_core_fails(tmp_path, old, new, message):
    text = SIZINGS["amplifier"].read_text()
    assert old in text
    (tmp_path / "amplifier.toml").write_text(text.replace(old, new, 1))
    with pytest.raises(block.SizingError) as caught:
        block.load(tmp_path / "amplifier.toml")
    print(f"check garbled amplifier: {caught.value}")
    assert message in str(caught.value)


def test_amplifier_inputs_denser_than_mn1_fail(tmp_path):
    text = SIZINGS["amplifier"].read_text().replace('[input_unit]\nmodel = "sky130_fd_pr__nfet_01v8_lvt"\nw = 20.0\nl = 1.0',
                                                   '[input_unit]\nmodel = "sky130_fd_pr__nfet_01v8_lvt"\nw = 1.0\nl = 20.0')
    assert "w = 1.0\nl = 20.0" in text
    (tmp_path / "dense.toml").write_text(text)
    corners = [reference.corner_by_name("tt")]
    sizing, kit, tables, values, card = reference.context(tmp_path / "dense.toml", corners, jobs=2)
    with pytest.raises(reference.ModelError) as caught:
        reference.biased(sizing, tables, values, card, corners[0], 27.0)
    print(f"check dense amplifier inputs: {caught.value}")
    assert "the amplifier's inputs need" in str(caught.value)
