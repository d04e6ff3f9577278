# Device tables against hand calculations and second simulations

import math
import re
import statistics
from pathlib import Path

import pytest
from scipy import stats

from fukrel import characterise, grid, kit as kit_module, spice

CASES = Path(__file__).resolve().parent / "cases" / "characterise"
KIT = kit_module.load("sky130A")
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
SAMPLES = 200
SEED = 17
CONFIDENCE = 0.999


@pytest.fixture(scope="module")
def table(tmp_path_factory):
    loaded = grid.load(CASES / "hand.toml")
    records = characterise.characterise(loaded.candidates, loaded.bias, KIT, jobs=2,
                                        cache=tmp_path_factory.mktemp("hand"))
    at = {name: index for index, name in enumerate(characterise.COLUMNS)}
    return {(record[at["device"]], record[at["current"]]): {name: record[at[name]] for name in at}
            for record in records}


def card(device, length, width):
    """Return the BSIM4 parameters of the kit's bin that holds L and W (um)."""
    facts = KIT.device(device)
    text = (KIT.model_lib.parent / "continuous" / "models_fet.spice").read_text()
    start = text.index(f".subckt  {facts.model} ")
    body = text[start:text.index(f".ends {facts.model}", start)]
    for model in re.split(r"\n\.model ", body)[1:]:
        values = {key.lower(): float(value) for key, value in re.findall(r"(\w+)\s*=\s*([-+]?[\d.]+(?:[eE][-+]?\d+)?)", model)}
        if (values["lmin"] <= length * 1e-6 < values["lmax"]) and (values["wmin"] <= width * 1e-6 < values["wmax"]):
            return values
    raise AssertionError(f"no bin of {facts.model} holds L = {length} um, W = {width} um")


def hand_device(table, device):
    """Return the 5 uA row, instance, kit facts and sign of a device of the hand-check grid."""
    candidate = [item for item in grid.load(CASES / "hand.toml").candidates if item.device == device][0]
    (params,) = characterise.place([candidate], KIT)[0].instances
    facts = KIT.device(device)
    return table[device, 5e-6], params, facts, 1 if facts.polarity == "n" else -1


def binned(values, name, length, width):
    # binunit = 2 bins on Leff and Weff in metres
    assert values["binunit"] == 2
    return (values[name] + values.get("l" + name, 0.0) / (length * 1e-6) + values.get("w" + name, 0.0) / (width * 1e-6)
            + values.get("p" + name, 0.0) / (length * width * 1e-12))


def test_weak_inversion_gm_id_is_one_over_n_ut(table):
    row = table["nfet_01v8_lvt", 2e-11]
    values = card("nfet_01v8_lvt", 6.0, 6.0)

    # slope factor of BSIM4 in a long channel, where the DIBL and CDSC terms vanish
    tnom = values["tnom"] + KELVIN
    thermal_voltage_nominal = BOLTZMANN * tnom / CHARGE
    gap = 1.16 - 7.02e-4 * tnom ** 2 / (tnom + 1108)
    intrinsic = 1.45e10 * (tnom / 300.15) ** 1.5 * math.exp(21.5565981 - gap / (2 * thermal_voltage_nominal))
    surface = thermal_voltage_nominal * math.log(values["ndep"] / intrinsic) + values.get("phin", 0.0) + 0.4
    silicon = 1.03594e-10
    depletion = math.sqrt(2 * silicon * surface / (1.60219e-19 * values["ndep"] * 1e6))
    oxide = values["epsrox"] * 8.85418e-12 / values["toxe"]
    n = 1 + binned(values, "nfactor", 6.0, 6.0) * silicon / depletion / oxide + binned(values, "cit", 6.0, 6.0) / oxide

    expected = CHARGE / (BOLTZMANN * (27 + KELVIN) * n)
    print(f"check gm/ID at {row['id']:.3g} A: table {row['gm_id']:.3f} /V, hand 1/(n UT) {expected:.3f} /V with n = {n:.3f}")
    assert row["gm_id"] == pytest.approx(expected, rel=0.03)


def test_thermal_noise_is_four_kt_gamma_gm(table):
    row = table["nfet_01v8_lvt", 1e-8]
    values = card("nfet_01v8_lvt", 6.0, 6.0)

    # gamma of the kit's holistic model (tnoimod = 1) where Vgsteff is far below EsatL
    assert values["tnoimod"] == 1
    beta, theta = values["rnoia"], values["rnoib"]
    body = row["gmbs"] / row["gm"]
    output = row["gds"] / row["gm"]
    gamma = ((beta * (1 + body) + output) ** 2 - theta ** 2 * (1 + body + output) ** 2) * row["gm"] * row["vdsat"] / row["id"]
    expected = 4 * BOLTZMANN * (27 + KELVIN) * gamma * row["gm"]
    shot = 2 * CHARGE * row["id"]
    print(f"check thermal noise at {row['id']:.3g} A: table {row['thermal']:.4g} A2/Hz, "
          f"hand 4kT gamma gm {expected:.4g} A2/Hz with gamma = {gamma:.3f}, {row['thermal'] / shot:.2f} times 2qID")
    assert row["thermal"] == pytest.approx(expected, rel=0.05)


