#!/usr/bin/env python3
# Noise bench: relative current noise of OUT0 at 100 Hz

import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from fukrel import FukrelError, block, spice  # noqa: E402

CELL = "fukrel_iref"
TARGET = 10e-6
SEARCH_TEMP = 27.0
SEARCH_VDD = 1.2
OUT_VOLTAGE = 0.6
BITS = 6
RESISTOR = re.compile(r"^sky130_fd_pr__res_xhigh_po(_\w+)?$")
NODESET = {"PG": 0.6, "NG": 0.5}
BOLTZMANN = 1.380649e-23
KELVIN = 273.15


class BenchError(FukrelError):
    """A netlist, run or output that the noise bench cannot use."""


@dataclass
class Segment:
    path: str
    model: str
    first: str
    second: str

    @property
    def body(self):
        # reach the bare model inside a width variant
        return f"{self.path}.x0" if self.model != "sky130_fd_pr__res_xhigh_po" else self.path


# Netlist reading


def logical_lines(text):
    """Join continuation lines, drop comments, and blank out quoted and braced expressions."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchError(f"continuation line '{raw.strip()}' has no line to continue")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    cleaned = []
    for line in lines:
        line = re.sub(r"'[^']*'", "0", line)
        line = re.sub(r"\{[^}]*\}", "0", line)
        cleaned.append(re.sub(r"\s*=\s*", "=", line.split(";")[0]).strip())
    return cleaned


def read_cells(text):
    """Return every subcircuit of a netlist as name -> (ports, instances), instances as (name, nodes, model)."""
    cells, current = {}, None
    for line in logical_lines(text):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if len(tokens) < 2:
                raise BenchError(f"garbled line '{line}'")
            ports = [token for token in tokens[2:] if "=" not in token]
            current = (ports, [])
            cells[tokens[1].lower()] = current
        elif keyword == ".ends":
            current = None
        elif keyword.startswith("x") and current is not None:
            words = [token for token in tokens if "=" not in token]
            if len(words) < 3:
                raise BenchError(f"garbled instance '{line}'")
            current[1].append((words[0].lower(), words[1:-1], words[-1].lower()))
    return cells


def find_segments(text, ports, top="xdut"):
    """Every res_xhigh_po segment under the cell, with its instance path and its two nodes as the deck names them.

    Ports map by name to the deck's nets. A segment with both ends on one net (a
    dummy) carries no current and is left out.
    """
    cells = read_cells(text)
    if CELL not in cells:
        raise BenchError(f"the netlist holds no subcircuit {CELL}")
    found = []

    def walk(cell, prefix, nets, depth):
        if depth > 20:
            raise BenchError(f"the hierarchy under {CELL} is deeper than 20 levels")
        instances = cells[cell][1]

        def resolve(net):
            return nets.get(net.upper(), f"{prefix}.{net}".lower())

        for name, nodes, model in instances:
            path = f"{prefix}.{name}"
            if RESISTOR.match(model):
                if len(nodes) != 3:
                    raise BenchError(f"{path}: {model} has {len(nodes)} nodes, three expected")
                first, second = resolve(nodes[0]), resolve(nodes[1])
                if first != second:
                    found.append(Segment(path, model, first, second))
            elif model in cells:
                inner_ports = cells[model][0]
                if len(inner_ports) != len(nodes):
                    raise BenchError(f"{path}: {len(nodes)} nodes for the {len(inner_ports)} ports of {model}")
                walk(model, path, {port.upper(): resolve(node) for port, node in zip(inner_ports, nodes)}, depth + 1)

    cell_ports = cells[CELL][0]
    names = [name.upper() for name in cell_ports]
    missing = [port for port in ports if port not in names]
    if missing:
        raise BenchError(f"{CELL} has no port(s) {', '.join(missing)}")
    unknown = [name for name in names if name not in ports]
    if unknown:
        raise BenchError(f"{CELL} has port(s) {', '.join(unknown)} that the bench does not drive")
    walk(CELL, top, dict(ports), 0)
    if not found:
        raise BenchError(f"no sky130_fd_pr__res_xhigh_po segment with current under {CELL}")
    return cell_ports, found


def inner_nets(text):
    """The nets named in the top cell's own instances."""
    ports, instances = read_cells(text)[CELL]
    return {node.upper() for _, nodes, _ in instances for node in nodes} - {port.upper() for port in ports}


