# Core study netlists and loop gain

import importlib.util
import os
import shutil
from pathlib import Path

import pytest

from fukrel import block, loopgain, oppoints
from fukrel import kit as kit_module

REPOSITORY = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "study"
SPEC = importlib.util.spec_from_file_location("core_study", REPOSITORY / "study" / "core_study.py")
core_study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(core_study)


def test_the_reader_groups_units_and_skips_dummies():
    netlist = core_study.read_netlist(CASES / "core_small.spice")
    groups = netlist.groups()
    assert sorted(groups) == ["MN1", "MN2"]
    assert len(groups["MN2"]) == 2
    assert groups["MN2"][0].params["w"] == "5"
    assert "ns" in netlist.internal_nets()


@pytest.mark.parametrize("name, message", [
    ("core_with_m.spice", "m=2, expected units"),
    ("core_wrong_ports.spice", "expected VDD VSS PG NG"),
    ("core_absent.spice", "netlist missing"),
])
def test_a_bad_core_netlist_fails(name, message):
    with pytest.raises(core_study.StudyError, match=message):
        core_study.read_netlist(CASES / name)


def test_junction_estimate_counts_shared_drains():
    device = core_study.Device("xmnc", "MNC", ["su", "ng", "vss", "vss"], "nfet", {"w": "10", "nf": "4"})
    fields = dict(item.split("=") for item in core_study.junction_params(device))
    # four fingers of 2.5 um share two drains and three sources
    assert float(fields["ad"]) == pytest.approx(2 * 2.5 * 0.29)
    assert float(fields["as"]) == pytest.approx(3 * 2.5 * 0.29)


def test_a_rescue_replaces_options_of_the_same_name():
    deck = "* title\n.temp 27\n.options reltol=1e-5 gminsteps=0\n.end\n"
    rescued = core_study.rescue_deck(deck, "noopiter gminsteps=1 itl2=2000")
    assert ".options reltol=1e-5 noopiter gminsteps=1 itl2=2000\n" in rescued
    assert rescued.count("gminsteps") == 1


@pytest.mark.parametrize("line, unreliable", [
    ("Error: 9.98104e+188, 2 out of range for ^", True),
    ("Warning: source stepping failed", True),
    ("Note: Transient op started", True),
    ("Note: Source stepping completed", False),
    ("Warning: Dynamic gmin stepping failed", False),
])
def test_unreliable_solutions_are_recognised(line, unreliable):
    assert bool(core_study.UNRELIABLE.search(f"Note: before\n{line}\nNote: after\n")) is unreliable


# counted by hand from sizing/trial_ratio.toml, one instance a finger and a segment
TRIAL_RATIO_GROUPS = {
    "MP1": 4, "MP2": 1, "MP3": 4, "MS1": 4, "MS2": 1, "MN1": 4, "MN2": 16, "MA": 4, "R": 2, "MC": 4,
    "MSU": 1, "MPU1": 1, "MPU2": 1, "MNC": 4, "MDP": 6, "MDS": 2, "MDN": 6, "RD": 2,
}


def sizing_variant(path, folder, monkeypatch):
    monkeypatch.setattr(core_study, "BUILD", folder)
    (variant,) = core_study.load_variants(["replica_degenerated_diode"], None, path)
    return variant


def test_a_core_sizing_is_written_one_instance_a_finger(tmp_path, monkeypatch):
    variant = sizing_variant(REPOSITORY / "sizing" / "trial_ratio.toml", tmp_path, monkeypatch)
    netlist = variant.netlist

    # count the instances of every group
    counts = {}
    for device in netlist.devices:
        counts[device.group] = counts.get(device.group, 0) + 1
    print(f"groups: {counts}")
    assert counts == TRIAL_RATIO_GROUPS

    # check the ports, nets and a few connections
    assert netlist.ports == ["VDD", "VSS", "PG", "NG"]
    assert sorted(netlist.nets) == sorted(["vdd", "vss", "pg", "ng", "ps1", "ps2", "xd", "ns", "r_1", "su", "pu"])
    nodes = {device.group: device.nodes for device in netlist.devices}
    assert nodes["MN2"] == ["ng", "ng", "ns", "vss"]
    assert nodes["MA"] == ["pg", "xd", "vss", "vss"]
    assert nodes["MS1"] == ["xd", "vss", "ps1", "vdd"]
    assert nodes["MSU"] == ["vdd", "su", "xd", "vss"]
    assert all(device.dummy for device in netlist.devices if device.group in ("MDP", "MDS", "MDN", "RD"))
    assert all("ad" in device.params and "sa" in device.params for device in netlist.devices if device.mos)

    # a core sizing has no DAC, and its copy branch takes the sizing's units
    assert variant.pg_load == []
    (pmos,) = variant.copy["pmos"][1]
    assert pmos.startswith("l=4 w=10 nf=1 ad=") and " sa=" in pmos
    assert "dac_drain" not in variant.loop_include.read_text()

    # a netlist without capacitors gets the lumped wiring
    assert "Cwire_pg pg VSS 7.5e-14" in variant.loop_include.read_text()
    assert variant.wiring.startswith("lumped wiring capacitance")


