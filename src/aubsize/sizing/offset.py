import csv
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import design, kit
from ..circuits import MODELS
from ..circuits import comparator as circuit
from . import devices, mismatch
from .comparator import _integrator
from .spice import SpiceError

CORNER = "tt_27"
ROW = "offset_sigma_mv"
BAND = (0.7, 1.4)


@dataclass
class Estimate:
    pair_mv: float
    enable_mv: float
    reset_mv: float
    gm_over_id: float
    swing_v: float

    @property
    def gain(self):
        return self.gm_over_id * self.swing_v

    @property
    def total_mv(self):
        return math.hypot(self.pair_mv, self.enable_mv / self.gain, self.reset_mv / self.gain)


def _corner(name):
    for corner in design.limits().get("corner", []):
        if corner["name"] == name:
            return corner
    raise design.DesignError(f"the specification has no corner {name}")


def estimate(corner_name=CORNER, table=None):
    """Input offset sigma of the comparator from threshold mismatch.

    The input pair adds its own Pelgrom sigma. The enable PMOS and the reset NMOS of the latch
    have their gates on the integrator nodes, so each pair's threshold mismatch adds to the
    integrator difference, and it is divided by the integrator gain on its way to the input.
    That gain is the drawn pair's gm/Id at its evaluation bias times the common-mode drop of
    the integrator nodes until the reset NMOS lets go of the latch nodes at one threshold.
    """
    corner = _corner(corner_name)
    process, temp, vdd = corner["process"], corner["temp"], corner["vdd"]
    table = devices.load() if table is None else table
    parts = {mos.name: mos for mos in circuit.devices()}
    pair = circuit.drawn_pair()

    def sigma_mv(mos):
        return mismatch.pair_sigma_v(mismatch.threshold_coefficient(mos.model), mos.w * mos.l) * 1e3

    nmos = mismatch.threshold_coefficient(MODELS["n"])
    current, transconductance, _ = _integrator(process, temp)

    reset = parts["reset_p"]
    point = table.point(reset.model, process, temp, reset.l, 0.0)
    point = table.point(reset.model, process, temp, reset.l, point["vth_v"])
    return Estimate(pair_mv=mismatch.pair_sigma_v(nmos, pair.area_um2) * 1e3,
                    enable_mv=sigma_mv(parts["enable_p"]), reset_mv=sigma_mv(reset),
                    gm_over_id=transconductance / current, swing_v=vdd - point["vth_v"])


# AGAINST THE SIMULATED SIGMA
def simulated_sigma_mv(path):
    """The row offset_sigma_mv of a values.csv that signoff wrote."""
    path = Path(path)
    if not path.is_file():
        raise design.DesignError(f"{path} is missing")
    with path.open(newline="") as stream:
        rows = [row for row in csv.DictReader(stream) if row.get("row") == ROW]
    if len(rows) != 1:
        raise design.DesignError(f"{path} holds {len(rows)} rows {ROW}, not one")
    if not re.search(r"sigma of \d+ samples", rows[0].get("where") or ""):
        raise design.DesignError(f"{path} gives {ROW} at {rows[0].get('where')!r}, not as a sigma of samples")
    try:
        value = float(rows[0]["value"])
    except (TypeError, ValueError):
        raise design.DesignError(f"{path} gives {ROW} as {rows[0]['value']!r}, which is not a number") from None
    if not value > 0 or not math.isfinite(value):
        raise design.DesignError(f"{path} gives {ROW} as {value:g}, which is not a positive sigma")
    return value


def ratio(simulated_mv, estimate_mv):
    """Simulated sigma over the hand estimate, which must lie in BAND."""
    value = simulated_mv / estimate_mv
    if not BAND[0] <= value <= BAND[1]:
        raise design.DesignError(f"the simulated sigma {simulated_mv:.3g} mV is {value:.3f} times the hand "
                                 f"estimate {estimate_mv:.3g} mV, outside {BAND[0]:g} to {BAND[1]:g}")
    return value


def main():
    if len(sys.argv) > 2:
        print("usage: python -m aubsize.sizing.offset [VALUES_CSV]", file=sys.stderr)
        sys.exit(2)
    try:
        found = estimate()
        print(f"pair_mv = {found.pair_mv:.3f}")
        print(f"gm_over_id = {found.gm_over_id:.2f}")
        print(f"swing_v = {found.swing_v:.3f}")
        print(f"gain = {found.gain:.2f}")
        print(f"enable_mv = {found.enable_mv:.3f}")
        print(f"enable_input_mv = {found.enable_mv / found.gain:.3f}")
        print(f"reset_mv = {found.reset_mv:.3f}")
        print(f"reset_input_mv = {found.reset_mv / found.gain:.3f}")
        print(f"estimate_mv = {found.total_mv:.3f}")
        if len(sys.argv) == 2:
            simulated = simulated_sigma_mv(sys.argv[1])
            print(f"simulated_mv = {simulated:.3f}")
            print(f"ratio = {ratio(simulated, found.total_mv):.3f}")
    except (OSError, SpiceError, kit.KitError, devices.DeviceTableError, design.DesignError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