# Deck


def deck_ports():
    """Deck net of every port of the cell."""
    nets = {"VDD": "vdd", "VSS": "0"}
    nets.update({f"TRIM[{bit}]": f"t{bit}" for bit in range(BITS)})
    nets.update({f"OUT{leg}": f"o{leg}" for leg in range(4)})
    return nets


def apply_code(vector, level):
    """Control lines that set the trim sources from the code in a vector."""
    lines = [f"let rest = {vector}"]
    for bit in reversed(range(BITS)):
        lines += [f"if rest >= {1 << bit}", f"alter vt{bit} dc = {level:g}", f"let rest = rest - {1 << bit}", "else",
                  f"alter vt{bit} dc = 0", "end"]
    return lines


def search_lines():
    """Successive approximation from TRIM[5] at 27 C and 1.2 V, then the nearest of the code and its two neighbours."""
    # declare every vector before the first op, because a vector made after it lives in that op's plot alone
    lines = [f"let {name} = 0" for name in ("code", "trial", "rest", "out", "excess", "best", "best_error")]
    lines += [f"option temp={SEARCH_TEMP:g}", f"alter vdd dc = {SEARCH_VDD:g}"]

    # echo prints six digits, so the distance from the target is printed on its own, in pA, for the cross-check
    measure = ["op", "let out = -i(vo0)", f"let excess = (out - {TARGET:g}) * 1e12"]

    # keep a bit while OUT0 stays at or below the target with it set
    for bit in reversed(range(BITS)):
        lines += [f"let trial = code + {1 << bit}"] + apply_code("trial", SEARCH_VDD) + measure
        lines += ["echo FUKREL trial $&trial $&out $&excess", "if excess <= 0", "let code = trial", "end"]

    # run the code itself, then each neighbour that exists
    lines += apply_code("code", SEARCH_VDD) + measure
    lines += ["echo FUKREL trial $&code $&out $&excess", "let best = code", "let best_error = abs(excess)"]
    for step, guard in ((-1, "code > 0"), (1, f"code < {(1 << BITS) - 1}")):
        lines += [f"if {guard}", f"let trial = code + {step}"] + apply_code("trial", SEARCH_VDD) + measure
        lines += ["echo FUKREL trial $&trial $&out $&excess", "if abs(excess) < best_error", "let best = trial",
                  "let best_error = abs(excess)", "end", "end"]
    lines += ["echo FUKREL code $&code $&best"]
    return lines


def body_lines(segments):
    """Netlist and control lines that add back the thermal noise of every res_xhigh_po body, as the block model's
    chain does it (design review table, P8), tagged by the segment's index."""
    return block.body_copy_lines([(index, segment.body, segment.first, segment.second)
                                  for index, segment in enumerate(segments)])


