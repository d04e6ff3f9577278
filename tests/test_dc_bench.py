# Block dc testbench

import re
import tomllib
from pathlib import Path

import pytest

import benchrun

REPOSITORY = Path(__file__).resolve().parent.parent
BENCH = REPOSITORY / "benches" / "dc.sp"
NETLIST = REPOSITORY / "build" / "netlist" / "fukrel_iref.spice"
SIZING = REPOSITORY / "sizing" / "fukrel_iref.toml"
LIMITS = REPOSITORY / "signoff" / "fukrel_iref.limits.toml"
CASES = REPOSITORY / "tests" / "cases" / "dc"
SWEEP = re.compile(r"^sweep (\d+) (\S+)\s*$")
TARGET = 10e-6
FIGURES = ("trim_code", "trim_error_pct", "trim_lsb_pct", "line_pct_per_v", "leg_ratio_1", "leg_ratio_2",
           "leg_ratio_3", "iq_ua", "mno_margin_mv")


def header(title, temp, params=""):
    return f"* {title}\n{benchrun.kit_lib('tt')}\n.param vdd=1.2\n.temp {temp}\n{params}"


def run_bench(folder, cell_text, temp=27, params="", bench_text=None):
    """Run the bench on a cell at tt; return the exit code, the log, the figures and the code sweep."""
    body = (bench_text if bench_text is not None else BENCH.read_text()).split("\n", 1)[1]
    code, log = benchrun.ngspice(folder, header(f"dc at tt, {temp} C", temp, params) + cell_text + body)
    values, sweep = benchrun.printed(log), {}
    for line in log.splitlines():
        match = SWEEP.match(line.strip())
        if match:
            sweep[int(match[1])] = float(match[2])
    return code, log, values, [sweep[index] for index in sorted(sweep)]


def search(out0):
    """Successive approximation from the MSB, then the nearest of the found code and its neighbours."""
    code = 0
    for bit in (32, 16, 8, 4, 2, 1):
        if out0[code + bit] <= TARGET:
            code += bit
    best = code
    for neighbour in (code - 1, code + 1):
        if 0 <= neighbour <= 63 and abs(out0[neighbour] - TARGET) < abs(out0[best] - TARGET):
            best = neighbour
    return code, best


def largest_step_pct(out0):
    return max(abs(out0[code + 1] - out0[code]) / out0[code] * 100 for code in range(63))


def limits():
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    return {row["name"]: row for row in rows}


def schematic():
    if not NETLIST.exists():
        pytest.fail("build/netlist/fukrel_iref.spice is missing: make netlist builds it")
    return NETLIST.read_text()


def check_deck(codes, temp, supplies):
    """A second simulation of the schematic with the trim bits driven one by one."""
    lines = ["Vdd vdd 0 1.2", "Vss vss 0 0"]
    lines += [f"Vt{bit} t{bit} 0 0" for bit in range(6)]
    lines += ["xdut vdd vss t5 t4 t3 t2 t1 t0 o0 o1 o2 o3 fukrel_iref"]
    lines += [f"Vo{leg} o{leg} 0 0.6" for leg in range(4)]
    lines += [".nodeset v(xdut.pg)=0.6 v(xdut.ng)=0.5", ".control", "set num_threads=1", "option reltol=1e-5"]
    for level_code in codes:
        for supply in supplies:
            lines.append(f"alter vdd dc={supply}")
            lines += [f"alter vt{bit} dc={supply * ((level_code >> bit) & 1)}" for bit in range(6)]
            lines += ["op", f"echo \"point {level_code} {supply} $&i(vo0) $&i(vo1) $&i(vo2) $&i(vo3) $&i(vdd)\""]
            # the error against 10 uA in %, which echo prints to six digits of its own
            lines += [f"let error = (-i(vo0) - {TARGET:g})/{TARGET:g}*100", f"echo \"error {level_code} {supply} $&error\""]
    lines += [f"alter vo{leg} dc=0.4" for leg in range(4)]
    lines.append("op")
    for leg, name in enumerate(("xmno_0", "xmno1_0", "xmno2_0", "xmno3_0")):
        device = f"@m.xdut.{name}.msky130_fd_pr__nfet_01v8_lvt"
        lines += [f"let margin = ({device}[vds] - {device}[vdsat])*1000", f"echo \"device {leg} $&margin\""]
    lines += [".endc", ".end"]
    return header(f"dc bench check at tt, {temp} C", temp) + schematic() + "\n".join(lines) + "\n"


