import math
import sys
from dataclasses import dataclass

from .. import design, kit
from ..circuits import comparator as circuit
from ..spice import SpiceError
from . import devices, mismatch
from .comparator import _integrator

CORNER = "tt_27"


@dataclass
class Estimate:
    pair_mv: float
    enable_mv: float
    gm_over_id: float
    drop_v: float

    @property
    def gain(self):
        return self.gm_over_id * self.drop_v

    @property
    def total_mv(self):
        return math.hypot(self.pair_mv, self.enable_mv / self.gain)


def spec_corner(name):
    for corner in design.limits().get("corner", []):
        if corner["name"] == name:
            return corner
    raise design.DesignError(f"the specification has no corner {name}")


def pelgrom_mv(devices):
    """Offset sigma in mV of a mirrored pair whose one side is these devices."""
    models = {mos.model for mos in devices}
    if len(models) != 1:
        raise design.DesignError(f"a side of a pair mixes the models {', '.join(sorted(models))}")
    area = sum(mos.w * mos.l for mos in devices)
    return mismatch.pair_sigma_v(mismatch.threshold_coefficient(models.pop()), area) * 1e3


def estimate(corner_name=CORNER, table=None):
    """Input offset sigma of the comparator from threshold mismatch.

    The input pair adds its own Pelgrom sigma. The enable PMOS of the latch have their gates
    on the integrator nodes, and the latch takes over once those nodes have fallen by one PMOS
    threshold, where the enable devices start to feed the latch nodes. The enable pair's
    mismatch is divided by the integrator gain up to then, the drawn pair's gm/Id at its
    evaluation bias times that drop.
    """
    corner = spec_corner(corner_name)
    process, temp = corner["process"], corner["temp"]
    table = devices.load() if table is None else table
    enable = next(mos for mos in circuit.devices() if mos.name == "enable_p")
    current, transconductance, _ = _integrator(process, temp)
    point = table.point(enable.model, process, temp, enable.l, 0.0)
    point = table.point(enable.model, process, temp, enable.l, point["vth_v"])
    return Estimate(pair_mv=pelgrom_mv(circuit.input_units("p", circuit.drawn_pair())),
                    enable_mv=pelgrom_mv([enable]), gm_over_id=transconductance / current,
                    drop_v=point["vth_v"])


def lines(found):
    return [f"pair_mv = {found.pair_mv:.3f}",
            f"gm_over_id = {found.gm_over_id:.2f}",
            f"drop_v = {found.drop_v:.3f}",
            f"gain = {found.gain:.2f}",
            f"enable_mv = {found.enable_mv:.3f}",
            f"enable_input_mv = {found.enable_mv / found.gain:.3f}",
            f"estimate_mv = {found.total_mv:.3f}"]


def main():
    try:
        print("\n".join(lines(estimate())))
    except (OSError, SpiceError, kit.KitError, devices.DeviceTableError, design.DesignError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
