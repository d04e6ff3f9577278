# Core operating-point testbench

import re
import tomllib
from pathlib import Path

import pytest

import benchrun

REPOSITORY = Path(__file__).resolve().parent.parent
BENCH = REPOSITORY / "benches" / "core_op.sp"
NETLIST = REPOSITORY / "build" / "netlist" / "fukrel_core.spice"
SIZING = REPOSITORY / "sizing" / "fukrel_iref.toml"


def bench_devices():
    devices = {}
    for line in BENCH.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("x") and "sky130_fd_pr" in line:
            sizes = dict(field.split("=") for field in fields if "=" in field)
            devices[fields[0].lower()] = (fields[5], float(sizes["w"]), float(sizes["l"]))
    return devices


def run_bench(tmp_path, netlist_text):
    if not NETLIST.exists():
        pytest.fail("build/netlist/fukrel_core.spice is missing: make test builds it")
    body = BENCH.read_text().split("\n", 1)[1]
    return benchrun.run_deck(tmp_path, "core_op at tt, 1.2 V, 27 C", body, netlist_text, corner="tt")


def test_bench_devices_match_the_sizing():
    # check the copy load and replicas against the units of the sizing
    sizing = tomllib.loads(SIZING.read_text())
    devices = bench_devices()

    def unit(section):
        return (sizing[section]["model"], sizing[section]["w"], sizing[section]["l"])

    for name in ("xcopy_n", "xrep_mn1", "xrep_mn2"):
        assert devices[name] == unit("nmos_unit"), name
    assert devices["xrep_ma"] == unit("ma_unit")
    for name in ("xcopy_p", "xrep_mp1", "xrep_mp2", "xrep_mp3"):
        assert devices[name] == unit("pmos_unit"), name
    assert devices["xcopy_s"] == unit("series_unit")
    assert devices["xrep_su"] == unit("startup")
    assert f"({sizing['units']['mp2']}*i_nominal)" in BENCH.read_text()


def test_bench_figures_follow_from_its_own_values(tmp_path):
    # run the bench on the schematic and recompute its picks
    log, values = run_bench(tmp_path, NETLIST.read_text())
    margins = [values[f"margin_{device}_mv"] for device in ("mn1", "mn2", "ma", "mp1", "mp2", "mp3")]
    assert values["vds_margin_mv"] == pytest.approx(min(margins), rel=1e-5)
    assert len(set(round(margin, 3) for margin in margins)) > 1
    settled = [values["copy_current_ua"] * 1e-6] + [values[f"settled_{state}"] for state in range(1, 6)]
    spread = (max(settled) - min(settled)) / (values["copy_current_ua"] * 1e-6) * 100
    assert values["restart_spread_pct"] == pytest.approx(spread, abs=1e-3)
    assert 0.5 < values["line_hand_pct_per_v"] / values["line_pct_per_v"] < 2.0


def test_bench_fails_on_a_cell_without_its_inner_nets(tmp_path):
    # rename the net that the replicas read, which must void the run
    garbled = re.sub(r"\bns\b", "nsource", NETLIST.read_text() if NETLIST.exists() else "")
    log, values = run_bench(tmp_path, garbled)
    assert re.search(r"^Error: The operating point could not be simulated", log, re.MULTILINE)
    assert "copy_current_ua" not in values and "line_pct_per_v" not in values