def check_points(folder, codes, temp, supplies):
    exit_code, log = benchrun.ngspice(folder, check_deck(codes, temp, supplies))
    points = {}
    for match in re.finditer(r"^point (\d+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)$", log, re.M):
        currents = [-float(value) for value in match.groups()[2:]]
        points[(int(match[1]), float(match[2]))] = currents
    devices = {int(leg): float(value) for leg, value in re.findall(r"^device (\d) (\S+)$", log, re.M)}
    errors = {(int(level_code), float(supply)): float(value)
              for level_code, supply, value in re.findall(r"^error (\d+) (\S+) (\S+)$", log, re.M)}
    if exit_code or len(points) != len(codes) * len(supplies) or len(devices) != 4 or len(errors) != len(points):
        pytest.fail(f"the check deck did not print every point:\n{log[-3000:]}")
    return points, devices, errors


# bench devices

def test_replicas_are_the_mirror_unit():
    # check each MNO replica against [mirror_unit] of the sizing
    unit = tomllib.loads(SIZING.read_text())["mirror_unit"]
    replicas = [line.split() for line in BENCH.read_text().splitlines() if line.lower().startswith("xrep_mno")]
    assert len(replicas) == 4
    for fields in replicas:
        sizes = dict(field.split("=") for field in fields if "=" in field)
        assert (fields[5], float(sizes["w"]), float(sizes["l"])) == (unit["model"], unit["w"], unit["l"]), fields[0]
    print(f"check replicas: four {unit['model']} w={unit['w']:g} l={unit['l']:g}")

    # check the diffusion lengths against the first MNO unit of the emitted schematic
    text = re.sub(r"\n\+", " ", schematic())
    device = re.search(r"^XMNO_0 .*$", text, re.M)
    assert device, "the schematic has no XMNO_0"
    drawn = dict(field.lower().split("=") for field in device[0].split() if "=" in field)
    for fields in replicas:
        sizes = dict(field.split("=") for field in fields if "=" in field)
        assert float(sizes["sa"]) == float(drawn["sa"]) and float(sizes["sb"]) == float(drawn["sb"]), fields[0]


# schematic against a second simulation

def test_search_and_steps_against_the_sweep(tmp_path):
    # run the bench at tt, 27 C and redo its search and step on its own sweep
    (tmp_path / "bench").mkdir()
    exit_code, log, values, sweep = run_bench(tmp_path / "bench", schematic())
    if exit_code or len(sweep) != 64 or any(name not in values for name in FIGURES):
        pytest.fail(f"the bench did not finish:\n{log[-3000:]}")
    found, best = search(sweep)
    nearest = min(range(64), key=lambda code: abs(sweep[code] - TARGET))
    print(f"check search at tt, 27 C: found {found}, kept {best}, nearest of the sweep {nearest}, "
          f"bench {values['trim_code']:g}")
    assert values["search_code"] == found
    assert values["trim_code"] == best == nearest
    assert values["trim_lsb_pct"] == pytest.approx(largest_step_pct(sweep), rel=2e-3)

    # compare the sweep with codes driven bit by bit, which catches a swapped bit order
    codes = sorted({0, 1, 31, 32, 63, best - 1, best, best + 1} & set(range(64)))
    (tmp_path / "check").mkdir()
    points, _, errors = check_points(tmp_path / "check", codes, 27, [1.2])
    # echo prints the sweep's currents to six digits, up to 5e-4 % of 10 uA, so the kept code's error is taken
    # from its own operating point, printed as a percentage
    print(f"check error at code {best}: bench {values['trim_error_pct']:.6g} %, own point {errors[(best, 1.2)]:.6g} %")
    assert values["trim_error_pct"] == pytest.approx(errors[(best, 1.2)], abs=2e-4)
    for code in codes:
        print(f"check code {code}: sweep {sweep[code] * 1e6:.5f} uA, own point {points[(code, 1.2)][0] * 1e6:.5f} uA")
        assert sweep[code] == pytest.approx(points[(code, 1.2)][0], rel=2e-4)


