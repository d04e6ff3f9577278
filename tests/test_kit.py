# Kit facts

import os
from pathlib import Path

import pytest

from fukrel import kit
from fukrel.geometry import Candidate, GeometryError
from fukrel.kit import KitError

REAL_ROOT = Path(os.environ.get("PDK_ROOT") or kit.DEFAULT_PDK_ROOT)
FILES = ("combined/sky130.lib.spice", "combined/continuous/models_fet.spice",
         "combined/continuous/models_global.spice", "magic/sky130A.tech", "magic/sky130A.tcl")


@pytest.fixture(scope="module")
def sky130():
    return kit.load()


def kit_tree(root, replace=None):
    """Lay out the kit files under root, linking the real ones and writing any replaced text."""
    for name in FILES:
        target = root / "sky130A" / "libs.tech" / name
        target.parent.mkdir(parents=True, exist_ok=True)
        source = REAL_ROOT / "sky130A" / "libs.tech" / name
        if replace and name in replace:
            old, new = replace[name]
            text = source.read_text()
            assert old in text, f"{name} no longer holds '{old}'"
            target.write_text(text.replace(old, new))
        else:
            target.symlink_to(source)
    return root


# Kit name and files


def test_other_kit_is_refused():
    with pytest.raises(KitError, match="kit 'nokit' is not supported: only sky130A is") as error:
        kit.load("nokit")
    print(f"check nokit: {error.value}")


def test_missing_model_file_is_named(tmp_path):
    with pytest.raises(KitError, match=r"sky130A/libs.tech/combined/sky130.lib.spice: kit file missing") as error:
        kit.load(pdk_root=tmp_path)
    print(f"check empty PDK_ROOT: {error.value}")


def test_pdk_root_comes_from_the_environment(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match=str(tmp_path)):
        kit.load()
    print("check PDK_ROOT is read from the environment")


def test_one_missing_file_among_the_others(tmp_path):
    root = kit_tree(tmp_path)
    (root / "sky130A" / "libs.tech" / "combined" / "continuous" / "models_fet.spice").unlink()
    with pytest.raises(KitError, match=r"models_fet.spice: kit file missing"):
        kit.load(pdk_root=root)
    print("check a missing models_fet.spice")


def test_linked_tree_loads(tmp_path):
    facts = kit.load(pdk_root=kit_tree(tmp_path))
    print(f"check linked kit tree: {facts.pdk_root}")
    assert facts.device("nfet_01v8_lvt").lmin == pytest.approx(0.15)


@pytest.mark.parametrize("name, old, new, message", [
    ("combined/continuous/models_fet.spice", "1.37*swx_vth*(0.026*10/w+0.974)", "swx_vth*1.37",
     "delvto is not of the form"),
    ("combined/continuous/models_global.spice", "+ sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt =",
     "+ sw_mm_vth0_pfet_lvt_renamed =", "no sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt"),
    ("combined/continuous/models_fet.spice", ".model ntvnative_model.3 nmos\n+ level = 54 lmin = 6E-7",
     ".model ntvnative_model.3 nmos\n+ level = 54 lmin = 6E-7x", "lmin"),
    ("magic/sky130A.tech", "resist (allpolynonres)/active   48200", "resist (allpolynonres)/active",
     "has no value"),
    ("magic/sky130A.tcl", "dict set ruleset diff_extension", "dict set ruleset diff_reach",
     "ruleset lacks diff_extension"),
])
def test_garbled_kit_file_fails(tmp_path, name, old, new, message):
    root = kit_tree(tmp_path, {name: (old, new)})
    with pytest.raises(KitError, match=message) as error:
        kit.load(pdk_root=root)
    print(f"check garbled {name}: {error.value}")


def test_model_files(sky130):
    files = sky130.model_files()
    print(f"check {len(files)} model files")
    assert files[0] == sky130.model_lib and sky130.model_lib.name == "sky130.lib.spice"
    assert sky130.models_fet in files and sky130.models_global in files
    assert any(path.parent.name == "corners" for path in files)


# Bins and facts


def test_bins_are_read_from_the_model_file(sky130):
    nmos = sky130.device("nfet_01v8_lvt")
    native = sky130.device("nfet_03v3_nvt")
    print(f"check bins: {nmos.bsim_model} {len(nmos.bins)}, {native.bsim_model} {len(native.bins)}")

    # nlowvt_model.29 spans L 0.5 to 1 um and W 1 to 3 um
    assert (0.5, 1.0, 1.0, 3.0) in nmos.bins
    assert (0.5, 0.6, 0.42, 0.7) in native.bins
    assert (nmos.model, nmos.polarity, nmos.lmin, nmos.lmax) == ("sky130_fd_pr__nfet_01v8_lvt", "n", 0.15, 20.2)
    assert (native.lmin, native.lmax, native.wmax) == (0.5, 0.908, 101.0)
    assert sky130.device("pfet_01v8_lvt").bsim_model == "plowvt_model"
    assert sky130.device("pfet_01v8_lvt").polarity == "p"
    assert "models_fet.spice" in nmos.sources["bins"]


def test_pmos_minimum_is_the_tool_limit(sky130):
    facts = sky130.device("pfet_01v8_lvt")
    print(f"check pfet lmin: {facts.lmin} from {facts.sources['lmin']}")
    assert facts.lmin == 0.35 and "tool limit" in facts.sources["lmin"]