def write_deck(header, netlist, text, temp, vdd):
    """Return the deck and the segments whose body noise it adds."""
    nets = deck_ports()
    cell_ports, segments = find_segments(text, nets)
    present = inner_nets(text)
    order = " ".join(nets[port.upper()] for port in cell_ports)
    lines = [f"* {CELL} OUT0 noise at {temp:g} C, written by benches/noise.py", f".include {header}", f".include {netlist}", "",
             "Vdd vdd 0 dc {vdd} ac 1"]
    lines += [f"Vt{bit} t{bit} 0 0" for bit in range(BITS)]
    lines += [f"Vo{leg} o{leg} 0 {OUT_VOLTAGE:g}" for leg in range(4)]
    lines += ["Hout nout 0 Vo0 1", f"xdut {order} {CELL}", ""]
    netlist_lines, control = body_lines(segments)
    lines += netlist_lines
    starts = [f"v(xdut.{net.lower()})={value:g}" for net, value in NODESET.items() if net in present]
    if starts:
        lines += ["", ".nodeset " + " ".join(starts)]
    # gmin stepping first, as in benches/dc.sp, so that no first Newton step overflows a res_xhigh_po body
    lines += ["", ".control", "set num_threads=1", "option noopiter", f"echo {spice.STEP_MARKER} code search"]
    lines += search_lines()

    # hold the code at the run's temperature and supply
    lines += [f"echo {spice.STEP_MARKER} noise", f"option temp={temp:g}", f"alter vdd dc = {vdd:g}"]
    lines += apply_code("best", vdd)
    lines += ["op", "let out = -i(vo0)", "echo FUKREL out0 $&out"] + control
    lines += ["noise v(nout) vdd lin 2 100 1000 1", "setplot previous", "set filetype=ascii", "write noise.raw",
              f"echo {spice.END_MARKER}", "quit", ".endc", ".end", ""]
    return "\n".join(lines), segments


# Results


def held_code(trials):
    """The code that the search keeps: successive approximation, then the nearest of the code and its neighbours.

    trials maps every code the deck ran to OUT0 less 10 uA, in any unit.
    """
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | 1 << bit
        if trial not in trials:
            raise BenchError(f"the search did not run code {trial}")
        if trials[trial] <= 0:
            code = trial
    candidates = [code] + [near for near in (code - 1, code + 1) if 0 <= near < 1 << BITS]
    missing = [near for near in candidates if near not in trials]
    if missing:
        raise BenchError(f"the search did not run code(s) {', '.join(map(str, missing))}")
    best = code
    for near in candidates[1:]:
        if abs(trials[near]) < abs(trials[best]):
            best = near
    return code, best


def read_results(run, text, segments):
    """Check the log and return (OUT0 of every code tried, code, held code, OUT0, bodies)."""
    spice.check_log(run, text)
    trials, excess, bodies, picks, out = {}, {}, {}, [], []
    for key, fields, line in spice.results(run, text):
        if key == "trial" and len(fields) == 3:
            trial = int(spice.number(run, line, fields[0]))
            trials[trial] = spice.number(run, line, fields[1])
            excess[trial] = spice.number(run, line, fields[2])
        elif key == "code" and len(fields) == 2:
            picks.append(tuple(int(spice.number(run, line, token)) for token in fields))
        elif key == "out0" and len(fields) == 1:
            out.append(spice.number(run, line, fields[0]))
        elif key == "body" and len(fields) == 3:
            bodies[int(spice.number(run, line, fields[0]))] = tuple(spice.number(run, line, token) for token in fields[1:])
        else:
            raise BenchError(f"{run.log}: line {line}: garbled result")
    if len(picks) != 1 or len(out) != 1:
        raise BenchError(f"{run.log}: {len(picks)} code line(s) and {len(out)} OUT0 line(s), one of each expected")
    code, best = held_code(excess)
    if (code, best) != picks[0]:
        raise BenchError(f"{run.log}: ngspice held code {picks[0][1]} after {picks[0][0]}, the trials give {best} "
                         f"after {code}")
    if not out[0] > 0:
        raise BenchError(f"{run.log}: OUT0 sinks {out[0]:g} A")
    missing = [str(index) for index in range(len(segments)) if index not in bodies]
    if missing:
        raise BenchError(f"{run.log}: no body value of segment(s) {', '.join(missing)}")
    for index, (body, whole) in bodies.items():
        if not 0 < body <= whole:
            raise BenchError(f"{run.log}: segment {index} has a body of {body:g} ohm in {whole:g} ohm")
    return trials, code, best, out[0], bodies


