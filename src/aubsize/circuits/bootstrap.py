import json
from dataclasses import dataclass
from pathlib import Path

from .. import design
from . import FINGER_MAX_UM, Mos, fingered, inverter, subcircuit

PORTS = ["IN", "TOP", "TRACK", "VDD", "VSS"]
CAPACITOR_MODEL = "cap_cmim"
INPUT_L_UM = 8.0
INPUT_W_PER_UM = 0.09


# SWITCH AND BOOST CAPACITOR
@dataclass(frozen=True)
class Switch:
    w_um: float
    l_um: float
    fingers: int
    boost_side_um: float


def drawn_switch(root=design.ROOT):
    path = Path(root) / "design" / "sizes.json"
    try:
        switch = json.loads(path.read_text())["switch"]
        return Switch(float(switch["w_um"]), float(switch["l_um"]), int(switch["fingers"]),
                      float(switch["boost_side_um"]))
    except FileNotFoundError:
        raise design.DesignError(f"{path} is missing; run aubsize size") from None
    except (KeyError, TypeError, ValueError, json.JSONDecodeError) as error:
        raise design.DesignError(f"{path} names no sampling switch: {error}") from None


@dataclass(frozen=True)
class Capacitor:
    name: str
    top: str
    bottom: str
    side_um: float

    def card(self):
        return f"XC{self.name} {self.top} {self.bottom} {CAPACITOR_MODEL} w={self.side_um:g}u l={self.side_um:g}u"


def devices(switch=None):
    switch = switch or drawn_switch()
    w = switch.w_um
    if not w > 0 or not switch.l_um > 0 or switch.fingers < 1 or not switch.boost_side_um > 0:
        raise design.DesignError(f"the switch {switch} has a size that is not positive")

    # TIMING
    # discharge_bottom waits for the slow fall of track_delayed, so the gate is down before the
    # bottom plate falls. At the start of tracking it also waits for the slow rise, so that the
    # bottom plate is held at 0 V while pass lifts the gate, since the weak input device can't
    # hold it there. delay_load keeps the edges of hold from coupling track_delayed outside the
    # rails.
    parts = inverter("hold", "TRACK", "hold", wn=0.5, wp=1.0)
    parts.append(Mos("delay_n", "n", "track_delayed", "hold", "VSS", 0.15, 1.0))
    parts.append(Mos("delay_p", "p", "track_delayed", "hold", "VDD", 0.15, 0.5))
    parts.append(Mos("delay_load", "p", "VDD", "track_delayed", "VDD", 1.0, 1.0))
    parts += inverter("late", "track_delayed", "hold_late", wn=0.5, wp=1.0)

    # SWITCH
    parts.append(Mos("switch", "n", "IN", "gate", "TOP", w, switch.l_um, switch.fingers))

    # BOOST
    # charge_top also brings boost_top down to VDD as soon as the gate falls at the end of
    # tracking, which keeps every device on boost_top under 1.5 V.
    parts.append(fingered("charge_top", "p", "boost_top", "gate", "VDD", max(0.3, w / 4), bulk="boost_top"))
    parts.append(fingered("discharge_bottom", "n", "boost_bottom", "hold_late", "VSS", 0.5))

    # pass_off and pass_on hold pass_gate as a latch on the gate. pass_start sets it at the start
    # of tracking against the weak pass_off, and the gate pull-down resets it against pass.
    parts.append(fingered("pass", "p", "gate", "pass_gate", "boost_top", max(0.3, w / 8), bulk="boost_top"))
    parts.append(fingered("pass_off", "p", "pass_gate", "gate", "boost_top", 0.15, 0.5, bulk="boost_top"))
    parts.append(fingered("pass_start", "n", "pass_gate", "TRACK", "boost_bottom", 1.0))
    parts.append(fingered("pass_on", "n", "pass_gate", "gate", "boost_bottom", 0.15))

    # The input device is weak, so that the bottom plate and the gate rise over some 20 ns and
    # TOP follows a full-scale step through the switch with the gate less than 1.5 V above it.
    # Its ramp and the switch's charging of TOP both scale with the mobility, so the lead of the
    # gate over TOP holds across corners. A device that joins TOP to the bottom plate would take
    # charge from TOP after the switch opens, while the bottom plate falls with boost_top.
    parts.append(fingered("input", "n", "IN", "gate", "boost_bottom", max(0.15, round(w * INPUT_W_PER_UM, 2)), INPUT_L_UM))

    # GATE PULL-DOWN
    # relief_boost is no wider than relief, so that relief_high stays near boost_top - VDD while
    # the stack pulls the gate down.
    stack = max(0.5, w / 4)
    parts.append(fingered("relief_boost", "n", "gate", "boost_top", "relief_high", stack))
    parts.append(fingered("relief", "n", "relief_high", "VDD", "relief_low", stack))
    parts.append(fingered("discharge_gate", "n", "relief_low", "hold", "VSS", stack))
    parts.append(Capacitor("boost", "boost_top", "boost_bottom", switch.boost_side_um))
    return parts


def netlist(switch=None):
    return subcircuit("bootstrap", PORTS, devices(switch), "aubsize netlist bootstrap")
