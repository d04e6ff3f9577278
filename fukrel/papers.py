# Paper checks

import csv
import io
import math
from dataclasses import dataclass
from pathlib import Path

from fukrel import FukrelError, geometry, grid, kit, provenance

EDGE_PAPER = "Edge-extended layout for improved flicker and generation-recombination noise in 0.13-um RF NMOS"
TRADE_PAPER = "RF Noise in 0.18-um and 0.13-um MOSFETs"

# A ratio agrees with a claim in the text when it lies within SLACK plus half
# a unit of the claim's last digit. SLACK covers the rounding of the printed
# table values, whose last digit moves a ratio near 1 by up to about 0.002.
SLACK = 0.01

AGREES = "agrees"
INCONSISTENT = "inconsistent, compared only"
NO_CLAIM = "no figure in the text, compared only"
UNREADABLE = "unreadable"

# Table I devices, W/L (um) and finger count
DEVICES = {"narrow": ("1/0.13", 40), "wide": ("5/0.13", 8)}
LAYOUTS = ("conventional", "edge-extended")


class PapersError(FukrelError):
    """Inputs that the paper checks cannot use."""


@dataclass(frozen=True)
class Reading:
    item: str
    printed: str
    read: str
    reason: str


@dataclass(frozen=True)
class Value:
    quantity: str
    layout: str
    device: str
    printed: str
    value: float
    reason: str


@dataclass(frozen=True)
class Claim:
    printed: str
    ratio: float
    unit: float
    place: str


@dataclass(frozen=True)
class Unreadable:
    place: str
    quantity: str
    printed: str
    reason: str


@dataclass(frozen=True)
class Ratio:
    quantity: str
    device: str
    conventional: float
    extended: float
    ratio: float
    claim: Claim | None
    difference: float | None
    status: str


# Table I labels as printed in the text copy
LABELS = (
    Reading("Bias line", "VDg: 1V/ VGS: 08V", "VDS = 1 V, VGS = 0.8 V",
            "Section III.A sweeps the gate bias from 0.5 to 0.8 V at a drain bias of 1 V, so 08 is the top "
            "step, 0.8 V."),
    Reading("W/L of the narrow devices", "1/013", "1/0.13",
            "The devices come from a 0.13-um process, and the wide columns print 5/0.13."),
    Reading("Finger row label", "Miinger", "N_finger",
            "The row holds 40 and 8, the finger counts of the 1-um and 5-um devices in Section II."),
    Reading("Capacitance row label", "Chotal (fF)", "C_total (fF)",
            "Section III.B names the total capacitance C_total."),
    Reading("Current row label", "Ine (MA)", "I_D (mA)",
            "Section III.B discusses the drain current, and the unit is read as mA (see the unit check)."),
    Reading("Cut-off frequency row label", "fr (GHz)", "f_T (GHz)",
            "Section III.B compares the cut-off frequency f_T."),
    Reading("Device of the ~ 5% sentence", "W= 15 pm (Npee™ 8)", "W = 5 um, N_finger = 8",
            "Only the 5-um devices have 8 fingers (Section II), and Section III.B ends by giving the "
            "W = 5 um devices a similar f_T."),
)

# Table I values, by row and then by column
PRINTED_AS_IS = "Printed with its decimal point."
VALUES = (
    Value("C_total", "conventional", "narrow", "69.5", 69.5, PRINTED_AS_IS),
    Value("C_total", "conventional", "wide", "521", 52.1,
          "Of 5.21, 52.1 and 521, only 52.1 fits the ~ 8% increase to 56.5 fF, and the same row holds "
          "56.5 to 93.3 fF."),
    Value("C_total", "edge-extended", "narrow", "933", 93.3,
          "Of 9.33, 93.3 and 933, only 93.3 fits the ~ 34% increase from 69.5 fF, and the same row holds "
          "52.1 to 69.5 fF."),
    Value("C_total", "edge-extended", "wide", "56.5", 56.5, PRINTED_AS_IS),
    Value("I_D", "conventional", "narrow", "95", 9.5,
          "Of 0.95, 9.5 and 95, only 9.5 sits near the 10.2 to 15.1 mA of the other three devices of the same "
          "total width, and it gives the same g_m/I_D as they do (see the unit check). The ~ 39% increase in "
          "the text does not support it."),
    Value("I_D", "conventional", "wide", "10.2", 10.2, PRINTED_AS_IS),
    Value("I_D", "edge-extended", "narrow", "15.1", 15.1, PRINTED_AS_IS),
    Value("I_D", "edge-extended", "wide", "10.7", 10.7, PRINTED_AS_IS),
    Value("f_T", "conventional", "narrow", "67.5", 67.5, PRINTED_AS_IS),
    Value("f_T", "conventional", "wide", "90.0", 90.0, PRINTED_AS_IS),
    Value("f_T", "edge-extended", "narrow", "83.0", 83.0, PRINTED_AS_IS),
    Value("f_T", "edge-extended", "wide", "855", 85.5,
          "Of 8.55, 85.5 and 855, only 85.5 fits the ~ 5% degradation from 90.0 GHz, and the same row holds "
          "67.5 to 90.0 GHz."),
)

