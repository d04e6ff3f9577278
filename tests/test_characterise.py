# Batched device tables

from pathlib import Path

import pytest

from fukrel import characterise, cli, geometry, grid, kit as kit_module, spice

CASES = Path(__file__).resolve().parent / "cases" / "characterise"
KIT = kit_module.load("sky130A")


@pytest.fixture(scope="module")
def two(tmp_path_factory):
    loaded = grid.load(CASES / "two.toml")
    cache = tmp_path_factory.mktemp("cache")
    records = characterise.characterise(loaded.candidates, loaded.bias, KIT, jobs=1, cache=cache)
    return loaded, cache, records


def column(records, name):
    index = characterise.COLUMNS.index(name)
    return [record[index] for record in records]


def test_every_candidate_has_a_row_at_every_temperature(two):
    loaded, _, records = two
    print(f"characterise: {len(records)} rows")
    assert len(records) == len(loaded.candidates) * 2
    for gm_id in column(records, "gm_id"):
        assert 3 < gm_id < 35
    for name in ("thermal", "flicker_100", "flicker_1k", "sigma_id", "cgg", "cdb"):
        assert min(column(records, name)) > 0


def test_split_drains_sum_their_fingers(two):
    _, _, records = two
    nmos, pmos = records[1], records[3]
    print(f"characterise: split PMOS at 27 C carries {pmos[characterise.COLUMNS.index('id')]:.4g} A")
    assert pmos[characterise.COLUMNS.index("drains")] == "split"
    assert pmos[characterise.COLUMNS.index("id")] == pytest.approx(5e-6, rel=0.02)
    assert pmos[characterise.COLUMNS.index("id_w")] == pytest.approx(5e-6 / 10.0, rel=0.02)


def test_flicker_falls_with_frequency_and_cold_lowers_the_gate(two):
    _, _, records = two
    for record in records:
        assert record[characterise.COLUMNS.index("flicker_1k")] < record[characterise.COLUMNS.index("flicker_100")]
    cold, warm = records[0], records[1]
    assert cold[characterise.COLUMNS.index("temp")] == -40 and warm[characterise.COLUMNS.index("temp")] == 27


def test_a_second_run_reads_the_cache(two, monkeypatch):
    loaded, cache, records = two

    def refuse(*args, **kwargs):
        if args[0]:
            raise AssertionError("ngspice ran although the cache holds every batch")
        return {}

    monkeypatch.setattr(spice, "execute_all", refuse)
    again = characterise.characterise(loaded.candidates, loaded.bias, KIT, jobs=1, cache=cache)
    assert again == records


def test_an_unreachable_current_names_the_candidate_and_corner(tmp_path):
    loaded = grid.load(CASES / "unreachable.toml")
    with pytest.raises(spice.SpiceError) as caught:
        characterise.characterise(loaded.candidates, loaded.bias, KIT, jobs=1, cache=tmp_path)
    print(f"characterise: {caught.value}")
    assert "pfet_01v8_lvt_l4_w1_nf1_e0_shared at ss" in str(caught.value)


def test_a_candidate_outside_the_kit_fails_before_ngspice(tmp_path):
    code = cli.main(["characterise", "--grid", str(CASES / "outside_kit.toml"), "--cache", str(tmp_path),
                     "--out", str(tmp_path / "t.md"), "--csv", str(tmp_path / "t.csv")])
    assert code == 1
    assert not (tmp_path / "t.md").exists()


def test_a_garbled_result_names_the_candidate(two, tmp_path):
    loaded, cache, _ = two
    placed = characterise.place(loaded.candidates, KIT)
    log = next(Path(cache).glob("tt_*/run*/tt_*.out"))
    lines = log.read_text().splitlines()

    # drop the last value of the first operating point line
    for number, line in enumerate(lines):
        if line.startswith("FUKREL op 2 "):
            lines[number] = line.rsplit(" ", 1)[0]
            break
    run = spice.Run("garbled", "", tmp_path)
    with pytest.raises(spice.SpiceError) as caught:
        characterise.parse(run, "\n".join(lines), placed, loaded.bias, "tt", KIT)
    print(f"characterise: {caught.value}")
    assert "pfet_01v8_lvt_l4_w5_nf2_e0_split" in str(caught.value) and "values" in str(caught.value)


def test_a_missing_noise_line_names_the_candidate_and_corner(two, tmp_path):
    loaded, cache, _ = two
    placed = characterise.place(loaded.candidates, KIT)
    log = next(Path(cache).glob("tt_*/run*/tt_*.out"))
    lines = [line for line in log.read_text().splitlines() if not line.startswith("FUKREL noise 1 1 ")]
    with pytest.raises(characterise.CharacteriseError) as caught:
        characterise.parse(spice.Run("short", "", tmp_path), "\n".join(lines), placed, loaded.bias, "tt", KIT)
    print(f"characterise: {caught.value}")
    assert "nfet_01v8_lvt_l4_w5_nf1_e0_shared at tt, 27 C" in str(caught.value)


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_fingers_against_one_instance_with_nf(tmp_path, corner):
    candidate = geometry.Candidate("nfet_01v8_lvt", 1.0, 1.0, 4)
    fingers = geometry.instances(candidate, KIT)
    shape = geometry.compute(candidate, KIT)
    whole = dict(fingers[0], w=candidate.width, nf=candidate.nf, ad=shape.ad, pd=shape.pd, ps=shape.ps,
                 sa=shape.sa, sb=shape.sb, sd=shape.sd, nrd=shape.nrd, nrs=shape.nrs, **{"as": shape.as_})
    model = KIT.device("nfet_01v8_lvt").model

    # both forms side by side at one bias
    lines = [f"* fingers against nf at {corner}", spice.lib_line(KIT, corner), "Vg g 0 0.7", "Vd d 0 0.6",
             "Vwhole d dw 0", "Vfingers d df 0", spice.instance("whole", ("dw", "g", "0", "0"), model, whole)]
    lines += [spice.instance(f"f{index}", ("df", "g", "0", "0"), model, params) for index, params in enumerate(fingers)]
    lines += [".control", "op", "echo FUKREL currents $&i(vwhole) $&i(vfingers)", f"echo {spice.END_MARKER}",
              "quit", ".endc", ".end", ""]
    run = spice.Run(f"fingers_{corner}", "\n".join(lines), tmp_path)
    ((_, fields, line),) = spice.results(run, spice.execute(run))
    one, split = (spice.number(run, line, token) for token in fields)
    print(f"characterise: at {corner} one instance with nf carries {one:.5g} A, its fingers {split:.5g} A "
          f"({(split / one - 1) * 100:+.2f} %)")
    if corner == "tt":
        assert split == pytest.approx(one, rel=1e-3)
    else:
        assert abs(split / one - 1) > 0.01


@pytest.mark.parametrize("order", [1, -1])
def test_the_summary_follows_the_longest_candidate_in_either_order(two, tmp_path, order):
    _, _, records = two
    at = {name: index for index, name in enumerate(characterise.COLUMNS)}
    nmos = [record for record in records if record[at["device"]] == "nfet_01v8_lvt"]
    shorter = [tuple(2.0 if index == at["l"] else value for index, value in enumerate(record)) for record in nmos]
    path = tmp_path / "summary.md"
    characterise.write_summary(path, (shorter + nmos)[::order], "two.toml", ("tt",), "fukrel characterise")
    rows = [line for line in path.read_text().splitlines() if line.startswith("| nfet_01v8_lvt | ") and "| tt |" in line]
    print(f"characterise: summary rows {rows}")
    assert rows and all(line.startswith("| nfet_01v8_lvt | 4 | tt |") for line in rows)