def test_rules_carry_their_sources(sky130):
    print("check " + ", ".join(f"{name} {fact.value:g} {fact.unit}" for name, fact in sky130.facts.items()
                                if name.startswith(("poly", "licon", "grid", "cut"))))
    assert sky130.fact("poly_sheet_resistance") == pytest.approx(48.2)
    assert sky130.fact("poly_contact_resistance") == pytest.approx(152.0)
    assert sky130.fact("poly_area_cap") == pytest.approx(106.13e-18)
    assert sky130.fact("licon.1") == pytest.approx(0.17) and sky130.fact("grid") == pytest.approx(0.005)
    assert "licon.1" in sky130.facts["licon.1"].source
    assert all(fact.source for fact in sky130.facts.values())
    assert sky130.device("pfet_01v8_lvt").drawing["gate_to_polycont"].value == pytest.approx(0.32)


def test_mismatch_coefficients(sky130):
    lvt, source = sky130.mismatch_coefficient("nfet_01v8_lvt")
    native, native_source = sky130.mismatch_coefficient("nfet_03v3_nvt")
    print(f"check mismatch: {lvt} ({source}), {native} ({native_source})")
    assert lvt == pytest.approx(5.456e-3) and "models_global.spice" in source
    assert sky130.mismatch_coefficient("pfet_01v8_lvt")[0] == pytest.approx(1.089e-2)
    assert native == pytest.approx(6.0e-3) and "nfet_01v8_nat" in native_source
    assert sky130.sigma_vth("nfet_01v8_lvt", 4.0, 1.0) == pytest.approx(5.456e-3 / 2)
    assert sky130.sigma_vth("nfet_03v3_nvt", 4.0, 1.0) == pytest.approx(1.37 * (0.026 * 10 / 4 + 0.974) * 6.0e-3 / 2)
    with pytest.raises(KitError, match="positive"):
        sky130.sigma_vth("nfet_01v8_lvt", 0.0, 1.0)


def test_unknown_device_is_refused(sky130):
    with pytest.raises(KitError, match="device 'nfet_01v8' is not one of"):
        sky130.device("nfet_01v8")
    with pytest.raises(KitError, match="is not one of"):
        sky130.check(Candidate("nfet_01v8", 1.0, 1.0, 1))
    print("check unknown device")


# Candidate limits


def limits():
    cases = []
    for device, lmin, lmax in (("nfet_01v8_lvt", 0.15, 20.2), ("pfet_01v8_lvt", 0.35, 20.2),
                               ("nfet_03v3_nvt", 0.5, 0.9)):
        cases += [
            (Candidate(device, lmin, 1.0, 1), None),
            (Candidate(device, round(lmin - 0.01, 2), 1.0, 1), "is outside"),
            (Candidate(device, lmax, 1.0, 1), None),
            (Candidate(device, round(lmax + 0.01, 2), 1.0, 1), "is outside"),
            (Candidate(device, lmin, 0.42, 1), None),
            (Candidate(device, lmin, 0.41, 1), "finger width 0.41 um is outside"),
        ]
    cases += [
        (Candidate("nfet_01v8_lvt", 1.0, 1.0, 0), "nf 0 is outside 1 to 32"),
        (Candidate("nfet_01v8_lvt", 1.0, 1.0, 32), None),
        (Candidate("nfet_01v8_lvt", 1.0, 1.0, 33), "nf 33 is outside 1 to 32"),
        (Candidate("nfet_01v8_lvt", 1.0, 1.0, 2.0), "not a whole number"),
        (Candidate("nfet_01v8_lvt", 1.0, 1.0, 2, drains="both"), "drains 'both' is not one of shared, split"),
        (Candidate("nfet_01v8_lvt", 1.0, 1.0, 2, extension=-0.005), "extension -0.005 um is outside 0 to 1 um"),
        (Candidate("nfet_01v8_lvt", 1.0, 1.0, 2, extension=1.0), None),
        (Candidate("nfet_01v8_lvt", 1.0, 1.0, 2, extension=1.005), "extension 1.005 um is outside 0 to 1 um"),
        (Candidate("nfet_01v8_lvt", 1.0, 1.0, 2, extension=0.005), None),
        (Candidate("nfet_01v8_lvt", 1.0, 1.0, 2, extension=0.0025), "not a multiple of 0.005 um"),
        (Candidate("nfet_01v8_lvt", 0.355, 1.0, 1), "l 0.355 um is not a multiple of 0.01 um"),
        (Candidate("nfet_01v8_lvt", 0.36, 1.005, 1), "finger_width 1.005 um is not a multiple"),
        (Candidate("nfet_01v8_lvt", float("nan"), 1.0, 1), "not a finite number"),
    ]
    return cases


@pytest.mark.parametrize("candidate, message", limits(), ids=[case[0].name for case in limits()])
def test_candidate_limits(sky130, candidate, message):
    if message is None:
        sky130.check(candidate)
        print(f"check {candidate.name} passes")
        return
    with pytest.raises(GeometryError, match=message) as error:
        sky130.check(candidate)
    print(f"check {candidate.name}: {error.value}")


def test_an_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        kit.load("sky130A")
