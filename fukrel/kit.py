# Kit facts

import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from fukrel import FukrelError, finite

KIT = "sky130A"
DEVICES = ("nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_03v3_nvt")
PREFIX = "sky130_fd_pr__"
DRAINS = ("shared", "split", "inner")

# Tool limits, not kit rules. The project uses pfet_01v8_lvt only at L >= 0.35 um,
# which is also where the kit's bins for it start, and caps the fingers of one
# device at NF_MAX.
TOOL_LMIN = {"pfet_01v8_lvt": 0.35}
NF_MAX = 32
EXTENSION_MAX = 1.0

# The kit's bin limits carry rounding in the last digits, so limits are compared
# with this relative slack.
SLACK = 1e-9

# Generator rules the geometry reads from the kit's device generator
RULESET = ("diff_extension", "gate_to_diffcont", "contact_size", "diff_surround", "poly_surround",
           "gate_to_polycont", "gate_extension", "diff_poly_space")


class GeometryError(FukrelError):
    """A candidate that cannot be drawn."""


class KitError(FukrelError):
    """A kit that cannot be read, or a device it does not hold."""


@dataclass(frozen=True)
class Fact:
    value: float
    unit: str
    source: str


@dataclass(frozen=True)
class DeviceFacts:
    name: str
    model: str
    bsim_model: str
    polarity: str
    lmin: float
    lmax: float
    wmin: float
    wmax: float
    bins: tuple
    drawing: dict
    nrd_coefficient: float
    sources: dict = field(default_factory=dict)

    def binned(self, l, finger_width):
        """Return True when one of the kit's bins holds this length and finger width."""
        return any(within(l, low_l, high_l) and within(finger_width, low_w, high_w)
                   for low_l, high_l, low_w, high_w in self.bins)


def within(value, low, high):
    return low * (1 - SLACK) <= value <= high * (1 + SLACK)


def _read(path):
    try:
        return path.read_text(errors="replace")
    except FileNotFoundError:
        raise KitError(f"{path}: kit file missing") from None
    except OSError as exc:
        raise KitError(f"{path}: kit file cannot be read ({exc})") from None


def _number(text, where):
    return finite(text, where, KitError)


# SPICE model files


def _subckt(text, model, path):
    match = re.search(rf"^\.subckt\s+{model}\s.*?(?=^\.subckt\s|^\.ends\b|\Z)", text, re.M | re.S)
    if not match:
        raise KitError(f"{path}: no .subckt {model}")
    return match[0]


def _bins(text, bsim_model, path):
    """Read the (lmin, lmax, wmin, wmax) ranges of every bin of a model, in um."""
    bins = []
    polarity = set()
    for match in re.finditer(rf"^\.model\s+{bsim_model}\.(\d+)\s+([np]mos)\b(.*?)(?=^\.model\s|^\.subckt\s|^\.ends\b|\Z)",
                             text, re.M | re.S | re.I):
        where = f"{path}: .model {bsim_model}.{match[1]}"
        limits = dict(re.findall(r"\b(lmin|lmax|wmin|wmax)\s*=\s*(\S+)", match[3]))
        missing = [key for key in ("lmin", "lmax", "wmin", "wmax") if key not in limits]
        if missing:
            raise KitError(f"{where} lacks {', '.join(missing)}")

        # convert metres to um, because .option scale=1.0u reads instance sizes in um
        bins.append(tuple(round(_number(limits[key], f"{where} {key}") * 1e6, 9)
                          for key in ("lmin", "lmax", "wmin", "wmax")))
        polarity.add(match[2].lower()[0])
    if not bins:
        raise KitError(f"{path}: no .model {bsim_model}.N")
    if len(polarity) != 1:
        raise KitError(f"{path}: the bins of {bsim_model} mix nmos and pmos")
    return tuple(sorted(bins)), polarity.pop()


def _scale(text, path):
    if not re.search(r"^\.options?\s+(?:parser\s+)?scale\s*=\s*1\.0u\b", text, re.M | re.I):
        raise KitError(f"{path}: no '.option scale=1.0u', so the instance sizes would not be in um")


# Magic technology file


def _section(text, name, path):
    match = re.search(rf"^{name}\s*$(.*?)^end\s*$", text, re.M | re.S)
    if not match:
        raise KitError(f"{path}: no {name} section")
    return match[1]


def _statements(section):
    """Join continued lines and yield (variants, words) of every statement."""
    variants = "*"
    for line in re.sub(r"\\\n", " ", section).splitlines():
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if words[0] == "variants":
            variants = " ".join(words[1:])
            continue
        yield variants, words