UNITS = {"C_total": "fF", "I_D": "mA", "f_T": "GHz"}

# Finger width (um) that Section II of the second paper settles on
PAPER_FINGER_WIDTH = 5.0

# Section III.B claims, edge-extended over conventional
CLAIMS = {
    ("C_total", "narrow"): Claim("and by ~ 34% for W= 1 pm (Niing= 40)", 1.34, 0.01, "Section III.B"),
    ("C_total", "wide"): Claim("increased by ~ 8% for W= 5 um (Neinge= 8)", 1.08, 0.01, "Section III.B"),
    ("I_D", "narrow"): Claim("increases substantially (~ 39%) for W= 1 pm (Njne= 40)", 1.39, 0.01, "Section III.B"),
    ("f_T", "narrow"): Claim("to have an improved f; of ~ 23%", 1.23, 0.01, "Section III.B"),
    ("f_T", "wide"): Claim("showed a slight degradation of only ~ 5%", 0.95, 0.01, "Section III.B"),
}

# Figures of the first paper that the text copy does not carry
LOST_EXPONENT = "The mantissa survives but the power of ten is lost, so neither the value nor the ~ one third spread can be checked."
UNREADABLES = (
    Unreadable("Abstract", "S_ID/I_D^2 at 100 Hz and VGS = 0.5 V, edge-extended 1/0.13, lowest and highest",
               '4.5x10" to 9.4x10"2 Hz!', LOST_EXPONENT),
    Unreadable("Abstract", "S_ID/I_D^2 at 100 Hz and VGS = 0.5 V, conventional 1/0.13, lowest and highest",
               "2.33x10™° to 1.69x10™! Hz'", LOST_EXPONENT),
    Unreadable("Section III.A", "S_ID/I_D^2 at 100 Hz and VGS = 0.5 V, edge-extended 1/0.13, lowest and highest",
               '4.5x10"% to 9.4x10 Hz!', LOST_EXPONENT),
    Unreadable("Section III.A", "S_ID/I_D^2 at 100 Hz and VGS = 0.5 V, conventional 1/0.13, lowest and highest",
               '2.33x10% to 1.69x10"! Hz!', LOST_EXPONENT),
    Unreadable("Section III.A", "Equation (1), the carrier number fluctuation model", "",
               "The equation is missing from the copy, which keeps only the symbol list that follows it."),
    Unreadable("Section III.B", "Equation (2), f_T against C_total", 'fr=—"T"— (2)',
               "Only the equation number survives."),
    Unreadable("Section II", "Noise floor of the preamplifier", '6.4x10%" V¥/Hz',
               "The power of ten is lost."),
    Unreadable("Fig. 3 to Fig. 6", "Measured noise spectra", "",
               "The copy holds none of the curves, only some axis labels of Fig. 4 whose exponents are lost."),
)


# Table I check

def value(quantity, layout, device):
    for entry in VALUES:
        if (entry.quantity, entry.layout, entry.device) == (quantity, layout, device):
            return entry.value
    raise PapersError(f"Table I has no {quantity} for the {layout} {device} device")


def status(ratio, claim):
    """Return the status of a recomputed ratio against a claim of the text."""
    if claim is None:
        return NO_CLAIM
    tolerance = SLACK + claim.unit / 2
    # Guard the float compare so that a difference printed as the tolerance agrees.
    return AGREES if abs(ratio - claim.ratio) <= tolerance + 1e-9 else INCONSISTENT


def ratios():
    """Recompute every edge-extended over conventional ratio of Table I."""
    rows = []
    for quantity in UNITS:
        for device in DEVICES:
            conventional = value(quantity, "conventional", device)
            extended = value(quantity, "edge-extended", device)
            ratio = extended / conventional
            claim = CLAIMS.get((quantity, device))
            difference = None if claim is None else ratio - claim.ratio
            rows.append(Ratio(quantity, device, conventional, extended, ratio, claim, difference,
                              status(ratio, claim)))
    return rows


