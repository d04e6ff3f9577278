# STI spread term

import math

import pytest

from pathlib import Path

from fukrel import cli, spread

SIZING = str(Path(__file__).resolve().parent.parent / "tests" / "cases" / "first_core.toml")


@pytest.mark.parametrize("extension, on, expected", [
    (0.0, True, math.sqrt(3)), (0.495, True, math.sqrt(3)), (0.5, True, 1.0), (0.0, False, 1.0), (1.0, True, 1.0)])
def test_the_term_applies_below_the_papers_extension(extension, on, expected):
    print(f"check spread at {extension:g} um, {'on' if on else 'off'}: {spread.multiplier(extension, on):.4f}")
    assert spread.multiplier(extension, on) == pytest.approx(expected)


def test_a_negative_extension_fails():
    with pytest.raises(ValueError):
        spread.multiplier(-0.005, True)


def test_the_term_against_the_papers_text_by_hand():
    # Section III.A: conventional devices spread over more than one decade, the extended ones over a third of that
    conventional = 10.0
    extended = conventional / 3
    hand = math.sqrt(conventional) / math.sqrt(extended)
    print(f"check spread by hand: {hand:.4f}, term {spread.MULTIPLIER:.4f}")
    assert spread.MULTIPLIER == pytest.approx(hand, rel=1e-12)


def test_the_noise_command_says_whether_the_term_was_on(capsys):
    assert cli.main(["noise", SIZING, "--corner", "tt", "--temp", "27", "--sti-spread"]) == 0
    on = capsys.readouterr().out
    assert cli.main(["noise", SIZING, "--corner", "tt", "--temp", "27"]) == 0
    off = capsys.readouterr().out
    value = lambda text: float(text.splitlines()[0].split("=")[1])
    print(f"check noise with the term {value(on):.4g}, without {value(off):.4g}")
    assert "sti_spread = 1" in on and "sti_spread = 0" in off
    assert value(off) < value(on) < value(off) * spread.MULTIPLIER
