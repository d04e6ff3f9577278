# Device tables

import csv
import hashlib
import json
import math
import os
import time
from dataclasses import asdict, dataclass
from pathlib import Path

from fukrel import FukrelError, geometry, grid, provenance, spice

ROOT = Path(__file__).resolve().parent.parent
CACHE = ROOT / "build" / "characterise"
# The noise is taken a decade apart at 100 Hz, 1 kHz and 10 kHz. The kit's
# flicker noise falls as one power of frequency, so the three points give the
# white floor exactly. The floor is not read at a high frequency, because the
# body resistors couple their noise into the drain through the junctions there.
FREQUENCIES = (100.0, 1000.0)
SLOPE_RANGE = (0.5, 2.0)
THRESHOLD_STEP = 1e-3
VGS_MIN = -1.0
VGS_MAX = 1.8
BATCH = 200
COLUMNS = ("corner", "device", "l", "finger_width", "nf", "extension", "drains", "temp", "current",
           "vgs", "id", "gm_id", "id_w", "gm_gds", "gm", "gds", "gmbs", "vth", "vdsat", "cgg", "cgs", "cgd", "cdb",
           "thermal", "flicker_100", "flicker_1k", "sigma_vth", "sigma_id")
OP_FIELDS = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "capbd", "vth", "vdsat")
SUMMED = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "capbd")


class CharacteriseError(FukrelError):
    """A device table that cannot be built."""


@dataclass(frozen=True)
class Row:
    corner: str
    candidate: geometry.Candidate
    temp: float
    current: float
    vgs: float
    id: float
    gm: float
    gds: float
    gmbs: float
    vth: float
    vdsat: float
    cgg: float
    cgs: float
    cgd: float
    cdb: float
    thermal: float
    flicker_100: float
    flicker_1k: float
    sigma_vth: float
    sigma_id: float

    @property
    def gm_id(self):
        return self.gm / self.id

    @property
    def id_w(self):
        return self.id / self.candidate.width

    @property
    def gm_gds(self):
        return self.gm / self.gds

    def record(self):
        values = {"corner": self.corner, **asdict(self.candidate), "temp": self.temp, "current": self.current,
                  "vgs": self.vgs, "id": self.id, "gm_id": self.gm_id, "id_w": self.id_w, "gm_gds": self.gm_gds,
                  "gm": self.gm, "gds": self.gds, "gmbs": self.gmbs, "vth": self.vth, "vdsat": self.vdsat,
                  "cgg": self.cgg, "cgs": self.cgs, "cgd": self.cgd,
                  "cdb": self.cdb, "thermal": self.thermal, "flicker_100": self.flicker_100,
                  "flicker_1k": self.flicker_1k, "sigma_vth": self.sigma_vth, "sigma_id": self.sigma_id}
        return [values[column] for column in COLUMNS]


@dataclass
class Placed:
    """A candidate as it sits in a batch deck."""
    index: int
    candidate: geometry.Candidate
    facts: object
    instances: list

    @property
    def sign(self):
        return 1.0 if self.facts.polarity == "n" else -1.0

    def device_path(self, number):
        return f"m.xc{self.index}_{number}.m{self.facts.model}"


def place(candidates, kit):
    """Check every candidate against the kit and give it its instances."""
    placed = []
    for index, candidate in enumerate(candidates, 1):
        kit.check(candidate)
        placed.append(Placed(index, candidate, kit.device(candidate.device), geometry.instances(candidate, kit)))
    return placed


# Deck