@pytest.mark.parametrize("device", ["nfet_01v8_lvt", "pfet_01v8_lvt"])
def test_flicker_noise_matches_a_single_device_run(table, tmp_path, device):
    row, params, facts, sign = hand_device(table, device)
    deck = "\n".join([
        f"* one {device}, flicker noise at 100 Hz", spice.lib_line(KIT, "tt"),
        f"Vgate gate 0 dc {sign * row['vgs']:.9g} ac 1", f"Vdrain supply 0 {sign * 0.6:g}", "Vsense supply drain 0",
        "Hout out 0 Vsense 1",
        spice.instance("dut", ("drain", "gate", "0", "0"), facts.model, params),
        ".control", "option temp=27", "noise v(out) vgate lin 2 100 1000 1", "setplot previous",
        f"let flicker = onoise.m.xdut.m{facts.model}.1overf^2",
        "echo FUKREL flicker $&flicker", f"echo {spice.END_MARKER}", "quit", ".endc", ".end", ""])
    run = spice.Run("single", deck, tmp_path)
    text = spice.execute(run)
    ((_, fields, line),) = spice.results(run, text)
    single = spice.number(run, line, fields[0].strip('"'))
    print(f"check flicker of {device} at 100 Hz: table {row['flicker_100']:.4g} A2/Hz, "
          f"single-device run {single:.4g} A2/Hz")
    assert row["flicker_100"] == pytest.approx(single, rel=0.01)


@pytest.mark.parametrize("device", ["nfet_01v8_lvt", "pfet_01v8_lvt"])
def test_mismatch_sigma_matches_a_monte_carlo_run(table, tmp_path, device):
    row, params, facts, sign = hand_device(table, device)

    # copies of the device at the table's gate voltage in the mismatch corner
    lines = [f"* {SAMPLES} copies of {device} with mismatch", spice.lib_line(KIT, "tt_mm"), f".option seed={SEED}",
             f"Vgate gate 0 {sign * row['vgs']:.9g}", f"Vdrain drain 0 {sign * 0.6:g}"]
    for index in range(SAMPLES):
        lines.append(f"Vs{index} drain d{index} 0")
        lines.append(spice.instance(f"m{index}", (f"d{index}", "gate", "0", "0"), facts.model, params))
    lines += [".control", "option temp=27", "op"]
    lines += [f"echo FUKREL sample {index} $&i(vs{index}) $&@m.xm{index}.m{facts.model}[vth]" for index in range(SAMPLES)]
    lines += [f"echo {spice.END_MARKER}", "quit", ".endc", ".end", ""]
    run = spice.Run("mismatch", "\n".join(lines), tmp_path)
    text = spice.execute(run)
    samples = [(abs(spice.number(run, line, fields[1])), spice.number(run, line, fields[2]))
               for _, fields, line in spice.results(run, text)]
    assert len(samples) == SAMPLES
    currents = [current for current, _ in samples]
    spread = statistics.stdev(currents) / statistics.mean(currents)
    threshold_spread = statistics.stdev(threshold for _, threshold in samples)

    # Pelgrom's law with the kit's coefficient, by hand
    coefficient, _ = KIT.mismatch_coefficient(device)
    pelgrom = coefficient / math.sqrt(params["w"] * params["l"])
    print(f"check mismatch of {device}: threshold sigma {threshold_spread * 1e3:.3f} mV in {SAMPLES} samples, "
          f"Pelgrom {pelgrom * 1e3:.3f} mV, table {row['sigma_vth'] * 1e3:.3f} mV")
    print(f"check mismatch of {device}: current sigma {spread * 100:.3f} % in {SAMPLES} samples, "
          f"table {row['sigma_id'] * 100:.3f} %, gm/ID times the threshold sigma {row['gm_id'] * pelgrom * 100:.3f} %")
    # a sample sigma of SAMPLES values stays within these ratios of the true one at CONFIDENCE
    freedom = SAMPLES - 1
    low, high = (math.sqrt(stats.chi2.ppf(tail, freedom) / freedom) for tail in ((1 - CONFIDENCE) / 2, (1 + CONFIDENCE) / 2))
    print(f"check mismatch of {device}: sample sigma within {low:.3f} to {high:.3f} of the true one")
    assert row["sigma_vth"] == pytest.approx(pelgrom, rel=1e-9)
    assert low <= threshold_spread / pelgrom <= high
    assert low <= spread / row["sigma_id"] <= high