def transconductance_per_current(device, layout):
    """Return g_m/I_D (1/V) from f_T = g_m/(2 pi C_total), with I_D in mA."""
    gm = 2 * math.pi * value("f_T", layout, device) * 1e9 * value("C_total", layout, device) * 1e-15
    return gm / (value("I_D", layout, device) * 1e-3)


# Finger-width trade

@dataclass(frozen=True)
class Trade:
    candidate: geometry.Candidate
    gate_resistance: float
    gate_contact_cap: float

    @property
    def time_constant(self):
        return self.gate_resistance * self.gate_contact_cap


def trades(candidates, pdk):
    rows = []
    for candidate in candidates:
        shape = geometry.compute(candidate, pdk)
        resistance = shape.gate_resistance
        capacitance = shape.gate_contact_cap
        if not (math.isfinite(resistance) and math.isfinite(capacitance)) or resistance < 0 or capacitance < 0:
            raise PapersError(f"{candidate.name}: geometry gives gate resistance {resistance} ohm and "
                              f"gate-contact capacitance {capacitance} F")
        rows.append(Trade(candidate, resistance, capacitance))
    return rows


def spans(rows):
    """Group trades by device and finger width, with the least and greatest of each column."""
    groups = {}
    for row in rows:
        groups.setdefault((row.candidate.device, row.candidate.finger_width), []).append(row)
    summary = []
    for (device, width), members in sorted(groups.items()):
        columns = {}
        for name in ("gate_resistance", "gate_contact_cap", "time_constant"):
            numbers = [getattr(member, name) for member in members]
            columns[name] = (min(numbers), max(numbers))
        summary.append((device, width, len(members), columns))
    return summary


# Output

def _figure(number):
    return f"{number:.3g}"


def _printed(number):
    return f"{number:.1f}"


def _signed(number):
    # Add zero so that a rounded -0.000 prints as +0.000.
    return f"{round(number, 3) + 0.0:+.3f}"


def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def _device(device):
    ratio, fingers = DEVICES[device]
    return f"{ratio}, {fingers}"


def _code(text):
    return f"`{text}`" if text else "(missing)"


