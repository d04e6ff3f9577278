# Candidate geometry

import math
import re
from dataclasses import dataclass
from pathlib import Path

from fukrel import kit as kit_module
from fukrel.kit import DRAINS, GeometryError

# The project's layouts contact every gate at its top end only.
GATE_ENDS = 1

# Slack of the generator's own length comparisons
EPSILON = 0.0005


@dataclass(frozen=True)
class Candidate:
    device: str
    l: float
    finger_width: float
    nf: int
    extension: float = 0.0
    drains: str = "shared"

    @property
    def width(self):
        return self.finger_width * self.nf

    @property
    def name(self):
        return (f"{self.device}_l{self.l:g}_w{self.finger_width:g}_nf{self.nf}"
                f"_e{self.extension:g}_{self.drains}")


@dataclass(frozen=True)
class Share:
    """Drain and source diffusion of one finger as Magic extracts it."""
    ad: float
    as_: float
    pd: float
    ps: float


@dataclass(frozen=True)
class Geometry:
    """Parasitics of a whole candidate in um, um2, ohm and F, with AD to PS summed over its fingers."""
    ad: float
    as_: float
    pd: float
    ps: float
    nrd: float
    nrs: float
    sa: float
    sb: float
    sd: float
    gate_resistance: float
    gate_contact_cap: float
    end_length: float
    inner_length: float
    roles: tuple
    fingers: tuple
    gate_cuts: int


def regions(candidate):
    """Return the role ('d' or 's') of every diffusion region from left to right.

    The generator draws the drain of the first finger on its left and mirrors
    every next finger, so with shared drains the even regions are drains and an
    even nf puts the drain at both ends. Inner drains are shared drains wired the
    other way round, with the odd regions as drains. Split fingers keep the
    mirroring of the generator.
    """
    if candidate.drains == "shared":
        return tuple("d" if index % 2 == 0 else "s" for index in range(candidate.nf + 1))
    if candidate.drains == "inner":
        return tuple("s" if index % 2 == 0 else "d" for index in range(candidate.nf + 1))
    return tuple(role for finger in range(candidate.nf) for role in (("d", "s") if finger % 2 == 0 else ("s", "d")))


def _diffusion(candidate, drawing, grid):
    """Return the outer and inner diffusion lengths (um) that the generator draws."""
    rule = {name: fact.value for name, fact in drawing.items()}
    half = candidate.l / 2

    # The generator stretches the finger pitch below min_effl. Magic snaps the
    # stretched half length to the grid, rounding a half step up.
    stretched = max(rule["min_effl"], candidate.l) / 2 if candidate.nf > 1 else half
    stretch = math.floor(stretched / grid + 0.5 + 1e-9) * grid - half
    reach = rule["gate_to_diffcont"] + rule["contact_size"] / 2 + rule["diff_surround"]
    end = max(rule["diff_extension"], rule["gate_to_diffcont"], stretch + reach)
    inner = 2 * (stretch + rule["gate_to_diffcont"])
    if candidate.finger_width + EPSILON < rule["contact_size"] + 2 * rule["diff_surround"]:
        raise GeometryError(f"{candidate.name}: the finger is narrower than a diffusion contact, "
                            f"which the generator draws as a dogbone")
    return end, inner


def _gate(candidate, kit, facts, gate_ends):
    """Return the gate resistance (ohm), gate-contact capacitance (F) and cuts per pad."""
    rule = {name: fact.value for name, fact in facts.drawing.items()}
    l, width = candidate.l, candidate.finger_width

    # count the licon cuts that the kit's squares rule places on one poly pad
    pad_cut = max(l - 2 * rule["poly_surround"], rule["contact_size"])
    border, size, spacing = kit.fact("cut_border"), kit.fact("cut_size"), kit.fact("cut_spacing")
    cuts = max(1, math.floor((pad_cut - 2 * border + spacing) / (size + spacing) + 1e-9))

    # add the distributed poly of each finger to its contacts
    factor = 3 if gate_ends == 1 else 12
    finger = (kit.fact("poly_sheet_resistance") * width / (factor * l)
              + kit.fact("poly_contact_resistance") / (cuts * gate_ends))

    # measure the poly over field from the diffusion edge to the far edge of the pad
    pad = rule["contact_size"] + 2 * rule["poly_surround"]
    centre = rule["gate_to_polycont"]
    if l + EPSILON < pad:
        centre += max(0.0, rule["diff_poly_space"] - (centre - pad / 2))
    neck = max(0.0, centre - pad / 2)
    pad_width = max(l, pad)
    area = l * neck + pad_width * pad
    perimeter = 2 * neck + pad_width + 2 * pad + (pad_width - l)
    if facts.polarity == "p":
        area_cap, perimeter_cap = kit.fact("poly_well_area_cap"), kit.fact("poly_well_perimeter_cap")
    else:
        area_cap, perimeter_cap = kit.fact("poly_area_cap"), kit.fact("poly_perimeter_cap")
    landing = area_cap * area + perimeter_cap * perimeter
    return finger / candidate.nf, landing * gate_ends * candidate.nf, cuts