def _nominal(variants):
    return variants == "*" or "()" in variants.split(",")


def _extract_value(section, keyword, layers, path, scale, unit):
    """Read one nominal statement of the extract section, keyed by its layer words."""
    for variants, words in _statements(section):
        if _nominal(variants) and words[0] == keyword and words[1:1 + len(layers)] == list(layers):
            where = f"{path}: extract {keyword} {' '.join(layers)}"
            if len(words) <= 1 + len(layers):
                raise KitError(f"{where} has no value")
            value = _number(words[1 + len(layers)], where) * scale
            return Fact(value, unit, f"{path.name}, extract section, nominal style, '{keyword} {' '.join(layers)}'")
    raise KitError(f"{path}: extract section has no nominal '{keyword} {' '.join(layers)}'")


def _drc_rule(section, rule, keyword, layers, path):
    """Read the value of a named DRC rule, in um, from the statement with these layers."""
    joined = re.sub(r"\\\n", " ", section)
    pattern = rf"^\s*{keyword}\s+{re.escape(layers)}\s[^\n]*?\s(\d+)\s[^\n]*\({re.escape(rule)}\)"
    match = re.search(pattern, joined, re.M)
    if not match:
        raise KitError(f"{path}: drc section has no '{keyword} {layers}' rule {rule}")
    return Fact(int(match[1]) / 1000, "um", f"{path.name}, drc section, rule {rule} ({keyword} {layers})")


def _gdsii(section, path):
    match = re.search(r"^\s*style\s+gdsii\b(.*?)^\s*style\s", section, re.M | re.S)
    if not match:
        raise KitError(f"{path}: cifoutput section has no gdsii style")
    return match


def _grid(section, path):
    """Read the grid that GDS output keeps every edge on."""
    limit = re.search(r"^\s*gridlimit\s+(\d+)\s*$", _gdsii(section, path)[1], re.M)
    if not limit:
        raise KitError(f"{path}: gdsii style has no gridlimit")
    return Fact(int(limit[1]) / 1000, "um", f"{path.name}, cifoutput gdsii style, gridlimit")


def _contact_cuts(section, path):
    """Read the border, size and spacing of the licon cuts that GDS output places."""
    match = _gdsii(section, path)
    cuts = re.search(r"^\s*layer\s+CONT\s+allcont\s*\n\s*squares(?:-grid)?\s+(\d+)\s+(\d+)\s+(\d+)\s*$", match[1], re.M)
    if not cuts:
        raise KitError(f"{path}: gdsii style has no 'layer CONT allcont' squares rule")
    source = f"{path.name}, cifoutput gdsii style, 'layer CONT allcont' squares rule"
    border, size, spacing = (int(value) / 1000 for value in cuts.groups())
    return Fact(border, "um", source), Fact(size, "um", source), Fact(spacing, "um", source)


# Magic device generator


def _ruleset(text, path):
    rules = {}
    for name, value in re.findall(r"^\s*dict\s+set\s+ruleset\s+(\w+)\s+(\S+)", text, re.M):
        rules[name] = Fact(_number(value, f"{path}: ruleset {name}"), "um", f"{path.name}, sky130::ruleset {name}")
    missing = [name for name in RULESET if name not in rules]
    if missing:
        raise KitError(f"{path}: sky130::ruleset lacks {', '.join(missing)}")
    return rules


def _generator(text, model, path):
    """Read the overrides of a device's draw procedure and the limits of its defaults."""
    draw = re.search(rf"proc\s+sky130::{model}_draw\s*\{{parameters\}}\s*\{{\s*set\s+newdict\s+\[dict\s+create(.*?)\]",
                     text, re.S)
    if not draw:
        raise KitError(f"{path}: no generator sky130::{model}_draw")
    words = draw[1].replace("\\", " ").split()
    if len(words) % 2:
        raise KitError(f"{path}: sky130::{model}_draw holds an odd list of settings")
    overrides = dict(zip(words[0::2], words[1::2]))

    defaults = re.search(rf"proc\s+sky130::{model}_defaults\s*\{{\}}\s*\{{\s*return\s*\{{(.*?)\}}\s*$", text, re.S | re.M)
    if not defaults:
        raise KitError(f"{path}: no sky130::{model}_defaults")
    limits = dict(re.findall(r"\b(lmin|wmin)\s+(\S+)", defaults[1]))
    if set(limits) != {"lmin", "wmin"}:
        raise KitError(f"{path}: sky130::{model}_defaults lacks lmin or wmin")
    return overrides, {key: _number(value, f"{path}: {model} {key}") for key, value in limits.items()}