def test_hot_run_against_hand_points(tmp_path):
    # run the bench at 85 C: the code is still found at 27 C, the rest is at 85 C
    (tmp_path / "bench").mkdir()
    exit_code, log, values, sweep = run_bench(tmp_path / "bench", schematic(), temp=85)
    if exit_code or len(sweep) != 64 or any(name not in values for name in FIGURES):
        pytest.fail(f"the bench did not finish:\n{log[-3000:]}")
    assert values["run_temp_c"] == 85
    assert values["trim_code"] == search(sweep)[1]
    held = int(values["trim_code"])

    # redo line, ratios, quiescent current and headroom from operating points of their own
    (tmp_path / "check").mkdir()
    points, devices, _ = check_points(tmp_path / "check", [held], 85, [1.1, 1.2, 1.3])
    low, middle, high = (points[(held, supply)] for supply in (1.1, 1.2, 1.3))
    line = (high[0] - low[0]) / middle[0] / 0.2 * 100
    quiescent = middle[4] * 1e6
    print(f"check at code {held}, 85 C: line {line:.4f} %/V (bench {values['line_pct_per_v']:.4f}), "
          f"quiescent {quiescent:.3f} uA (bench {values['iq_ua']:.3f})")
    assert values["line_pct_per_v"] == pytest.approx(line, rel=0.01, abs=0.01)
    assert values["out0_ua"] == pytest.approx(middle[0] * 1e6, rel=2e-4)
    for leg in (1, 2, 3):
        assert values[f"leg_ratio_{leg}"] == pytest.approx(middle[leg] / middle[0], rel=1e-4)
    assert values["iq_ua"] == pytest.approx(quiescent, rel=1e-3)
    for leg in range(4):
        print(f"check leg {leg} headroom: replica {values[f'mno{leg}_margin_mv']:.2f} mV, "
              f"device {devices[leg]:.2f} mV")
        assert values[f"mno{leg}_margin_mv"] == pytest.approx(devices[leg], abs=3.0)
    assert values["mno_margin_mv"] == min(values[f"mno{leg}_margin_mv"] for leg in range(4))


# behavioural cases

DEFAULTS = {"unit": 0.08e-6, "base": 100.875, "kink1_code": 64, "kink1_size": 0, "kink2_code": 64, "kink2_size": 0,
            "line": 0, "ratio1": 1.02, "ratio2": 0.97, "ratio3": 1.0, "iq": 20e-6, "dx": 0.6,
            "os0": 0.05, "os1": 0.05, "os2": 0.05, "os3": 0.05}

CASES_TABLE = tomllib.loads((CASES / "cases.toml").read_text())["case"]


def behavioural_out0(case, code, supply=1.2):
    units = case["base"] + code
    for kink in ("kink1", "kink2"):
        if code >= case[f"{kink}_code"]:
            units += case[f"{kink}_size"]
    return case["unit"] * units * (1 + case["line"] * (supply - 1.2))


def run_case(tmp_path, case, cell="behavioural_block.spice", bench_text=None):
    params = ".param " + " ".join(f"{name}={value!r}" for name, value in case.items()) + "\n"
    return run_bench(tmp_path, (CASES / cell).read_text(), params=params, bench_text=bench_text)