@pytest.mark.parametrize("code, on", [(32, 119 + 32), (31, 119 + 31)])
def test_a_block_sizing_loads_pg_with_every_dac_unit(tmp_path, monkeypatch, code, on):
    text = (REPOSITORY / "tests" / "cases" / "optimise" / "noise_capped.toml").read_text()
    assert "base = 119\ncode = 32\n" in text
    sizing = tmp_path / f"block_code{code}.toml"
    sizing.write_text(text.replace("code = 32", f"code = {code}"))
    variant = sizing_variant(sizing, tmp_path, monkeypatch)

    # every unit on PG, every series device into the held drain, switched by the code
    units = [line.split() for line in variant.pg_load if line.lower().startswith("xmd")]
    series = [line.split() for line in variant.pg_load if line.lower().startswith("xmsd")]
    print(f"code {code}: {len(units)} units, {len(series)} series devices, "
          f"{sum(fields[2] == 'VSS' for fields in series)} switched on")
    assert len(units) == len(series) == 119 + 63
    assert all(fields[2] == "PG" and fields[3] == "VDD" for fields in units)
    assert all(fields[1] == "dac_drain" for fields in series)
    assert sum(fields[2] == "VSS" for fields in series) == on
    assert sum(fields[2] == "VDD" for fields in series) == 119 + 63 - on
    assert "Vdac_drain dac_drain VSS 0.55" in variant.pg_load

    # the load is in the loop gain netlist only
    assert set(variant.pg_load) <= set(variant.loop_include.read_text().splitlines())
    assert "dac_drain" not in variant.netlist.path.read_text()


@pytest.mark.parametrize("name, message", [
    ("sizing/trial_pmos_pair.toml", "the pmos_pair core has no start-up branch"),
    ("sizing/trial_amplifier.toml", "the amplifier core has no start-up branch"),
    ("tests/cases/study/sizing_absent.toml", "sizing file missing"),
    ("tests/cases/study/sizing_garbled.toml", "not a TOML file"),
])
def test_a_sizing_the_study_cannot_run_fails(tmp_path, monkeypatch, name, message):
    monkeypatch.setattr(core_study, "BUILD", tmp_path)
    with pytest.raises(core_study.StudyError, match=message):
        core_study.load_variants(["replica_degenerated_diode"], None, REPOSITORY / name)


# Extracted netlists

SMALL_BLOCK = CASES / "small_block.toml"


def shape(device):
    """A device's group, model, gate, bulk and its other two nodes in either order, inner chain nets unnamed."""
    nodes = ["*" if node.startswith(("r_", "net_")) else node for node in device.nodes]
    ends = tuple(sorted((nodes[0], nodes[-2] if device.mos else nodes[1])))
    return device.group, device.model, nodes[1] if device.mos else "", nodes[-1], ends


def test_a_renumbered_core_is_grouped_as_the_named_one(tmp_path):
    sizing = block.load(SMALL_BLOCK)
    kit = kit_module.load()
    named_path = tmp_path / "core_named.spice"
    core_study.write_sizing_core(sizing, kit, named_path)
    named = core_study.read_netlist(named_path, sizing, kit)
    renumbered = core_study.read_netlist(CASES / "core_renumbered.spice", sizing, kit)

    # same groups, each with the same nets
    print(f"named: {sorted(device.group for device in named.devices)}")
    print(f"renumbered: {sorted(device.group for device in renumbered.devices)}")
    assert sorted(map(shape, renumbered.devices)) == sorted(map(shape, named.devices))
    assert {group: len(devices) for group, devices in renumbered.groups().items()} == \
           {group: len(devices) for group, devices in named.groups().items()}
    assert renumbered.groups()["MN2"][0].name.startswith("x") and len(renumbered.groups()["MN2"]) == 4

    # drain and source exchanged where the case turned a device around
    assert not any(device.swapped for device in named.devices)
    turned = {device.name for device in renumbered.devices if device.swapped}
    print(f"turned around: {sorted(turned)}")
    # every odd device whose two ends differ, but for the segment x27 between two inner nets, which fits either way
    assert turned == {f"x{number}" for number in (1, 3, 5, 7, 9, 11, 13, 15, 21, 25, 29)}

    # the parasitic capacitors stay in the core's lines
    assert renumbered.capacitors == 5 and named.capacitors == 0
    assert renumbered.capacitance == pytest.approx(26.0e-15)
    assert "Cw0 PG VSS 12.5f" in renumbered.lines


