# Batched ngspice runs

import os
import re
import subprocess
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from fukrel import FukrelError, finite

CORNERS = ("tt", "ss", "ff", "sf", "fs", "tt_mm", "ss_mm", "ff_mm", "sf_mm", "fs_mm")
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
END_MARKER = "FUKREL_END"
STEP_MARKER = "FUKREL_STEP"

# Every line that ngspice prints when an analysis, a measurement or a model
# went wrong. The noise warning is listed because ngspice then drops the
# analysis and goes on with the next command. A singular matrix in the first
# Newton steps is not, because ngspice then goes on to gmin stepping and
# prints a failure of its own when that does not converge.
ERROR_LINE = re.compile(
    r"\berror\b|failed|aborted|timestep too small|no such vector|no convergence"
    r"|not available or has zero length|fatal|segmentation|has no ac value"
    r"|unknown subckt|unknown model|could not find|cannot open|can't find"
    r"|gmin stepping failed|source stepping failed|transient op started",
    re.IGNORECASE,
)
RESULT_LINE = re.compile(r"^FUKREL\s+(\S+)\s+(.*)$")


class SpiceError(FukrelError):
    """An ngspice run that failed or printed something that cannot be trusted."""


@dataclass
class Run:
    name: str
    deck: str
    folder: Path
    seconds: float = 0.0

    @property
    def log(self):
        return self.folder / f"{self.name}.out"


def lib_line(kit, corner):
    if corner not in CORNERS:
        raise SpiceError(f"corner '{corner}' is not one of {', '.join(CORNERS)}")
    return f".lib {kit.model_lib} {corner}"


def instance(name, nodes, model, params):
    """Return a kit FET instance line with its parameters in a fixed order."""
    order = ("l", "w", "nf", "ad", "as", "pd", "ps", "nrd", "nrs", "sa", "sb", "sd")
    missing = [key for key in order if key not in params]
    if missing:
        raise SpiceError(f"{name}: instance lacks {', '.join(missing)}")
    values = " ".join(f"{key}={params[key]:.6g}" for key in order)
    return f"X{name} {' '.join(nodes)} {model} {values}"


def last_step(text):
    """Return the text of the last step marker before the end of a log."""
    steps = [line for line in text.splitlines() if line.startswith(STEP_MARKER)]
    return steps[-1][len(STEP_MARKER):].strip() if steps else "before the first step"


def check_log(run, text):
    """Raise on an ngspice error line or a missing end marker, naming the step."""
    for number, line in enumerate(text.splitlines(), 1):
        if ERROR_LINE.search(line):
            before = "\n".join(text.splitlines()[:number])
            raise SpiceError(f"{run.log}: line {number}, at {last_step(before)}: ngspice printed '{line.strip()}'")
    if END_MARKER not in text:
        raise SpiceError(f"{run.log}: no end marker, the run stopped at {last_step(text)}")


def execute(run):
    """Run one deck in its own folder on one thread and return its checked log."""
    run.folder.mkdir(parents=True, exist_ok=True)
    (run.folder / ".spiceinit").write_text(SPICEINIT)
    run.log.unlink(missing_ok=True)
    deck = run.folder / f"{run.name}.sp"
    deck.write_text(run.deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    start = time.monotonic()
    try:
        with open(run.log, "w") as log:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=run.folder, stdout=log,
                                    stderr=subprocess.STDOUT, env=environment)
    except OSError as exc:
        raise SpiceError(f"{run.name}: cannot run ngspice ({exc})") from None
    run.seconds = time.monotonic() - start
    text = run.log.read_text(errors="replace")
    if result.returncode != 0:
        raise SpiceError(f"{run.log}: ngspice exited with {result.returncode} at {last_step(text)}")
    check_log(run, text)
    return text


def execute_all(runs, jobs, say=print):
    """Run decks side by side, at most jobs at once, and return their logs by name."""
    logs = {}
    errors = []
    lock = threading.Lock()

    def work(run):
        try:
            text = execute(run)
        except SpiceError as exc:
            with lock:
                errors.append(str(exc))
            return
        with lock:
            logs[run.name] = text
            say(f"  ngspice {run.name} done in {run.seconds:.1f} s")

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        list(pool.map(work, runs))
    if errors:
        raise SpiceError("; ".join(sorted(errors)))
    return logs


def results(run, text):
    """Return the FUKREL lines of a log as (key, fields) pairs in order."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        match = RESULT_LINE.match(line.strip())
        if match:
            found.append((match.group(1), match.group(2).split(), number))
    if not found:
        raise SpiceError(f"{run.log}: no results in the log")
    return found


def number(run, line_number, token):
    """Convert one printed value, refusing anything that is not a finite number."""
    return finite(token, f"{run.log}: line {line_number}", SpiceError)


def read_columns(path, names):
    """Read a wrdata file with vector names into columns, checking every name."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: data file missing")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 2:
        raise SpiceError(f"{path}: no data rows")
    header = lines[0]
    missing = [name for name in names if name not in header]
    if missing:
        raise SpiceError(f"{path}: missing column(s) {', '.join(missing)}")
    columns = {name: [] for name in header}
    for row_number, row in enumerate(lines[1:], 2):
        if len(row) != len(header):
            raise SpiceError(f"{path}: line {row_number} has {len(row)} values for {len(header)} columns")
        for name, token in zip(header, row):
            columns[name].append(finite(token, f"{path}: line {row_number}", SpiceError))
    return columns