def deck(placed, bias, kit, corner, title):
    lines = [f"* {title}", spice.lib_line(kit, corner), "",
             "Vgn gn 0 0", "Egp gp 0 gn 0 -1",
             f"Vdn vdn 0 {bias.vds:.6g}", f"Vdp vdp 0 {-bias.vds:.6g}", ""]
    for item in placed:
        k = item.index
        gate, supply = ("gn", "vdn") if item.facts.polarity == "n" else ("gp", "vdp")
        lines.append(f"* {item.candidate.name}")
        lines.append(f"Vg{k} g{k} {gate} dc 0 ac 1")
        lines.append(f"Vs{k} {supply} d{k} 0")
        lines.append(f"H{k} o{k} 0 Vs{k} 1")
        for number, params in enumerate(item.instances, 1):
            lines.append(spice.instance(f"c{k}_{number}", (f"d{k}", f"g{k}", "0", "0"), item.facts.model, params))
    lines.append("")

    control = [".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames"]
    sensed = " ".join(f"i(vs{item.index})" for item in placed)
    for t, temp in enumerate(bias.temperatures):
        control += [f"echo {spice.STEP_MARKER} dc sweep at {corner}, temp {temp:g}",
                    f"option temp={temp:g}",
                    *[f"alter vg{item.index} dc = 0" for item in placed],
                    f"dc vgn {VGS_MIN:g} {VGS_MAX:g} {bias.vgs_step:g}",
                    f"wrdata dc_t{t}.txt {sensed}"]

        # interpolate the log of the current, which is close to linear in weak inversion
        control += [f"let current{item.index} = ln(abs(i(vs{item.index})) + 1e-18)" for item in placed]

        # find the gate voltage of every candidate at every current
        for c, current in enumerate(bias.currents):
            for item in placed:
                control += [f"echo {spice.STEP_MARKER} bias of {item.candidate.name} at {corner}, temp {temp:g}, current {current:g}",
                            f"meas dc vgs{item.index}_{c} find v(gn) when current{item.index}={math.log(current):.8g}",
                            f"set vgs{item.index}_{c} = $&vgs{item.index}_{c}"]
        control.append("destroy all")

        # operating point and noise at every current
        for c, current in enumerate(bias.currents):
            control += [f"echo {spice.STEP_MARKER} operating point at {corner}, temp {temp:g}, current {current:g}",
                        "alter vgn dc = 0"]
            for item in placed:
                sign = "" if item.sign > 0 else "-"
                control.append(f"alter vg{item.index} dc = {sign}$vgs{item.index}_{c}")
            control.append("op")
            for item in placed:
                values = " ".join(f"$&@{item.device_path(number)}[{field}]"
                                  for number in range(1, len(item.instances) + 1) for field in OP_FIELDS)
                control.append(f"echo FUKREL op {item.index} {t} {c} $vgs{item.index}_{c} $&i(vs{item.index}) {values}")
            control += threshold_steps(placed, t, c, corner, temp, current)
            control.append("destroy all")
            for item in placed:
                k = item.index
                control += [f"echo {spice.STEP_MARKER} noise of {item.candidate.name} at {corner}, temp {temp:g}, current {current:g}",
                            f"noise v(o{k}) vg{k} dec 1 {FREQUENCIES[0]:g} {FREQUENCIES[0] * 100:g}",
                            "setplot previous",
                            "let total = onoise_spectrum^2",
                            "let white = (total[0] * total[2] - total[1]^2) / (total[0] + total[2] - 2 * total[1])",
                            "let flicker = total - white",
                            f"echo FUKREL noise {k} {t} {c} $&total $&white $&flicker",
                            "destroy all"]
    control += [f"echo {spice.END_MARKER}", "quit", ".endc", ".end", ""]
    return "\n".join(lines + control)


def threshold_steps(placed, t, c, corner, temp, current):
    """Move the kit's delvto of every instance up and down, as its mismatch term does."""
    paths = [item.device_path(number) for item in placed for number in range(1, len(item.instances) + 1)]
    steps = [f"echo {spice.STEP_MARKER} threshold steps at {corner}, temp {temp:g}, current {current:g}"]
    steps += [f"set delvto{index} = $&@{path}[delvto]" for index, path in enumerate(paths)]
    for direction in (1, -1):
        for index, path in enumerate(paths):
            steps += [f"let shifted = $delvto{index} + {direction * THRESHOLD_STEP:g}", f"alter @{path}[delvto] = $&shifted"]
        steps.append("op")
        steps += [f"echo FUKREL shift {item.index} {t} {c} {direction} $&i(vs{item.index})" for item in placed]
    steps += [f"alter @{path}[delvto] = $delvto{index}" for index, path in enumerate(paths)]
    return steps


# Reading