@pytest.mark.parametrize("entry", CASES_TABLE, ids=[entry["name"] for entry in CASES_TABLE])
def test_behavioural_case(tmp_path, entry):
    # run the bench on a stand-in whose currents are known, and check each figure against them
    case = {**DEFAULTS, **{key: value for key, value in entry.items() if key in DEFAULTS}}
    exit_code, log, values, _ = run_case(tmp_path, case)
    if exit_code or any(name not in values for name in FIGURES):
        pytest.fail(f"the bench did not finish:\n{log[-3000:]}")
    out0 = [behavioural_out0(case, code) for code in range(64)]
    found, best = search(out0)
    line = (behavioural_out0(case, best, 1.3) - behavioural_out0(case, best, 1.1)) \
        / behavioural_out0(case, best) / 0.2 * 100
    margins = [values[f"mno{leg}_margin_mv"] for leg in range(4)]
    print(f"check {entry['name']}: code {values['trim_code']:g} (model {best}), "
          f"error {values['trim_error_pct']:.4f} %, step {values['trim_lsb_pct']:.4f} %, "
          f"line {values['line_pct_per_v']:.4f} %/V, iq {values['iq_ua']:.3f} uA, "
          f"headroom {', '.join(f'{margin:.1f}' for margin in margins)} mV")

    assert values["trim_code"] == best == entry["code"]
    assert values["search_code"] == found
    assert values["trim_error_pct"] == pytest.approx((out0[best] - TARGET) / TARGET * 100, abs=1e-4)
    assert values["trim_lsb_pct"] == pytest.approx(largest_step_pct(out0), rel=1e-4)
    assert values["line_pct_per_v"] == pytest.approx(line, abs=1e-4)
    for leg in (1, 2, 3):
        assert values[f"leg_ratio_{leg}"] == pytest.approx(case[f"ratio{leg}"], rel=1e-6)
    assert values["iq_ua"] == pytest.approx(case["iq"] * 1e6, rel=1e-6)
    assert values["mno_margin_mv"] == min(margins)
    if "lowest_leg" in entry:
        assert margins.index(min(margins)) == entry["lowest_leg"]

    # a case past a limit must land outside it
    if "past" in entry:
        row = limits()[entry["past"]]
        figure = values[row["figure"].split(".", 1)[1]]
        print(f"check {entry['name']}: {figure:.4f} past the {entry['side']} {row[entry['side']]} of {entry['past']}")
        if entry["side"] == "max":
            assert row["max"] < figure < row["max"] * 1.1
        else:
            assert row["min"] * 1.1 < figure < row["min"]


# missing and garbled outputs

def assert_voided(exit_code, log, values, reason, names=FIGURES):
    print(f"check void run: exit {exit_code}, {reason}")
    assert exit_code != 0
    assert re.search(rf"^Error: .*{reason}", log, re.M)
    for name in names:
        assert name not in values, name


def test_cell_without_the_mirror_gate_fails(tmp_path):
    # a cell that lacks net dx leaves the replicas unbiased, which must void the run
    exit_code, log, values, _ = run_case(tmp_path, DEFAULTS, cell="missing_dx.spice")
    assert_voided(exit_code, log, values, "the first operating point failed", names=("run_temp_c",) + FIGURES)


def test_short_code_sweep_fails(tmp_path):
    # a code sweep that stops early must print none of the trim figures
    text = BENCH.read_text()
    assert "dc vcode 0 63 1" in text
    short = text.replace("dc vcode 0 63 1", "dc vcode 0 40 1")
    exit_code, log, values, _ = run_case(tmp_path, DEFAULTS, bench_text=short)
    assert_voided(exit_code, log, values, "the code sweep ended after 41 of 64 codes")


def test_dead_output_fails(tmp_path):
    # a block that sinks nothing must not print a step or an error made of zeros
    exit_code, log, values, _ = run_case(tmp_path, {**DEFAULTS, "unit": 0.0})
    assert_voided(exit_code, log, values, "OUT0 sinks no current at some code")
