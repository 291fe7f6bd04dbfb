import math
import re
import statistics
import tempfile
from pathlib import Path

from .. import design, kit
from ..kit import snap_up
from ..spice import SpiceError, header, run
from . import BOLTZMANN, ZERO_CELSIUS

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

KTC_SAMPLE_PF = 1.0
KTC_SWITCH_WIDTH_UM = 1.0
MISMATCH_PAIRS = 200
MISMATCH_SEED = 1
PROBE_HZ = 1e6


class CapacitorError(RuntimeError):
    pass


# KIT MODEL FILES
def _text(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise CapacitorError(f"{path} is missing") from None


def _find(pattern, text, path, what):
    match = re.search(pattern, text, re.I | re.M | re.S)
    if not match:
        raise CapacitorError(f"{path} has no {what}")
    return match


def _product(expression, path, what):
    try:
        return math.prod(float(factor) for factor in expression.split("*"))
    except ValueError:
        raise CapacitorError(f"{path} gives {what} as {expression!r}, not a product of numbers") from None


def _subcircuit(name, text, path):
    return _find(rf"^\.subckt\s+{name}\b(.*?)^\.ends\s+{name}\b", text, path,
                 f"subcircuit {name}").group(1)


def _corner_area(section, text, path):
    block = _find(rf"^\.lib\s+{section}\s*$(.*?)^\.endl\s+{section}\b", text, path,
                  f"library section {section}").group(1)
    expression = _find(r"^\.param\s+cap_carea\s*=\s*(\S+)\s*$", block, path,
                       f"cap_carea in section {section}").group(1)
    return _product(expression, path, f"cap_carea in section {section}")


def kit_values(models=None):
    """Area and perimeter density of the MIM capacitor and its mismatch coefficient, from the
    kit's ngspice models."""
    models = Path(models) if models is not None else kit.ngspice_models()
    name = kit.rules()["cmim_model"]

    corners_path = models / "cornerCAP.lib"
    corners = _text(corners_path)
    area = {section: _corner_area(section, corners, corners_path)
            for section in ("cap_typ", "cap_bcs", "cap_wcs")}

    # The subcircuit hands the core model w/sf and l/sf, so sf sets the length unit of CJ and CJSW.
    model_path = models / "capacitors_mod.lib"
    model = _text(model_path)
    core = _find(r"^\.model\s+cmim_core\s+C\s*\((.*?)\)", model, model_path, "model cmim_core").group(1)
    _find(r"\bCJ\s*=\s*cap_carea\b", core, model_path, "CJ=cap_carea in model cmim_core")
    perimeter = float(_find(rf"\bCJSW\s*=\s*({NUMBER})", core, model_path,
                            "CJSW in model cmim_core").group(1))
    body = _subcircuit(name, model, model_path)
    scale = float(_find(rf"^\.param\s+sf\s*=\s*({NUMBER})\s*$", body, model_path,
                        f"parameter sf in {name}").group(1))
    for line in _core_instances(body, model_path, name):
        scaled = re.match(r"\s*l\s*=\s*l/sf\s+w\s*=\s*w/sf\b", line)
        if not scaled or not re.search(r"\bscale\s*=\s*1(?![\w.])", line):
            raise CapacitorError(f"{model_path} has no l=l/sf w=w/sf scale=1 in {line.strip()!r} of {name}")
    unit_um = 1e-6 / scale

    mismatch_path = models / "capacitors_mod_mismatch.lib"
    body = _subcircuit(name, _text(mismatch_path), mismatch_path)
    draw = _find(rf"cap_carea_mm\s*=\s*'agauss\(\s*1\s*,\s*({NUMBER})\s*,\s*(.*?)\)'", body,
                 mismatch_path, f"agauss draw of cap_carea_mm in {name}")
    sigmas = _sigmas(draw.group(2), body, mismatch_path)
    scales = set()
    for line in _core_instances(body, mismatch_path, name):
        scale_pattern = rf"scale\s*=\s*'\(1\+\(cap_carea_mm-1\)/sqrt\(l\*w\*({NUMBER})\)\)'"
        found = _find(scale_pattern, line, mismatch_path, f"mismatch scale in {line.strip()!r} of {name}")
        scales.add(float(found.group(1)))
    if len(scales) != 1:
        raise CapacitorError(f"{mismatch_path} scales the instances of {name} differently")
    area_scale = scales.pop()

    return {
        "area_f_per_um2": area["cap_typ"] * unit_um ** 2,
        "area_factor_bcs": area["cap_bcs"] / area["cap_typ"],
        "area_factor_wcs": area["cap_wcs"] / area["cap_typ"],
        "perimeter_f_per_um": perimeter * unit_um,
        "mismatch_um": float(draw.group(1)) / sigmas / math.sqrt(area_scale * 1e-12),
    }


def _core_instances(body, path, name):
    """What follows the model name on each cmim_core instance line of a subcircuit."""
    lines = re.findall(r"^\s*C\w*\s+\S+\s+\S+\s+cmim_core\b(.*)$", body, re.I | re.M)
    if not lines:
        raise CapacitorError(f"{path} has no cmim_core instance in {name}")
    return lines


def _sigmas(expression, body, path):
    """Number of sigmas that the agauss variation stands for, with mm_ok at its default."""
    expression = expression.strip()
    if re.fullmatch(NUMBER, expression):
        count = float(expression)
    else:
        choice = re.fullmatch(rf"\(\s*mm_ok\s*!=\s*({NUMBER})\s*\?\s*({NUMBER})\s*:\s*({NUMBER})\s*\)",
                              expression)
        if not choice:
            raise CapacitorError(f"{path} gives the agauss sigma count as {expression!r}")
        default = float(_find(rf"^\.param\s+mm_ok\s*=\s*({NUMBER})\s*$", body, path,
                              "default of mm_ok").group(1))
        count = float(choice.group(2) if default != float(choice.group(1)) else choice.group(3))
    if count <= 0:
        raise CapacitorError(f"{path} switches the mismatch of the MIM capacitor off by default")
    return count


# KIT RULES
def side_rules():
    """Drawing grid and the least and greatest side of the MIM capacitor, in um."""
    return {"grid_um": kit.grid_um(), "min_side_um": kit.microns("cmim_minLW"),
            "max_side_um": kit.microns("cmim_maxLW")}


# HAND FORMULAS
def unit_capacitance_ff(side_um, values, factor=1.0):
    """Capacitance of a square cap_cmim with its area term scaled by factor, without the
    temperature coefficient, about 2e-4 at 85 C."""
    area = factor * values["area_f_per_um2"] * side_um ** 2
    return (area + values["perimeter_f_per_um"] * 4 * side_um) * 1e15


def unit_sigma(side_um, values):
    return values["mismatch_um"] / side_um


def mid_code_spread(msb_bits, bits):
    """Sigma of one side's mid-code step in LSB over the relative sigma of one unit."""
    lsb_bits = bits - msb_bits
    return math.sqrt((2 ** msb_bits - 1) * 4 ** lsb_bits + 2 ** lsb_bits - 1)


def differential_spread(msb_bits, bits):
    """Sigma of the converter's mid-code step in LSB over the relative sigma of one unit. Each
    weight of the converter is the mean of the two sides' normalised weights, whose mismatch
    is independent."""
    return mid_code_spread(msb_bits, bits) / math.sqrt(2)


def ktc_uv(sampled_pf, temp_c):
    """Noise of the differential sample, each side holding sampled_pf."""
    return math.sqrt(2 * BOLTZMANN * (temp_c + ZERO_CELSIUS) / (sampled_pf * 1e-12)) * 1e6


def area_factor(corner, values):
    library = corner.get("cap", "typ")
    if library == "typ":
        return 1.0
    if f"area_factor_{library}" not in values:
        raise CapacitorError(f"corner {corner.get('name')} names an unknown capacitor corner {library!r}")
    return values[f"area_factor_{library}"]


def worst_ktc_corner(corners, sampled_pf_at):
    """The corner with the most kT/C noise, with sampled_pf_at(corner) the capacitance there."""
    if not corners:
        raise CapacitorError("the specification lists no corner")
    return max(corners, key=lambda corner: ktc_uv(sampled_pf_at(corner), corner["temp"]))


# SIZING
def _targets(choices):
    try:
        bits = choices["converter"]["bits"]
        msb_bits = choices["converter"]["msb_bits"]
        capacitor = choices["capacitor"]
        targets = (capacitor["dnl_sigma_lsb"], capacitor["ktc_lsb"])
        studied = list(capacitor["msb_bits_studied"])
    except (KeyError, TypeError) as error:
        raise CapacitorError(f"the design choices lack {error}") from None
    for split in [msb_bits] + studied:
        if not isinstance(split, int) or not 1 <= split < bits:
            raise CapacitorError(f"msb_bits {split!r} does not split a {bits}-bit CDAC")
    if not all(isinstance(target, (int, float)) and target > 0 for target in targets):
        raise CapacitorError(f"capacitor targets {targets} must be positive numbers")
    return bits, msb_bits, targets, studied


def _lsb(choices, limits):
    for row in limits.get("spec", []):
        if row.get("name") == "full_scale_vpp" and isinstance(row.get("min"), (int, float)):
            return row["min"] / 2 ** choices["converter"]["bits"]
    raise CapacitorError("the specification has no least full_scale_vpp")


def corner_rows(limits):
    rows = limits.get("corner", [])
    if not rows:
        raise CapacitorError("the specification lists no corner")
    for row in rows:
        if not isinstance(row.get("name"), str) or not isinstance(row.get("temp"), (int, float)):
            raise CapacitorError(f"corner {row} lacks a name or a temperature")
    return rows


def side_for(capacitance_pf, factor, values):
    """Side in um of a square capacitor of capacitance_pf, solving the area and perimeter terms
    together, with the area term scaled by factor."""
    area = factor * values["area_f_per_um2"] * 1e15
    perimeter = 4 * values["perimeter_f_per_um"] * 1e15
    capacitance = capacitance_pf * 1e3
    return (-perimeter + math.sqrt(perimeter ** 2 + 4 * area * capacitance)) / (2 * area)


def partition(msb_bits, bits, dnl_sigma_lsb, ktc_lsb, lsb, corners, values, rules):
    """Unit and array of one split, sized for the converter's mid-code DNL sigma and the kT/C noise."""
    units = 2 ** msb_bits
    spread = differential_spread(msb_bits, bits)
    sigma_needed = dnl_sigma_lsb / spread
    mismatch_side = values["mismatch_um"] / sigma_needed

    ktc_needed = {corner["name"]: 2 * BOLTZMANN * (corner["temp"] + ZERO_CELSIUS)
                  / (ktc_lsb * lsb) ** 2 * 1e12 for corner in corners}
    ktc_side = max(side_for(ktc_needed[corner["name"]] / units, area_factor(corner, values), values)
                   for corner in corners)

    sides = {"mismatch": mismatch_side, "ktc": ktc_side, "minimum_side": rules["min_side_um"]}
    binding = max(sides, key=sides.get)
    side = snap_up(sides[binding], rules["grid_um"])
    if side > rules["max_side_um"]:
        raise CapacitorError(f"a unit of {side:g} um side exceeds the kit's {rules['max_side_um']:g} um")

    def sampled_at(corner):
        return units * unit_capacitance_ff(side, values, area_factor(corner, values)) * 1e-3

    worst = worst_ktc_corner(corners, sampled_at)
    noise = ktc_uv(sampled_at(worst), worst["temp"])
    unit_ff = unit_capacitance_ff(side, values)
    return {
        "msb_bits": msb_bits,
        "lsb_bits": bits - msb_bits,
        "unit_sigma_needed": sigma_needed,
        "unit_area_needed_um2": mismatch_side ** 2,
        "unit_side_um": side,
        "unit_area_um2": side ** 2,
        "unit_ff": unit_ff,
        "unit_sigma": unit_sigma(side, values),
        "msb_units": units - 1,
        "lsb_units": 2 ** (bits - msb_bits),
        "sampled_pf": units * unit_ff * 1e-3,
        "ktc_corner": worst["name"],
        "ktc_temp_c": worst["temp"],
        "sampled_corner_pf": sampled_at(worst),
        "ktc_uv": noise,
        "ktc_lsb": noise * 1e-6 / lsb,
        "ktc_needed_pf": ktc_needed[worst["name"]],
        "binding": binding,
        "dnl_sigma_one_side_lsb": unit_sigma(side, values) * mid_code_spread(msb_bits, bits),
        "dnl_sigma_differential_lsb": unit_sigma(side, values) * spread,
    }


def size(choices=None, limits=None):
    choices = design.choices() if choices is None else choices
    limits = design.limits() if limits is None else limits
    bits, msb_bits, (dnl_sigma_lsb, ktc_lsb), studied = _targets(choices)
    lsb = _lsb(choices, limits)
    values = kit_values()
    rules = side_rules()

    rows = [partition(split, bits, dnl_sigma_lsb, ktc_lsb, lsb, corner_rows(limits), values, rules)
            for split in sorted(set(studied) | {msb_bits})]
    chosen = next(row for row in rows if row["msb_bits"] == msb_bits)
    return {"bits": bits, "lsb_uv": lsb * 1e6, "dnl_sigma_target_lsb": dnl_sigma_lsb,
            "ktc_target_lsb": ktc_lsb, **chosen, "partitions": rows}


# SECOND SIMULATIONS
def _printed(output, expression):
    match = re.search(re.escape(expression) + rf"\s*=\s*({NUMBER})", output, re.I)
    if not match:
        raise SpiceError(f"ngspice printed no value for {expression}")
    return float(match.group(1))


def _hottest(limits):
    return max(corner_rows(limits), key=lambda corner: corner["temp"])


def simulate_ktc(folder=None):
    """Noise on a cap_cmim of about 1 pF sampled through an NMOS switch at the hottest corner,
    against kT/C of the capacitance that ngspice reports."""
    rules = kit.rules()
    values = kit_values()
    hottest = _hottest(design.limits())
    common = design.choices()["converter"]["common_mode_v"]
    side = snap_up(math.sqrt(KTC_SAMPLE_PF * 1e-12 / values["area_f_per_um2"]), kit.grid_um())
    length = kit.microns("nmos_minL")

    # Probe the node inside the subcircuit so that the noise of the model's series resistor,
    # white far beyond the RC corner, stays out of the integral.
    deck = "\n".join([
        "* sampling noise, written by aubsize",
        header("tt", hottest["temp"], "cap_typ"),
        f"vin in 0 dc {common} ac 1",
        f"vgate gate 0 {hottest['vdd']}",
        f"xswitch in gate top 0 {rules['nmos_model']} w={KTC_SWITCH_WIDTH_UM:g}u l={length:g}u",
        f"xsample top 0 {rules['cmim_model']} w={side:g}u l={side:g}u",
        ".control", "set num_threads=1", "op", "print @c.xsample.c1[capacitance]",
        "noise v(xsample.1) vin dec 20 1k 1t", "print onoise_total", ".endc", ".end", ""])
    with tempfile.TemporaryDirectory() as scratch:
        output = run(deck, folder or scratch)
    capacitance = _printed(output, "@c.xsample.c1[capacitance]")
    noise = _printed(output, "onoise_total")
    kelvin = hottest["temp"] + ZERO_CELSIUS
    return {"side_um": side, "temp_c": hottest["temp"], "capacitance_pf": capacitance * 1e12,
            "noise_uv": noise * 1e6, "ktc_uv": math.sqrt(BOLTZMANN * kelvin / capacitance) * 1e6}


def simulate_mismatch(side_um, pairs=MISMATCH_PAIRS, seed=MISMATCH_SEED, folder=None):
    """Relative sigma of pairs of square cap_cmim units drawn from the mismatch library,
    each capacitance read from its current at PROBE_HZ."""
    if pairs < 2:
        raise CapacitorError(f"a sigma needs at least two pairs, not {pairs}")
    name = kit.rules()["cmim_model"]

    # Each instance draws its own agauss value of the subcircuit when ngspice reads the deck,
    # so one deck holds every pair, and .option seed fixes the draws.
    lines = ["* cmim pairs, written by aubsize", header("tt", 27, "cap_typ_mismatch"),
             f".option seed={seed}", "vprobe top 0 dc 0 ac 1"]
    for index in range(pairs):
        for half in "ab":
            lines += [f"x{half}{index} top {half}{index} {name} w={side_um:g}u l={side_um:g}u",
                      f"v{half}{index} {half}{index} 0 0"]
    lines += [".control", "set num_threads=1", f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}"]
    lines += [f"print imag(i(v{half}{index}))" for index in range(pairs) for half in "ab"]
    lines += [".endc", ".end", ""]
    with tempfile.TemporaryDirectory() as scratch:
        output = run("\n".join(lines), folder or scratch)

    def capacitance(half, index):
        return _printed(output, f"imag(i(v{half}{index}))") / (2 * math.pi * PROBE_HZ)

    first = [capacitance("a", index) for index in range(pairs)]
    second = [capacitance("b", index) for index in range(pairs)]
    mean = statistics.fmean(first + second)
    differences = [(a - b) / mean for a, b in zip(first, second)]
    pair_sigma = statistics.stdev(differences)
    return {"pairs": pairs, "seed": seed, "side_um": side_um, "mean_ff": mean * 1e15,
            "pair_sigma": pair_sigma, "unit_sigma": pair_sigma / math.sqrt(2),
            "differences": differences}
