# Operating points of a core study run

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from fukrel import finite

# Two states whose copy currents and node voltages agree within RTOL are one
# state. VFLOOR keeps millivolt-level differences on nodes near 0 V from
# splitting a state, and a copy current below IZERO is the zero state.
RTOL = 0.02
VFLOOR = 1e-3
IZERO = 1e-8

# A state with any net further than PHYSICAL_MARGIN outside the supplies is
# a solution of the model equations that no circuit of these devices reaches.
PHYSICAL_MARGIN = 0.3

END_MARKER = "study_end"

# A singular matrix during the first Newton iterations is only a warning,
# because ngspice recovers through gmin stepping or prints an error. When
# source stepping fails, ngspice ends a short transient and prints its last
# point as the operating point, which is not a DC solution.
ERROR_LINE = re.compile(
    r"\berror\b|failed!|aborted|timestep too small|no such vector"
    r"|not available or has zero length|fatal|segmentation"
    r"|source stepping failed|transient op started",
    re.IGNORECASE,
)
VALUE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)(?:\s+at\s*=\s*\S+)?\s*$")
NAME_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=")


class OutputError(Exception):
    """ngspice output that cannot be trusted."""


@dataclass
class State:
    source: str
    current: float
    nodes: dict[str, float] = field(default_factory=dict)
    span: tuple[float, float] | None = None


def _read_text(path):
    path = Path(path)
    if not path.is_file():
        raise OutputError(f"{path}: output file missing")
    raw = path.read_bytes()
    if not raw.strip():
        raise OutputError(f"{path}: empty output")
    try:
        text = raw.decode("ascii")
    except UnicodeDecodeError as exc:
        raise OutputError(f"{path}: garbled output, non-ASCII byte at {exc.start}") from None
    if any(ch not in "\t\n\r" and not ch.isprintable() for ch in text):
        raise OutputError(f"{path}: garbled output, control characters")
    return text


def _check_errors(path, text, tolerated=None):
    for number, line in enumerate(text.splitlines(), 1):
        if ERROR_LINE.search(line) and not (tolerated and tolerated.search(line)):
            raise OutputError(f"{path}: line {number}: ngspice reported '{line.strip()}'")


def _to_float(path, name, token):
    return finite(token, f"{path}: {name}", OutputError)


def read_values(path, names=(), tolerated=None):
    """Return the `name = value` lines of an ngspice log as floats.

    Every name in `names` and the end marker must be present. A line that
    `tolerated` matches is not taken as an error.
    """
    text = _read_text(path)
    _check_errors(path, text, tolerated)

    # collect name = value lines
    names = list(names)
    wanted = set(names)
    values = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line)
        if not match:
            start = NAME_LINE.match(line)
            if start and (start.group(1) in wanted or start.group(1) == END_MARKER):
                raise OutputError(f"{path}: garbled line '{line.strip()}'")
            continue
        name, token = match.groups()
        if name not in wanted and name != END_MARKER:
            continue
        value = _to_float(path, name, token)
        if name in values and not math.isclose(values[name], value, rel_tol=1e-5):
            raise OutputError(f"{path}: {name} printed twice with different values")
        values[name] = value

    # check completeness
    if END_MARKER not in values:
        raise OutputError(f"{path}: truncated output, no {END_MARKER} line")
    missing = [name for name in names if name not in values]
    if missing:
        shown = ", ".join(missing[:8]) + (" ..." if len(missing) > 8 else "")
        raise OutputError(f"{path}: {len(missing)} values missing: {shown}")
    values.pop(END_MARKER)
    return values


def read_table(path, columns, rows=None):
    """Return the named columns of a wrdata file written with wr_vecnames."""
    text = _read_text(path)
    lines = [line.split() for line in text.splitlines() if line.strip()]
    header, body = lines[0], lines[1:]
    missing = [name for name in columns if name not in header]
    if missing:
        raise OutputError(f"{path}: columns missing: {', '.join(missing)}")
    if not body:
        raise OutputError(f"{path}: no data rows")

    # parse every row
    data = np.empty((len(body), len(header)))
    for number, row in enumerate(body, 2):
        if len(row) != len(header):
            raise OutputError(f"{path}: line {number} has {len(row)} fields, expected {len(header)}")
        for index, token in enumerate(row):
            data[number - 2, index] = _to_float(path, f"line {number}", token)
    if rows is not None and len(body) != rows:
        raise OutputError(f"{path}: truncated table, {len(body)} rows, expected {rows}")
    return {name: data[:, header.index(name)] for name in columns}