def render(rows, trade_rows, csv_name):
    tolerance = SLACK + min(claim.unit for claim in CLAIMS.values()) / 2
    parts = ["# Paper checks", "", provenance.stamp("fukrel papers"), ""]

    # Table I ratios
    parts += [
        f"This page recomputes the ratios of Table I of *{EDGE_PAPER}* from the values printed in its "
        "text copy and sets them against the percentages of Section III.B. Every ratio is the "
        "edge-extended device over the conventional one, at VDS = 1 V and VGS = 0.8 V. The devices are "
        "given as W/L (um) and finger count. Nothing on this page gates a candidate.",
        "",
        f"A ratio agrees with the text when it differs from the claim by no more than {SLACK:g} plus half a "
        f"unit of the claim's last digit, which is {tolerance:g} for a claim in whole percent. Any other "
        "ratio is marked inconsistent and is only compared.",
        "",
    ]
    table = []
    for row in rows:
        unit = UNITS[row.quantity]
        claim = "none in the text" if row.claim is None else f"{row.claim.ratio:.2f} ({row.claim.place})"
        difference = "" if row.difference is None else _signed(row.difference)
        table.append((f"{row.quantity} ({unit})", _device(row.device), _printed(row.conventional),
                      _printed(row.extended), f"{row.ratio:.3f}", claim, difference, row.status))
    parts += [_table(("Quantity", "Device (W/L, N_finger)", "Conventional", "Edge-extended", "Ratio", "Text",
                      "Difference", "Status"), table), ""]
    parts += ["The claims are read from these phrases of Section III.B:", ""]
    parts += [_table(("Quantity", "Device", "Printed", "Read as"),
                     [(quantity, _device(device), _code(claim.printed), f"{claim.ratio:.2f}")
                      for (quantity, device), claim in CLAIMS.items()]), ""]

    # Table I as read
    parts += [
        "## Table I as read from the text copy",
        "",
        "The text copy lost some decimal points and garbled the row labels. You can see every value below as "
        "it is printed, as it is read, and why.",
        "",
    ]
    readings = [(reading.item, _code(reading.printed), reading.read, reading.reason) for reading in LABELS]
    for entry in VALUES:
        item = f"{entry.quantity}, {entry.layout} {DEVICES[entry.device][0]}"
        readings.append((item, _code(entry.printed), f"{_printed(entry.value)} {UNITS[entry.quantity]}", entry.reason))
    parts += [_table(("Item", "Printed", "Read as", "Reason"), readings), ""]

    # Current unit
    checks = [(layout, DEVICES[device][0], f"{transconductance_per_current(device, layout):.2f}")
              for layout in LAYOUTS for device in DEVICES]
    parts += [
        "### Unit of the drain current",
        "",
        "The current row is labelled `Ine (MA)` and is read as mA. With the usual f_T = g_m/(2 pi C_total) "
        "(equation (2) cannot be read), the table gives the g_m/I_D below. In uA the same values would be a "
        "thousand times higher, far beyond the weak-inversion limit, and mA fits 40 um of width at "
        "VGS = 0.8 V.",
        "",
        _table(("Layout", "W/L", "g_m/I_D (1/V)"), checks),
        "",
    ]

    # Unreadable figures
    parts += [
        "## Unreadable figures",
        "",
        "These figures of the same paper cannot be read in the text copy. They are reported as unreadable "
        "and no value is used.",
        "",
        _table(("Place", "Quantity", "Printed", "Value", "Reason"),
               [(item.place, item.quantity, _code(item.printed), UNREADABLE, item.reason)
                for item in UNREADABLES]),
        "",
    ]

    # Finger-width trade
    parts += [
        "## Gate resistance against gate-contact capacitance",
        "",
        f"Section II of *{TRADE_PAPER}* chose 5-um fingers as the trade between a falling gate resistance and "
        "a rising gate-contact capacitance, which lowers f_T when the fingers are short and many. The table "
        "below gives the range of both over every length and finger count of the grid, for each device and "
        "finger width. The product R_g C_gc is a time constant, and because nf divides R_g and multiplies C_gc, "
        "it depends only on L and the finger width. These columns are descriptive and gate nothing. You can "
        f"find every candidate in `{csv_name}`.",
        "",
    ]
    summary = []
    for device, width, count, columns in spans(trade_rows):
        low_r, high_r = columns["gate_resistance"]
        low_c, high_c = columns["gate_contact_cap"]
        low_t, high_t = columns["time_constant"]
        marked = f"{width:g}, as in Section II" if math.isclose(width, PAPER_FINGER_WIDTH) else f"{width:g}"
        summary.append((device, marked, count, f"{_figure(low_r)} to {_figure(high_r)}",
                        f"{_figure(low_c * 1e15)} to {_figure(high_c * 1e15)}",
                        f"{_figure(low_t * 1e15)} to {_figure(high_t * 1e15)}"))
    parts += [_table(("Device", "Finger width (um)", "Candidates", "R_g (ohm)", "C_gc (fF)", "R_g C_gc (fs)"),
                     summary), ""]
    return "\n".join(parts)


CSV_HEADER = ("device", "l_um", "finger_width_um", "nf", "width_um", "extension_um", "drains",
              "gate_resistance_ohm", "gate_contact_cap_fF", "rg_cgc_fs")


def render_csv(trade_rows):
    buffer = io.StringIO()
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow([f"# {provenance.stamp('fukrel papers')}"])
    writer.writerow(CSV_HEADER)
    for row in trade_rows:
        candidate = row.candidate
        writer.writerow((candidate.device, f"{candidate.l:g}", f"{candidate.finger_width:g}", candidate.nf,
                         f"{candidate.width:g}", f"{candidate.extension:g}", candidate.drains,
                         f"{row.gate_resistance:.4g}", f"{row.gate_contact_cap * 1e15:.4g}",
                         f"{row.time_constant * 1e15:.4g}"))
    return buffer.getvalue()


# Command line

def add_arguments(parser):
    parser.add_argument("--grid", default="sizing/candidates.toml", help="candidate grid (TOML)")
    parser.add_argument("--out", default="doc/paper_checks.md", help="Markdown report")
    parser.add_argument("--csv", default="doc/paper_checks.csv", help="trade of every candidate (CSV)")


def _write(path, text):
    path = Path(path)
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    except OSError as exc:
        raise PapersError(f"{path}: cannot write ({exc.strerror})") from None


def command(args):
    # Load the grid before anything is written
    candidates = grid.load(args.grid).candidates
    rows = ratios()
    print(f"Table I: {len(rows)} ratios, {sum(row.status == INCONSISTENT for row in rows)} inconsistent")

    trade_rows = trades(candidates, kit.load("sky130A"))
    print(f"trade: {len(trade_rows)} candidates from {args.grid}")

    _write(args.out, render(rows, trade_rows, Path(args.csv).name) + "\n")
    _write(args.csv, render_csv(trade_rows))
    print(f"wrote {args.out} and {args.csv}")
    return 0