def compute(candidate, kit, gate_ends=GATE_ENDS):
    """Return the diffusion, stress and gate parasitics of a candidate.

    AD, AS, PD and PS follow Magic's extraction: every region counts its whole
    perimeter, gate edges included, as BSIM4 expects with permod = 1. sa and sb
    run from the outer gate edges to the ends of the diffusion, and sd is the gap
    between neighbouring gates. nrd and nrs keep the kit's default C/w, which the
    extracted netlist also leaves in place.

    Gate resistance: R_g = (R_sh W_f / (k L) + R_cut / (n_cut e)) / nf, with k = 3 for
    one contacted end and 12 for both, e contacted ends and n_cut cuts per pad.
    Gate-contact capacitance: C_gc = nf e (C_a A + C_p P) for the poly over field
    between the diffusion edge and the far edge of each pad, after Section II of
    "RF Noise in 0.18-um and 0.13-um MOSFETs" (finger width trades R_g against C_gb).
    """
    kit.check(candidate)
    if gate_ends not in (1, 2):
        raise GeometryError(f"{candidate.name}: gate ends {gate_ends!r} must be 1 (top) or 2 (top and bottom)")
    facts = kit.device(candidate.device)
    end, inner = _diffusion(candidate, facts.drawing, kit.fact("grid"))
    outer = end + candidate.extension
    width = candidate.finger_width
    roles = regions(candidate)

    # list the length of every region and the fingers that share it
    if candidate.drains in ("shared", "inner"):
        lengths = [outer if index in (0, candidate.nf) else inner for index in range(len(roles))]
        users = [1 if index in (0, candidate.nf) else 2 for index in range(len(roles))]
        pairs = [(finger, finger + 1) for finger in range(candidate.nf)]
    else:
        lengths = [outer] * len(roles)
        users = [1] * len(roles)
        pairs = [(2 * finger, 2 * finger + 1) for finger in range(candidate.nf)]

    # sum the regions by role, giving each finger an equal part of a region it shares
    totals = {"d": [0.0, 0.0], "s": [0.0, 0.0]}
    for role, length in zip(roles, lengths):
        totals[role][0] += width * length
        totals[role][1] += 2 * (width + length)
    fingers = []
    for pair in pairs:
        part = {roles[index]: (width * lengths[index] / users[index], 2 * (width + lengths[index]) / users[index])
                for index in pair}
        fingers.append(Share(ad=part["d"][0], as_=part["s"][0], pd=part["d"][1], ps=part["s"][1]))

    resistance, capacitance, cuts = _gate(candidate, kit, facts, gate_ends)
    squares = facts.nrd_coefficient / candidate.width
    gap = inner if candidate.drains in ("shared", "inner") and candidate.nf > 1 else 0.0
    return Geometry(
        ad=totals["d"][0], as_=totals["s"][0], pd=totals["d"][1], ps=totals["s"][1],
        nrd=squares, nrs=squares, sa=outer, sb=outer, sd=gap,
        gate_resistance=resistance, gate_contact_cap=capacitance,
        end_length=outer, inner_length=gap, roles=roles, fingers=tuple(fingers), gate_cuts=cuts)