@pytest.mark.parametrize("name, message", [
    ("core_unmatched.spice", r"x1 \(sky130_fd_pr__nfet_01v8_lvt on xd ng ns vss\) fits no group of the core"),
    ("core_named_astray.spice", r"named for group MN1 .* but its model and nets do not fit that group"),
    ("core_dummy_length.spice", r"x2 .* fits groups MDP, MDS .* by its nets, but its l = 3 um is the length of none"),
    ("core_missing_groups.spice", r"no device of group\(s\) MC, MNC, MP1, MP2, MP3, MPU1, MPU2, MS1, MS2, MSU, R of"),
    ("core_chain_broken.spice", r"the 3 segment\(s\) of group R do not form one chain of 3 from ns to vss"),
    ("core_chain_short.spice", r"the 2 segment\(s\) of group R do not form one chain of 3 from ns to vss"),
    ("core_chain_on_named_net.spice", r"x1 \(sky130_fd_pr__res_xhigh_po_1p41 on net_40_775_57_635 xd vss\) fits no group"),
])
def test_a_device_outside_the_sizing_fails(name, message):
    sizing = block.load(SMALL_BLOCK)
    with pytest.raises(core_study.StudyError, match=message):
        core_study.read_netlist(CASES / name, sizing, kit_module.load())


@pytest.mark.parametrize("length, group", [(16.0009, "MDP"), (15.9991, "MDP"), (0.5009, "MDS"),
                                           (16.0011, None), (0.4989, None)])
def test_the_length_tells_dummies_on_one_rail_apart(length, group):
    sizing = block.load(SMALL_BLOCK)
    kit = kit_module.load()
    device = core_study.Device("x0", "0", ["vdd"] * 4, "sky130_fd_pr__pfet_01v8_lvt", {"l": f"{length}", "w": "5"})
    netlist = core_study.Netlist(Path("dummy.spice"), "fukrel_core", ["VDD", "VSS", "PG", "NG"], [device], [], False)
    patterns = [pattern for pattern in core_study.sizing_patterns(sizing, kit) if pattern.dummy]
    if group is None:
        with pytest.raises(core_study.StudyError, match="is the length of none"):
            core_study.assign_groups(netlist, patterns, "small")
    else:
        core_study.assign_groups(netlist, patterns, "small")
        assert device.group == group


@pytest.mark.parametrize("name, message", [
    ("core_capacitor_garbled.spice", "C0: value '1.2.5f' is not a number"),
    ("core_capacitor_bare.spice", "capacitor line without a value"),
])
def test_a_garbled_capacitor_fails(name, message):
    with pytest.raises(core_study.StudyError, match=message):
        core_study.read_netlist(CASES / name)


@pytest.mark.parametrize("text, value", [("12.5f", 12.5e-15), ("3e-15", 3e-15), ("0.002p", 2e-15), ("1.5fF", 1.5e-15),
                                         ("2meg", 2e6), ("4M", 4e-3)])
def test_spice_values_take_their_scale(text, value):
    assert core_study.spice_value(text, "case") == pytest.approx(value)


def test_an_exchanged_device_is_judged_from_its_real_source():
    # figures of an nfet at 0.6 V gate, 0.8 V and 0.1 V on its ends, listed both ways round by ngspice
    values = {"o1_x2_id": 1.64e-6, "o1_x2_vgs": -0.2, "o1_x2_vds": -0.7, "o1_x2_vth": 0.503, "o1_x2_vdsat": 0.0622}
    device = core_study.Device("x2", "MN1", ["s", "g", "d", "0"], "sky130_fd_pr__nfet_01v8_lvt", {}, swapped=True)
    figures = core_study.device_figures(values, 1, device)
    assert figures["vgs"] == pytest.approx(0.5)
    assert figures["vds"] == pytest.approx(0.7)
    assert figures["id"] == pytest.approx(1.64e-6)
    assert core_study.region(figures, device) == "saturation"
    assert core_study.region(core_study.device_figures(values, 1, core_study.replace(device, swapped=False)),
                             device) == "off"