def parse(run, text, placed, bias, corner, kit):
    """Turn the FUKREL lines of one batch log into table rows."""
    by_index = {item.index: item for item in placed}
    op = {}
    noise = {}
    shift = {}
    for key, fields, line in spice.results(run, text):
        fields = [token.strip('"') for token in fields]
        fields = [token for token in fields if token]
        if key not in ("op", "noise", "shift"):
            raise spice.SpiceError(f"{run.log}: line {line}: unknown result '{key}'")
        try:
            k, t, c = (int(token) for token in fields[:3])
        except ValueError:
            raise spice.SpiceError(f"{run.log}: line {line}: garbled result indices") from None
        item = by_index.get(k)
        if item is None or not 0 <= t < len(bias.temperatures) or not 0 <= c < len(bias.currents):
            raise spice.SpiceError(f"{run.log}: line {line}: result for an unknown candidate or step")
        values = [spice.number(run, line, token) for token in fields[3:]]
        expected = {"op": 2 + len(item.instances) * len(OP_FIELDS), "noise": 7, "shift": 2}[key]
        if len(values) != expected:
            raise spice.SpiceError(f"{run.log}: line {line}: {key} of {item.candidate.name} has "
                                   f"{len(values)} values, {expected} expected")
        if key == "shift":
            if values[0] not in (1, -1):
                raise spice.SpiceError(f"{run.log}: line {line}: garbled threshold step direction")
            shift.setdefault((k, t, c), {})[values[0]] = values[1]
        else:
            (op if key == "op" else noise)[(k, t, c)] = values

    rows = []
    for item in placed:
        for t, temp in enumerate(bias.temperatures):
            for c, current in enumerate(bias.currents):
                where = f"{item.candidate.name} at {corner}, {temp:g} C, {current:g} A"
                key = (item.index, t, c)
                if key not in op or key not in noise or len(shift.get(key, {})) != 2:
                    raise CharacteriseError(f"{run.log}: no operating point, threshold steps or noise for {where}")
                rows.append(row(item, corner, temp, current, op[key], noise[key], shift[key], kit, where))
    return rows


def row(item, corner, temp, current, op_values, noise_values, steps, kit, where):
    """Sum the instances of one candidate into one table row."""
    vgs, terminal = op_values[0], abs(op_values[1])
    sums = dict.fromkeys(SUMMED, 0.0)
    firsts = {}
    for number in range(len(item.instances)):
        chunk = op_values[2 + number * len(OP_FIELDS):2 + (number + 1) * len(OP_FIELDS)]
        for field, value in zip(OP_FIELDS, chunk):
            if field in SUMMED:
                sums[field] += value
            else:
                firsts.setdefault(field, value)
    # the sweep found the gate voltage of the drain terminal current
    drain_current = abs(sums["id"])
    if not math.isclose(terminal, current, rel_tol=0.02):
        raise CharacteriseError(f"{where}: the operating point carries {terminal:.4g} A at the drain")
    if sums["gm"] <= 0 or sums["gds"] <= 0:
        raise CharacteriseError(f"{where}: gm {sums['gm']:.3g} S and gds {sums['gds']:.3g} S must be positive")

    # check the white floor and the slope of the flicker part
    total, white, flicker = noise_values[:3], noise_values[3], noise_values[4:]
    if white <= 0 or min(flicker) <= 0 or white >= total[-1]:
        raise CharacteriseError(f"{where}: the noise {', '.join(f'{value:.4g}' for value in total)} A2/Hz "
                                f"at 100 Hz, 1 kHz and 10 kHz has no white floor below it")
    slope = math.log10(flicker[0] / flicker[1])
    if not SLOPE_RANGE[0] <= slope <= SLOPE_RANGE[1]:
        raise CharacteriseError(f"{where}: the flicker noise falls as f^-{slope:.2f}, outside "
                                f"f^-{SLOPE_RANGE[0]:g} to f^-{SLOPE_RANGE[1]:g}")

    # drain current against the kit's threshold term, which moves more than the gate voltage
    sensitivity = abs(steps[1] - steps[-1]) / (2 * THRESHOLD_STEP)
    if sensitivity <= 0:
        raise CharacteriseError(f"{where}: the drain current does not move with the threshold")
    sigma_threshold = sigma_vth(item, kit)

    return Row(corner=corner, candidate=item.candidate, temp=temp, current=current, vgs=vgs, id=drain_current,
               gm=sums["gm"], gds=sums["gds"], gmbs=sums["gmbs"], vth=abs(firsts["vth"]),
               vdsat=abs(firsts["vdsat"]), cgg=sums["cgg"], cgs=-sums["cgs"], cgd=-sums["cgd"],
               cdb=sums["capbd"], thermal=white, flicker_100=flicker[0], flicker_1k=flicker[1],
               sigma_vth=sigma_threshold, sigma_id=sensitivity / terminal * sigma_threshold)


def sigma_vth(item, kit):
    """Threshold sigma of the whole candidate, from the sigma of each instance."""
    sigmas = [kit.sigma_vth(item.candidate.device, params["w"], params["l"]) for params in item.instances]
    return math.sqrt(sum(sigma ** 2 for sigma in sigmas)) / len(sigmas)


# Cache


def file_digest(paths):
    digest = hashlib.sha256()
    for path in sorted(Path(path) for path in paths):
        if not path.is_file():
            raise CharacteriseError(f"{path}: model file missing")
        digest.update(str(path).encode())
        digest.update(hashlib.sha256(path.read_bytes()).digest())
    return digest.hexdigest()


