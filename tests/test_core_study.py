# Core study netlists and loop gain

import importlib.util
import os
import shutil
from pathlib import Path

import pytest

from fukrel import loopgain, oppoints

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


def run(job):
    core_study.run_jobs([job], 1)
    return job


def single_injection_margin(variant, guess, folder):
    """Loop gain by one voltage injection through a 1 TH break, with a replica of the MA gates on xd."""
    name = "single_injection"
    lines = core_study.deck_header("loop gain by a single injection, tt, 27 C, 1.2 V", "tt", 27,
                                   [variant.loop_include], "reltol=1e-5 abstol=1e-14 vntol=1e-9")
    lines += core_study.core_copy(1, f"{variant.netlist.name}_loop", core_study.loop_ports(variant), 1.2)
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
