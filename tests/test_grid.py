# Candidate grid files

from pathlib import Path

import pytest

from fukrel import grid

CASES = Path(__file__).resolve().parent / "cases" / "grid"


def test_groups_expand_without_repeats():
    loaded = grid.load(CASES / "good.toml")
    names = [candidate.name for candidate in loaded.candidates]
    print(f"grid: {len(names)} candidates")
    assert len(names) == len(set(names)) == 7
    assert loaded.bias.currents == (1e-6, 5e-6)
    assert loaded.bias.vgs_step == 0.01


@pytest.mark.parametrize("case, message", [
    ("unknown_key.toml", "unknown key(s) fingers"),
    ("text_length.toml", "'four', which is not a float"),
    ("bad_drains.toml", "drains 'joined'"),
    ("negative_vds.toml", "vds must be one value"),
    ("zero_current.toml", "currents must be positive"),
    ("truncated.toml", ""),
    ("no_bias.toml", "no [bias] table"),
    ("missing.toml", "grid file missing"),
])
def test_a_bad_grid_fails_with_its_reason(case, message):
    print(f"grid: {case}")
    with pytest.raises(grid.GridError, match=None) as caught:
        grid.load(CASES / case)
    assert message in str(caught.value)
    assert case in str(caught.value)