def net_span(values, names, where="state"):
    """Lowest and highest of the named net voltages."""
    if not names:
        raise OutputError(f"{where}: no net voltages to check the state against the supplies")
    voltages = [float(values[name]) for name in names]
    return min(voltages), max(voltages)


def state_from_values(values, prefix, nodes, source=None, nets=()):
    """Build a state from `<prefix>_i` and `<prefix>_<node>` values.

    With `nets`, the span of the `<prefix>_net_<net>` values is kept too.
    """
    current = values[f"{prefix}_i"]
    voltages = {node: values[f"{prefix}_{node}"] for node in nodes}
    span = net_span(values, [f"{prefix}_net_{net}" for net in nets], source or prefix) if nets else None
    return State(source or prefix, current, voltages, span)


def sweep_states(table, supply, nodes, path="sweep", nets=()):
    """Return the up and down states of a there-and-back sweep at `supply`.

    The table holds the supply `vdd`, the copy current `i` and the nodes,
    in sweep order, rising to the top supply and falling back to 0 V. With
    `nets`, the span of the `net_<net>` columns is kept too.
    """
    vdd = table["vdd"]
    top = int(np.argmax(vdd))
    if top == 0 or top == len(vdd) - 1:
        raise OutputError(f"{path}: sweep does not turn at the top supply")

    # pick the closest row in each direction
    states = []
    for direction, span in (("up", range(0, top + 1)), ("down", range(top, len(vdd)))):
        index = min(span, key=lambda k: abs(vdd[k] - supply))
        if abs(vdd[index] - supply) > 1e-6:
            raise OutputError(f"{path}: no sweep row at {supply} V going {direction}")
        voltages = {node: float(table[node][index]) for node in nodes}
        row = {f"net_{net}": table[f"net_{net}"][index] for net in nets}
        extent = net_span(row, list(row), path) if nets else None
        states.append(State(f"sweep_{direction}", float(table["i"][index]), voltages, extent))
    return states[0], states[1]


def is_physical(state, supply, margin=PHYSICAL_MARGIN):
    """True when every net of the state lies within the supplies and a margin."""
    if state.span is None:
        raise OutputError(f"{state.source}: no net voltages to check the state against the supplies")
    low, high = state.span
    return low >= -margin and high <= supply + margin


def is_zero(state, izero=IZERO):
    return abs(state.current) < izero


def same_state(first, second, rtol=RTOL, vfloor=VFLOOR):
    if first.nodes.keys() != second.nodes.keys():
        raise ValueError(f"states {first.source} and {second.source} name different nodes")
    scale = max(abs(first.current), abs(second.current))
    if abs(first.current - second.current) > rtol * scale:
        return False
    for node, voltage in first.nodes.items():
        other = second.nodes[node]
        if abs(voltage - other) > max(rtol * max(abs(voltage), abs(other)), vfloor):
            return False
    return True


def distinct_states(states, rtol=RTOL, vfloor=VFLOOR, izero=IZERO):
    """Group the non-zero states into operating points.

    States are joined whenever any two members agree, so the grouping does
    not depend on the order of `states`. Groups come out by rising current.
    """
    live = sorted((s for s in states if not is_zero(s, izero)), key=lambda s: s.current)
    parent = list(range(len(live)))

    def root(k):
        while parent[k] != k:
            parent[k] = parent[parent[k]]
            k = parent[k]
        return k

    # join agreeing pairs
    for a in range(len(live)):
        for b in range(a + 1, len(live)):
            if same_state(live[a], live[b], rtol, vfloor):
                parent[root(b)] = root(a)

    groups = {}
    for k, state in enumerate(live):
        groups.setdefault(root(k), []).append(state)
    return sorted(groups.values(), key=lambda group: group[0].current)


def transient_outcome(earlier, settled, intended, rtol=RTOL, vfloor=VFLOOR, izero=IZERO):
    """Classify a transient from two late samples against the intended state.

    Returns "intended", "zero", "other" or "unsettled".
    """
    if is_zero(earlier, izero) and is_zero(settled, izero):
        return "zero"
    if not same_state(earlier, settled, rtol / 2, vfloor):
        return "unsettled"
    if same_state(settled, intended, rtol, vfloor):
        return "intended"
    return "other"