def noise_parts(data, segments):
    """Total, resistor and added body noise of OUT0 (A2/Hz) at 100 Hz and 1 kHz."""
    if data.get("frequency") != [100.0, 1000.0] or len(data.get("onoise_spectrum", [])) != 2:
        raise BenchError("the noise output has no spectrum at 100 Hz and 1 kHz")
    total = [value ** 2 for value in data["onoise_spectrum"]]
    resistors, body = [0.0, 0.0], [0.0, 0.0]
    for index, segment in enumerate(segments):
        copy = f"onoise_rnb_{index}"
        if copy not in data:
            raise BenchError(f"the noise output has no body copy of {segment.path}")
        heads = [f"onoise_r.{segment.body}.{part}" for part in ("rend1", "rend2")]
        missing = [key for key in heads if key not in data]
        if missing:
            raise BenchError(f"the noise output has no {', '.join(missing)}")
        for key in heads + [f"onoise_r.{segment.body}.rbody", copy]:
            resistors = [a + b ** 2 for a, b in zip(resistors, data.get(key, [0.0, 0.0]))]
        body = [a + b ** 2 for a, b in zip(body, data[copy])]
    for value in total:
        if not value > 0:
            raise BenchError(f"the noise output holds a total of {value!r} A2/Hz")
    return total, resistors, body


def report(code, best, out, total, resistors, body):
    """The figure lines, relative noise in 1/Hz."""
    return [f"search_code = {code}", f"trim_code = {best}", f"out0_ua = {out * 1e6:.6g}",
            f"rel_noise_100hz = {total[0] / out ** 2:.6g}", f"rel_noise_1khz = {total[1] / out ** 2:.6g}",
            f"rel_noise_resistors_100hz = {resistors[0] / out ** 2:.6g}",
            f"rel_noise_body_100hz = {body[0] / out ** 2:.6g}"]


def main():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        print(f"noise: {', '.join(missing)} not set", file=sys.stderr)
        return 1
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    try:
        temp = float(os.environ["SIGNOFF_TEMP"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        print("noise: SIGNOFF_TEMP or SIGNOFF_VDD is not a number", file=sys.stderr)
        return 1

    try:
        # write the deck from the netlist's own resistor segments
        try:
            text = netlist.read_text()
        except OSError as exc:
            raise BenchError(f"{netlist}: netlist cannot be read ({exc})") from None
        deck, segments = write_deck(header, netlist, text, temp, vdd)
        print(f"noise: {len(segments)} res_xhigh_po segment(s) with current, body noise added to each")

        # search the code, then run .noise at the run's temperature
        run = spice.Run("noise", deck, folder)
        (folder / "noise.raw").unlink(missing_ok=True)
        try:
            log = spice.execute(run)
        except spice.SpiceError:
            if run.log.is_file():
                tail = run.log.read_text(errors="replace").splitlines()[-20:]
                print("\n".join(tail), file=sys.stderr)
            raise
        trials, code, best, out, bodies = read_results(run, log, segments)
        if (temp, vdd) == (SEARCH_TEMP, SEARCH_VDD) and abs(out / trials[best] - 1) > 1e-3:
            raise BenchError(f"{run.log}: OUT0 of the noise run, {out:g} A, is not that of code {best} in the search")
        for trial in sorted(trials):
            print(f"noise: code {trial}: OUT0 {trials[trial] * 1e6:.4f} uA at {SEARCH_TEMP:g} C, {SEARCH_VDD:g} V")
        total, resistors, body = noise_parts(block.read_raw(folder / "noise.raw"), segments)
    except FukrelError as exc:
        print(f"noise: {exc}", file=sys.stderr)
        return 1

    # print the figures
    body_ohm, whole_ohm = bodies[0]
    hand = 4 * BOLTZMANN * (temp + KELVIN) * body_ohm / whole_ohm ** 2
    print(f"noise: {segments[0].path} body {body_ohm:.1f} ohm of {whole_ohm:.1f} ohm, "
          f"4kT R_body / R^2 gives {hand:.4g} A2/Hz at its terminals")
    for line in report(code, best, out, total, resistors, body):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