def cache_key(placed, bias, corner, models):
    code = file_digest([Path(__file__), Path(spice.__file__), Path(geometry.__file__)])
    payload = json.dumps({
        "candidates": [[asdict(item.candidate), item.instances] for item in placed],
        "bias": asdict(bias), "corner": corner, "models": models, "code": code,
    }, sort_keys=True)
    return hashlib.sha256(payload.encode()).hexdigest()[:20]


def load_cached(path):
    try:
        data = json.loads(path.read_text())
        return [tuple(record) for record in data["rows"]]
    except (OSError, ValueError, KeyError, TypeError):
        return None


# Runs


@dataclass
class Batch:
    corner: str
    placed: list
    key: str
    run: spice.Run


def batches(candidates, bias, kit, corners, cache, batch_size, models):
    placed = place(candidates, kit)
    found = []
    for corner in corners:
        for start in range(0, len(placed), batch_size):
            part = placed[start:start + batch_size]
            key = cache_key(part, bias, corner, models)
            name = f"{corner}_{key}"
            text = deck(part, bias, kit, corner, f"fukrel characterise {corner}, candidates {start + 1} to {start + len(part)}")
            found.append(Batch(corner, part, key, spice.Run(name, text, cache / name / f"run{os.getpid()}")))
    return found


def characterise(candidates, bias, kit, corners=None, jobs=None, cache=CACHE, batch_size=BATCH, say=print):
    """Return the table rows of every candidate at every corner, reading the cache where it holds them."""
    corners = tuple(corners or bias.corners)
    jobs = jobs or os.cpu_count() or 1
    models = file_digest(kit.model_files())
    work = batches(candidates, bias, kit, corners, Path(cache), batch_size, models)

    records = {}
    to_run = []
    for batch in work:
        stored = load_cached(batch.run.folder.parent / "table.json")
        if stored is None:
            to_run.append(batch)
        else:
            records[batch.run.name] = stored
    say(f"characterise: {len(candidates)} candidates at {len(corners)} corner(s), "
        f"{len(work) - len(to_run)} batch(es) from the cache, {len(to_run)} to run on {min(jobs, max(1, len(to_run)))} core(s)")

    start = time.monotonic()
    logs = spice.execute_all([batch.run for batch in to_run], jobs, say=say)
    for batch in to_run:
        rows = parse(batch.run, logs[batch.run.name], batch.placed, bias, batch.corner, kit)
        stored = [row.record() for row in rows]
        # write the table beside the run folder in one step, so a reader never sees half of it
        partial = batch.run.folder.parent / f"table.{os.getpid()}"
        partial.write_text(json.dumps({"columns": COLUMNS, "rows": stored}))
        os.replace(partial, batch.run.folder.parent / "table.json")
        records[batch.run.name] = [tuple(record) for record in stored]
    if to_run:
        say(f"characterise: ran {len(to_run)} batch(es) in {time.monotonic() - start:.1f} s")
    return [record for batch in work for record in records[batch.run.name]]


# Outputs


def format_value(value):
    return f"{value:.5g}" if isinstance(value, float) else str(value)


def write_csv(path, records):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for record in records:
            writer.writerow([format_value(value) for value in record])


