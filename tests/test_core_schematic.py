# Core schematic generator tests

import subprocess
import sys
from pathlib import Path

REPOSITORY = Path(__file__).resolve().parent.parent
GENERATOR = REPOSITORY / "scripts" / "emit_core_schematic.py"
COMMITTED = REPOSITORY / "xschem" / "fukrel_core.sch"
MISSING_KEY = REPOSITORY / "tests" / "cases" / "fukrel_core_missing_mn2.toml"


def run_generator(*arguments):
    return subprocess.run([sys.executable, str(GENERATOR), *arguments],
                          cwd=REPOSITORY, capture_output=True, text=True)


def test_committed_schematic_is_reproduced(tmp_path):
    output = tmp_path / "fukrel_core.sch"
    result = run_generator("--output", str(output))
    assert result.returncode == 0, result.stderr
    assert output.read_text() == COMMITTED.read_text()


def test_missing_key_is_reported(tmp_path):
    output = tmp_path / "fukrel_core.sch"
    result = run_generator("--sizing", str(MISSING_KEY), "--output", str(output))
    assert result.returncode != 0
    assert "missing key 'mn2' in [units]" in result.stderr
    assert not output.exists()