def instances(candidate, kit):
    """Return the SPICE instance parameters (um) of a candidate, one instance a finger.

    Magic extracts every finger as an nf = 1 device of the finger width, and the
    kit's threshold expressions depend on the instance width, so the tool
    netlists the same form. A finger of a shared diffusion carries its share of
    AD to PS, and its sa and sb reach the ends of the diffusion across the other
    gates, which gives BSIM4 the same stress as one instance with nf and sd.
    """
    shape = compute(candidate, kit)
    squares = kit.device(candidate.device).nrd_coefficient / candidate.finger_width
    pitch = candidate.l + shape.inner_length if candidate.drains != "split" else 0.0
    found = []
    for index, share in enumerate(shape.fingers):
        before = index if candidate.drains != "split" else 0
        after = candidate.nf - 1 - index if candidate.drains != "split" else 0
        found.append({"l": candidate.l, "w": candidate.finger_width, "nf": 1,
                      "ad": share.ad, "as": share.as_, "pd": share.pd, "ps": share.ps,
                      "nrd": squares, "nrs": squares,
                      "sa": shape.sa + before * pitch, "sb": shape.sb + after * pitch, "sd": 0.0})
    return found


# Extracted fingers


@dataclass(frozen=True)
class Finger:
    """One device line of a netlist that Magic's ext2spice wrote."""
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    w: float
    l: float
    ad: float
    as_: float
    pd: float
    ps: float
    where: str


SPICE_SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A SPICE number with its scale suffix (1.5k, 2meg, 3u), or None where the text is none."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?", text, re.IGNORECASE)
    if match is None:
        return None
    return float(match.group(1)) * SPICE_SCALES[match.group(2).lower()] if match.group(2) else float(match.group(1))


def read_extracted(path):
    """Read every device line of an ext2spice netlist, failing on a line it cannot read."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as exc:
        raise GeometryError(f"{path}: extracted netlist cannot be read ({exc})") from None

    # join continuation lines, keeping the number of the first
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))

    fingers = []
    for number, line in lines:
        words = line.split()
        if not words or words[0][0] not in "Xx":
            continue
        where = f"{path}:{number}"
        positional = [word for word in words if "=" not in word]

        # resistors and capacitors of the kit carry no AD or AS
        if len(positional) in (4, 5) and re.fullmatch(r"sky130_fd_pr__(res|cap)_\w+", positional[-1]):
            continue
        if len(positional) != 6:
            raise GeometryError(f"{where}: expected name, four nodes and a model, found '{line.strip()}'")
        values = {}
        for word in words:
            if "=" not in word:
                continue
            key, _, value = word.partition("=")
            number = spice_number(value)
            if number is None:
                raise GeometryError(f"{where}: {key}='{value}' is not a number")
            values[key.lower()] = number
        missing = [key for key in ("w", "l", "ad", "as", "pd", "ps") if key not in values]
        if missing:
            raise GeometryError(f"{where}: device line lacks {', '.join(key + '=' for key in missing)}")
        fingers.append(Finger(name=positional[0], drain=positional[1], gate=positional[2], source=positional[3],
                              body=positional[4], model=positional[5], w=values["w"], l=values["l"],
                              ad=values["ad"], as_=values["as"], pd=values["pd"], ps=values["ps"], where=where))
    if not fingers:
        raise GeometryError(f"{path}: no device line")
    return fingers


# Command line


MODEL_PREFIX = "sky130_fd_pr__"


def add_arguments(parser):
    parser.add_argument("device", help="the kit's model name, for example sky130_fd_pr__nfet_01v8_lvt")
    parser.add_argument("--l", type=float, required=True, help="gate length (um)")
    parser.add_argument("--finger-width", type=float, required=True, help="width of one finger (um)")
    parser.add_argument("--nf", type=int, default=1, help="fingers")
    parser.add_argument("--extension", type=float, default=0.0, help="diffusion beyond the outer contacts (um)")
    parser.add_argument("--split-drains", action="store_true", help="no two fingers share a diffusion")


def command(args):
    if not args.device.startswith(MODEL_PREFIX):
        raise GeometryError(f"device '{args.device}' is not a model name of the form {MODEL_PREFIX}NAME")
    candidate = Candidate(args.device[len(MODEL_PREFIX):], args.l, args.finger_width, args.nf, args.extension,
                          "split" if args.split_drains else "shared")
    shape = compute(candidate, kit_module.load("sky130A"))
    for name, value in (("ad", shape.ad), ("as", shape.as_), ("pd", shape.pd), ("ps", shape.ps), ("nrd", shape.nrd),
                        ("nrs", shape.nrs), ("sa", shape.sa), ("sb", shape.sb), ("sd", shape.sd)):
        print(f"{name} = {value:.6g}")
    return 0