def write_summary(path, records, grid_file, corners, command):
    """Write the short table of the committed device tables."""
    at = {column: index for index, column in enumerate(COLUMNS)}
    temps = sorted({record[at["temp"]] for record in records})
    currents = sorted({record[at["current"]] for record in records})
    reference_temp = 27.0 if 27.0 in temps else temps[0]
    reference_current = 5e-6 if 5e-6 in currents else currents[len(currents) // 2]
    corner = "tt" if "tt" in corners else corners[0]
    lines = [
        "# Device tables", "",
        provenance.stamp(command), "",
        f"The tables hold every candidate of `{grid_file}` at the corners {', '.join(corners)}, "
        f"at {', '.join(f'{temp:g}' for temp in temps)} C and drain currents of "
        f"{', '.join(f'{current * 1e6:g}' for current in currents)} uA. "
        "Each corner was one ngspice process that loaded the models once. "
        "Noise is the drain current noise of the device (A2/Hz), split into the flicker part at 100 Hz and 1 kHz and "
        "the white part, which is fitted to the noise at 100 Hz, 1 kHz and 10 kHz because the kit's flicker noise "
        "falls as one power of frequency. The mismatch sigma is that of the drain current at the row's current. It is the kit's "
        "threshold mismatch (Pelgrom's law with the coefficient of the model files) times the simulated response "
        "of the current to the model's threshold term delvto, which moves the mobility as well, so it is not "
        "gm/ID times the threshold sigma.", "",
        f"The rows below are single-finger candidates at {corner}, {reference_temp:g} C and "
        f"{reference_current * 1e6:g} uA. `doc/device_tables.csv` holds every row at {corner}, and "
        "`fukrel characterise` writes the other corners under `build/characterise/`.", "",
        "| Device | L (um) | W (um) | VGS (V) | gm/ID (1/V) | gm/gds | cgg (fF) | white (A2/Hz) | 1/f at 100 Hz (A2/Hz) | sigma ID (%) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for record in records:
        if (record[at["corner"]] == corner and record[at["temp"]] == reference_temp
                and record[at["current"]] == reference_current and record[at["nf"]] == 1
                and record[at["extension"]] == 0 and record[at["drains"]] == "shared"):
            lines.append(
                f"| {record[at['device']]} | {record[at['l']]:g} | {record[at['finger_width']]:g} "
                f"| {record[at['vgs']]:.3f} | {record[at['gm_id']]:.1f} | {record[at['gm_gds']]:.0f} "
                f"| {record[at['cgg']] * 1e15:.2f} | {record[at['thermal']]:.3g} | {record[at['flicker_100']]:.3g} "
                f"| {record[at['sigma_id']] * 100:.2f} |")

    # spread over corners and temperatures of the longest 5-um single finger of each device
    lines += ["", "## Corners and temperatures", "",
              f"The rows below follow the longest single-finger candidate of each device with 5-um fingers (or the "
              f"widest, where none is 5 um) at {reference_current * 1e6:g} uA, over every corner at "
              f"{reference_temp:g} C and every temperature at {corner}.", "",
              "| Device | L (um) | Corner | Temp (C) | VGS (V) | gm/ID (1/V) | white (A2/Hz) | 1/f at 100 Hz (A2/Hz) | sigma ID (%) |",
              "|---|---|---|---|---|---|---|---|---|"]
    singles = [record for record in records if record[at["nf"]] == 1 and record[at["extension"]] == 0
               and record[at["drains"]] == "shared" and record[at["current"]] == reference_current]
    for device in dict.fromkeys(record[at["device"]] for record in singles):
        own = [record for record in singles if record[at["device"]] == device]
        widths = {record[at["finger_width"]] for record in own}
        width = 5.0 if 5.0 in widths else max(widths)
        length = max(record[at["l"]] for record in own if record[at["finger_width"]] == width)
        for record in own:
            if record[at["finger_width"]] != width or record[at["l"]] != length:
                continue
            if (record[at["temp"]] == reference_temp) or (record[at["corner"]] == corner):
                lines.append(
                    f"| {device} | {length:g} | {record[at['corner']]} | {record[at['temp']]:g} "
                    f"| {record[at['vgs']]:.3f} | {record[at['gm_id']]:.1f} | {record[at['thermal']]:.3g} "
                    f"| {record[at['flicker_100']]:.3g} | {record[at['sigma_id']] * 100:.2f} |")
    Path(path).write_text("\n".join(lines) + "\n")


def add_arguments(parser):
    parser.add_argument("--grid", default="sizing/candidates.toml", help="candidate grid (TOML)")
    parser.add_argument("--corners", help="comma-separated corners, default the grid's own")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="ngspice processes at once")
    parser.add_argument("--batch", type=int, default=BATCH, help="most candidates in one process")
    parser.add_argument("--cache", default=str(CACHE), help="folder of the cached tables")
    parser.add_argument("--out", default="doc/device_tables.md", help="summary table")
    parser.add_argument("--csv", default="doc/device_tables.csv", help="table of every row at the first corner")


def command(args):
    from fukrel import kit as kit_module

    loaded = grid.load(args.grid)
    kit = kit_module.load("sky130A")
    corners = tuple(args.corners.split(",")) if args.corners else loaded.bias.corners
    if args.batch < 1 or args.jobs < 1:
        raise CharacteriseError("--batch and --jobs must be at least 1")
    records = characterise(loaded.candidates, loaded.bias, kit, corners, args.jobs, Path(args.cache), args.batch)
    first = "tt" if "tt" in corners else corners[0]
    write_csv(args.csv, [record for record in records if record[0] == first])
    arguments = f"fukrel characterise --grid {args.grid}" + (f" --corners {args.corners}" if args.corners else "")
    write_summary(args.out, records, args.grid, corners, arguments)
    print(f"characterise: wrote {args.out} and {args.csv}")
    return 0
