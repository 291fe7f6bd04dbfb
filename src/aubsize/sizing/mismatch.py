import math
import re
from pathlib import Path

from .. import kit

FILE = "sg13g2_moslv_mismatch.lib"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def threshold_coefficient(model, models=None):
    """Pelgrom coefficient A_VT of a kit device in V um, the sigma of one device's threshold
    times the square root of its gate area."""
    path = Path(models or kit.ngspice_models()) / FILE
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise kit.KitError(f"{path} is missing") from None
    name = f"sg13g2_{model.removeprefix('sg13_')}_delvto_mm"
    match = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", text, re.M | re.I)
    if not match:
        raise kit.KitError(f"{path} has no parameter {name}")
    if not re.fullmatch(NUMBER, match.group(1)):
        raise kit.KitError(f"{path} gives {name} as {match.group(1)!r}, which is not a number")
    value = float(match.group(1))
    if not value > 0:
        raise kit.KitError(f"{path} gives {name} as {value:g}, which is not positive")
    return value


def pair_sigma_v(coefficient_v_um, area_um2):
    """Input offset sigma of a differential pair from threshold mismatch, each side of the
    given gate area."""
    if not area_um2 > 0:
        raise ValueError(f"gate area must be positive, not {area_um2}")
    return math.sqrt(2) * coefficient_v_um / math.sqrt(area_um2)


def pair_area_um2(coefficient_v_um, sigma_v):
    """Gate area a side for which a differential pair's offset sigma equals sigma_v."""
    if not sigma_v > 0:
        raise ValueError(f"offset sigma must be positive, not {sigma_v}")
    return 2 * (coefficient_v_um / sigma_v) ** 2
