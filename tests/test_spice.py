# ngspice runs and their output

from pathlib import Path

import pytest

from fukrel import spice

CASES = Path(__file__).resolve().parent / "cases" / "spice"


def run_of(name):
    return spice.Run(name, "", CASES)


def test_a_clean_log_gives_its_results():
    run = run_of("log_clean")
    text = run.log.read_text()
    spice.check_log(run, text)
    found = spice.results(run, text)
    print(f"spice: {found}")
    assert found[0][0] == "point" and found[0][1][2] == "2.49903E-06"


@pytest.mark.parametrize("case, message", [
    ("log_measure_failed", "bias of pfet_01v8_lvt_l4_w1_nf1_e0_shared, temp 27, current 1e-05"),
    ("log_no_end", "no end marker, the run stopped at noise of nfet_01v8_lvt_l4_w5_nf1_e0_shared"),
    ("log_noise_no_ac", "has no AC value"),
])
def test_a_bad_log_names_the_step(case, message):
    run = run_of(case)
    print(f"spice: {case}")
    with pytest.raises(spice.SpiceError) as caught:
        spice.check_log(run, run.log.read_text())
    assert message in str(caught.value)


def test_a_log_without_results_fails():
    run = run_of("log_no_end")
    with pytest.raises(spice.SpiceError, match="no results"):
        spice.results(run, run.log.read_text())


def test_columns_are_read_by_name():
    columns = spice.read_columns(CASES / "dc_good.txt", ["i(vs1)", "i(vs2)"])
    assert columns["i(vs2)"] == [-2.0e-12, -2.5e-12]


@pytest.mark.parametrize("case, message", [
    ("dc_missing_column.txt", "missing column(s) i(vs2)"),
    ("dc_garbled.txt", "garbled value '1.5e-1x'"),
    ("dc_ragged.txt", "line 3 has 2 values for 3 columns"),
    ("dc_absent.txt", "data file missing"),
])
def test_bad_columns_fail(case, message):
    print(f"spice: {case}")
    with pytest.raises(spice.SpiceError) as caught:
        spice.read_columns(CASES / case, ["i(vs1)", "i(vs2)"])
    assert message in str(caught.value)


@pytest.mark.parametrize("token", ["nan", "1.2.3", "inf", ""])
def test_a_value_that_is_not_a_finite_number_fails(token):
    with pytest.raises(spice.SpiceError):
        spice.number(run_of("log_clean"), 3, token)


def test_unknown_corner_and_short_instance_fail():
    with pytest.raises(spice.SpiceError, match="corner 'nocorner'"):
        spice.lib_line(None, "nocorner")
    with pytest.raises(spice.SpiceError, match="lacks sa, sb, sd"):
        spice.instance("a", ("d", "g", "s", "b"), "model",
                       dict(l=1, w=1, nf=1, ad=0, pd=0, ps=0, nrd=0, nrs=0, **{"as": 0}))


def test_ngspice_error_exit_is_reported(tmp_path):
    run = spice.Run("broken", "* broken deck\nX1 a b nosuchsubckt\n.control\nop\n.endc\n.end\n", tmp_path)
    with pytest.raises(spice.SpiceError) as caught:
        spice.execute(run)
    print(f"spice: {caught.value}")
    assert "broken" in str(caught.value)