@dataclass
class Kit:
    name: str
    pdk_root: Path
    model_lib: Path
    models_fet: Path
    models_global: Path
    tech_file: Path
    generator_file: Path
    facts: dict
    devices: dict
    mismatch: dict

    def model_files(self):
        """Every file the model library loads for the FET models, for cache hashing."""
        combined = self.model_lib.parent
        files = [self.model_lib]
        for folder in ("continuous", "parameters", "corners"):
            files += sorted((combined / folder).glob("*.spice"))
        for path in files:
            if not path.is_file():
                raise KitError(f"{path}: model file missing")
        return files

    def device(self, name):
        if name not in self.devices:
            raise KitError(f"device '{name}' is not one of {', '.join(DEVICES)} in {self.name}")
        return self.devices[name]

    def fact(self, name):
        return self.facts[name].value

    def check(self, candidate):
        """Raise when a candidate lies outside the kit's or the tool's limits."""
        facts = self.device(candidate.device)
        where = candidate.name
        if candidate.drains not in DRAINS:
            raise GeometryError(f"{where}: drains '{candidate.drains}' is not one of {', '.join(DRAINS)}")
        if isinstance(candidate.nf, bool) or not isinstance(candidate.nf, int):
            raise GeometryError(f"{where}: nf {candidate.nf!r} is not a whole number")
        if not 1 <= candidate.nf <= NF_MAX:
            raise GeometryError(f"{where}: nf {candidate.nf} is outside 1 to {NF_MAX}, the tool's limit")
        for name in ("l", "finger_width", "extension"):
            value = getattr(candidate, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise GeometryError(f"{where}: {name} {value!r} is not a finite number")
        if not 0 <= candidate.extension <= EXTENSION_MAX:
            raise GeometryError(f"{where}: extension {candidate.extension:g} um is outside 0 to {EXTENSION_MAX:g} um, "
                                f"the tool's limit")

        # The generator centres every finger, so L and W must be on twice the grid.
        grid = self.fact("grid")
        for name, step in (("l", 2 * grid), ("finger_width", 2 * grid), ("extension", grid)):
            value = getattr(candidate, name)
            if abs(value / step - round(value / step)) > 1e-6:
                raise GeometryError(f"{where}: {name} {value:g} um is not a multiple of {step:g} um, so the "
                                    f"generator cannot draw it on the kit's {grid:g} um grid "
                                    f"({self.facts['grid'].source})")
        if not within(candidate.l, facts.lmin, facts.lmax):
            raise GeometryError(f"{where}: L {candidate.l:g} um is outside {facts.lmin:g} to {facts.lmax:g} um "
                                f"for {candidate.device} ({facts.sources['lmin']}; {facts.sources['lmax']})")
        if not within(candidate.finger_width, facts.wmin, facts.wmax):
            raise GeometryError(f"{where}: finger width {candidate.finger_width:g} um is outside {facts.wmin:g} to "
                                f"{facts.wmax:g} um for {candidate.device} ({facts.sources['wmin']})")
        if not facts.binned(candidate.l, candidate.finger_width):
            raise GeometryError(f"{where}: no bin of {facts.bsim_model} holds L {candidate.l:g} um and finger "
                                f"width {candidate.finger_width:g} um ({facts.sources['bins']})")

    def mismatch_coefficient(self, device):
        """Return the kit's threshold matching coefficient (V um) of a device and its source."""
        self.device(device)
        coefficient, _, source = self.mismatch[device]
        return coefficient, source

    def sigma_vth(self, device, w, l, mult=1):
        """Threshold sigma (V) of one instance, with the kit's delvto expression applied as written."""
        self.device(device)
        coefficient, width_factor, _ = self.mismatch[device]
        if w <= 0 or l <= 0 or mult <= 0:
            raise KitError(f"{device}: sigma_vth needs positive w, l and mult, not {w}, {l}, {mult}")
        scale, slope, offset = width_factor
        return scale * (slope / w + offset) * coefficient / math.sqrt(l * w * mult)


def _mismatch(device, subckt, global_text, lib_text, paths):
    """Read the matching coefficient of a device and the width factor of its delvto."""
    models_fet, models_global, model_lib = paths
    term = re.search(r"sw_mm_vth0_(\w+)\s*\*\s*mismatch_factor\s*\*\s*MC_MM_SWITCH\s*\*\s*AGAUSS\(0,\s*1(?:\.0)?,\s*1\)"
                     r"\s*/\s*sqrt\(\s*l\s*\*\s*w\s*\*\s*mult\s*\)", subckt)
    if not term:
        raise KitError(f"{models_fet}: {PREFIX}{device} has no sw_mm_vth0_* mismatch term")
    key = f"sw_mm_vth0_{term[1]}"
    delvto = re.search(r"^\+\s*delvto\s*=\s*\{(.*?)\}\s*$", subckt, re.M)
    if not delvto:
        raise KitError(f"{models_fet}: {PREFIX}{device} has no delvto expression")

    # find the term in delvto itself, or in swx_vth that delvto scales
    if key in delvto[1]:
        width_factor = (1.0, 0.0, 1.0)
        how = "delvto"
    else:
        swx = re.search(r"^\+\s*swx_vth\s*=\s*\{(.*?)\}\s*$", subckt, re.M)
        scaled = re.search(r"([0-9.]+)\s*\*\s*swx_vth\s*\*\s*\(\s*([0-9.]+)\s*\*\s*([0-9.]+)\s*/\s*w\s*\+\s*([0-9.]+)\s*\)",
                           delvto[1])
        if not swx or key not in swx[1] or not scaled:
            raise KitError(f"{models_fet}: {PREFIX}{device} delvto is not of the form 'A*swx_vth*(B*C/w+D)' "
                           f"with {key} in swx_vth")
        where = f"{models_fet}: {PREFIX}{device} delvto"
        a, b, c, d = (_number(value, where) for value in scaled.groups())
        width_factor = (a, b * c, d)
        how = f"delvto {scaled[0]}"

    value = re.search(rf"^\+\s*{key}\s*=\s*(\S+)", global_text, re.M)
    if not value:
        raise KitError(f"{models_global}: no {key}")
    coefficient = _number(value[1], f"{models_global}: {key}")

    # mismatch_factor scales every term, so it is checked to be one value in every library
    factors = set(re.findall(r"^\.param\s+mismatch_factor\s*=\s*(\S+)", lib_text, re.M))
    if len(factors) != 1:
        raise KitError(f"{model_lib}: mismatch_factor is not one value in every library ({', '.join(sorted(factors))})")
    coefficient *= _number(factors.pop(), f"{model_lib}: mismatch_factor")
    source = f"{models_global.name} {key} = {value[1]}, applied by {models_fet.name} {PREFIX}{device} {how}"
    return coefficient, width_factor, source


def load(name=KIT, pdk_root=None):
    """Read the facts of a kit that the geometry and the tables need."""
    if name != KIT:
        raise KitError(f"kit '{name}' is not supported: only {KIT} is")
    if pdk_root is None and not os.environ.get("PDK_ROOT"):
        raise KitError("PDK_ROOT is not set, so the kit's files cannot be found")
    root = Path(pdk_root if pdk_root is not None else os.environ["PDK_ROOT"])
    tech = root / KIT / "libs.tech"
    model_lib = tech / "combined" / "sky130.lib.spice"
    models_fet = tech / "combined" / "continuous" / "models_fet.spice"
    models_global = tech / "combined" / "continuous" / "models_global.spice"
    tech_file = tech / "magic" / f"{KIT}.tech"
    generator_file = tech / "magic" / f"{KIT}.tcl"

    lib_text = _read(model_lib)
    fet_text = _read(models_fet)
    global_text = _read(models_global)
    tech_text = _read(tech_file)
    generator_text = _read(generator_file)
    _scale(global_text, models_global)

    # read the generator rules and the licon cuts
    facts = _ruleset(generator_text, generator_file)
    cifoutput = _section(tech_text, "cifoutput", tech_file)
    border, size, spacing = _contact_cuts(cifoutput, tech_file)
    facts.update(cut_border=border, cut_size=size, cut_spacing=spacing, grid=_grid(cifoutput, tech_file))

    # check the generator's drawing against the DRC rules
    drc = _section(tech_text, "drc", tech_file)
    facts["licon.1"] = _drc_rule(drc, "licon.1", "width", "pc/li", tech_file)
    facts["licon.11"] = _drc_rule(drc, "licon.11", "spacing", "ndc,pdc", tech_file)
    facts["licon.5c"] = _drc_rule(drc, "licon.5c", "surround", "ndc/a", tech_file)
    facts["poly.7"] = _drc_rule(drc, "poly.7", "overhang", "*ndiff,rndiff", tech_file)
    if not math.isclose(facts["contact_size"].value, facts["licon.1"].value) or \
            not math.isclose(facts["cut_size"].value, facts["licon.1"].value):
        raise KitError(f"{generator_file}: contact size {facts['contact_size'].value} um, GDS cut size "
                       f"{facts['cut_size'].value} um and licon.1 {facts['licon.1'].value} um disagree")
    gap = facts["gate_to_diffcont"].value - facts["contact_size"].value / 2
    if gap < facts["licon.11"].value - 1e-9 or facts["diff_surround"].value < facts["licon.5c"].value - 1e-9 \
            or facts["diff_extension"].value < facts["poly.7"].value - 1e-9:
        raise KitError(f"{generator_file}: the generator's diffusion breaks licon.11, licon.5c or poly.7")

    # read the parasitics of the extract section
    extract = _section(tech_text, "extract", tech_file)
    facts["poly_sheet_resistance"] = _extract_value(extract, "resist", ("(allpolynonres)/active",), tech_file,
                                                    1e-3, "ohm/sq")
    facts["poly_contact_resistance"] = _extract_value(extract, "contact", ("pc,xpc",), tech_file, 1e-3, "ohm/cut")
    facts["poly_area_cap"] = _extract_value(extract, "defaultareacap", ("*poly", "active"), tech_file,
                                            1e-18, "F/um2")
    facts["poly_perimeter_cap"] = _extract_value(extract, "defaultperimeter", ("*poly", "active"), tech_file,
                                                 1e-18, "F/um")
    facts["poly_well_area_cap"] = _extract_value(extract, "defaultoverlap", ("*poly", "active", "nwell,pwell", "well"),
                                                 tech_file, 1e-18, "F/um2")
    facts["poly_well_perimeter_cap"] = _extract_value(extract, "defaultsideoverlap",
                                                      ("*poly", "active", "nwell,pwell", "well"), tech_file,
                                                      1e-18, "F/um")

    devices = {}
    mismatch = {}
    for short in DEVICES:
        model = PREFIX + short
        subckt = _subckt(fet_text, model, models_fet)
        instance = re.search(rf"^M{model}\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)", subckt, re.M)
        if not instance:
            raise KitError(f"{models_fet}: {model} has no M{model} line naming its model")
        bsim_model = instance[1]
        bins, polarity = _bins(subckt, bsim_model, models_fet)
        nrd = re.search(r"\bnrd\s*=\s*\{\s*([0-9.]+)\s*/\s*w\s*\}", subckt)
        if not nrd:
            raise KitError(f"{models_fet}: {model} has no default 'nrd = {{C/w}}'")

        # merge the device's own overrides into the drawing rules
        overrides, defaults = _generator(generator_text, model, generator_file)
        drawing = {name: facts[name] for name in RULESET}
        for rule in ("gate_to_polycont", "min_effl"):
            if rule in overrides:
                drawing[rule] = Fact(_number(overrides[rule], f"{generator_file}: {model} {rule}"), "um",
                                     f"{generator_file.name}, sky130::{model}_draw {rule}")
        drawing.setdefault("min_effl", Fact(0.0, "um", f"{generator_file.name}, sky130::mos_device default min_effl"))

        bin_source = f"{models_fet.name}, .model {bsim_model}.N lmin/lmax/wmin/wmax"
        lmin, lmin_source = min(row[0] for row in bins), bin_source
        if defaults["lmin"] > lmin:
            lmin, lmin_source = defaults["lmin"], f"{generator_file.name}, sky130::{model}_defaults lmin"
        if short in TOOL_LMIN and TOOL_LMIN[short] >= lmin:
            lmin, lmin_source = TOOL_LMIN[short], f"tool limit of the project ({lmin_source} gives {lmin:g} um)"
        devices[short] = DeviceFacts(
            name=short, model=model, bsim_model=bsim_model, polarity=polarity,
            lmin=lmin, lmax=max(row[1] for row in bins),
            wmin=max(min(row[2] for row in bins), defaults["wmin"]), wmax=max(row[3] for row in bins),
            bins=bins, drawing=drawing, nrd_coefficient=_number(nrd[1], f"{models_fet}: {model} nrd"),
            sources={"model": f"{models_fet.name}, M{model} line", "bins": bin_source, "lmin": lmin_source,
                     "lmax": bin_source, "wmin": bin_source, "wmax": bin_source,
                     "polarity": f"{models_fet.name}, .model {bsim_model}.N type",
                     "nrd_coefficient": f"{models_fet.name}, {model} .param nrd"})
        mismatch[short] = _mismatch(short, subckt, global_text, lib_text, (models_fet, models_global, model_lib))

    return Kit(name=name, pdk_root=root, model_lib=model_lib, models_fet=models_fet, models_global=models_global,
               tech_file=tech_file, generator_file=generator_file, facts=facts, devices=devices, mismatch=mismatch)