def test_a_given_netlist_takes_the_copy_branch_and_dac_from_the_sizing(tmp_path, monkeypatch):
    monkeypatch.setattr(core_study, "BUILD", tmp_path)
    candidate, replica = core_study.load_variants(["replica_degenerated_diode", "replica"],
                                                  CASES / "core_renumbered.spice", SMALL_BLOCK)

    # the sizing's units, not the first study's
    sizes = {role: (model, core_study.size_of(fingers)) for role, (model, fingers) in candidate.copy.items()}
    print(f"copy branch: {sizes}")
    assert sizes == {"pmos": (core_study.PMOS, "l=16 w=5"), "series": (core_study.PMOS, "l=0.5 w=2"),
                     "nmos": (core_study.NMOS, "l=1 w=5")}
    assert candidate.copy != core_study.VARIANT_COPY_UNITS
    assert replica.copy == core_study.VARIANT_COPY_UNITS
    assert candidate.include == CASES / "core_renumbered.spice"

    # the DAC on PG, and the extracted wiring in place of the lumped one
    assert sum(line.lower().startswith("xmd") for line in candidate.pg_load) == 5 + 63
    loop = candidate.loop_include.read_text()
    assert "Cwire" not in loop and "Cw0 PG VSS 12.5f" in loop
    assert candidate.wiring.startswith("the netlist's own 5 parasitic capacitors (26.0 fF in all)")
    assert "Cwire_pg" in replica.loop_include.read_text()


def run(job):
    core_study.run_jobs([job], 1)
    return job


def single_injection_margin(variant, guess, folder):
    """Loop gain by one voltage injection through a 1 TH break, with a replica of the MA gates on xd."""
    name = "single_injection"
    lines = core_study.deck_header("loop gain by a single injection, tt, 27 C, 1.2 V", "tt", 27,
                                   [variant.loop_include], "reltol=1e-5 abstol=1e-14 vntol=1e-9")
    lines += core_study.core_copy(1, f"{variant.netlist.name}_loop", core_study.loop_ports(variant), 1.2, variant.copy)
    lines += ["Lbreak xd1 xa1 1e12", "Cinject xa1 inject 1", "Vinject inject 0 dc 0 ac 1",
              f"Vreplica pgr 0 {guess['pg']:.4f}"]
    for device in variant.netlist.groups()["MA"]:
        replica = core_study.Device(f"{device.name}r", "MA", ["pgr", "xd1", "0", "0"], device.model, device.params)
        lines.append(replica.line())
    sets = {core_study.node_vector(1, node, ("pg", "ng", "xd")): value for node, value in guess.items()}
    lines.append(".nodeset " + " ".join(f"{vector}={value:.4f}" for vector, value in sets.items()))
    control = ["set wr_singlescale", "set wr_vecnames", "op",
               f"ac dec {core_study.AC_DECADE_POINTS} {core_study.AC_START} {core_study.AC_STOP}",
               "let t_re = real(-v(xd1) / v(xa1))", "let t_im = imag(-v(xd1) / v(xa1))",
               f"wrdata {name}.dat t_re t_im", "let study_end = 1", "print study_end"]
    job = run(core_study.Job(name, "\n".join(lines + ["", ".control", *control, ".endc", ".end", ""]),
                             [f"{name}.dat"]))
    oppoints.read_values(job.log)
    table = oppoints.read_table(job.data_path(job.data[0]), ["frequency", "t_re", "t_im"])
    return loopgain.margin(table["frequency"], table["t_re"] + 1j * table["t_im"])


def test_double_injection_agrees_with_a_single_injection(tmp_path, monkeypatch):
    if not core_study.CORE_NETLIST.exists():
        pytest.fail("build/netlist/fukrel_core.spice is missing: make test builds it")
    if not os.environ.get("PDK_ROOT") or shutil.which("ngspice") is None:
        pytest.fail("the loop gain test needs ngspice and PDK_ROOT")
    monkeypatch.setattr(core_study, "BUILD", tmp_path)
    (variant,) = core_study.load_variants(["replica_degenerated_diode"], core_study.CORE_NETLIST)

    # find the intended state from the supply sweep
    sweep = core_study.read_sweep(variant, run(core_study.sweep_job(variant, "tt", 27)))
    guess = sweep["guesses"][1.2]

    # loop gain by both methods
    job, _, columns = core_study.ac_job(variant, "tt", 27, 1.2, guess)
    double = core_study.loop_margin(run(job), columns)
    single = single_injection_margin(variant, guess, tmp_path)
    print(f"double injection: T0 {double.dc_gain:.1f}, unity {double.unity_frequency:.3g} Hz, "
          f"PM {double.phase_margin:.1f} deg")
    print(f"single injection: T0 {single.dc_gain:.1f}, unity {single.unity_frequency:.3g} Hz, "
          f"PM {single.phase_margin:.1f} deg")
    assert double.dc_gain > 1
    assert single.dc_gain == pytest.approx(double.dc_gain, rel=0.1)
    assert single.unity_frequency == pytest.approx(double.unity_frequency, rel=0.1)
    assert single.phase_margin == pytest.approx(double.phase_margin, abs=5)
