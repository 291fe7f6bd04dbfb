import math
import re
import tempfile

from .. import design, kit
from ..circuits import MODELS
from ..circuits import comparator as circuit
from . import BOLTZMANN, ZERO_CELSIUS, devices, snap_up
from .spice import SpiceError, header, run

KIND = MODELS["n"]
RESET_LENGTH_UM = 0.13
TAIL_FLOOR_V = 0.1


class PairError(RuntimeError):
    pass


def noise(c_f, swing_v, gamma, gm_over_id, temp_c):
    """Input-referred rms noise of the integrating pair in volts, differential."""
    return math.sqrt(4 * BOLTZMANN * (temp_c + ZERO_CELSIUS) * gamma / (c_f * swing_v * gm_over_id))


def least_capacitance(target_v, swing_v, gamma, gm_over_id, temp_c):
    return 4 * BOLTZMANN * (temp_c + ZERO_CELSIUS) * gamma / (target_v ** 2 * swing_v * gm_over_id)


def _hottest(limits):
    corners = limits.get("corner", [])
    if not corners:
        raise PairError("the specification lists no corner")
    temp = max(corner["temp"] for corner in corners)
    hottest = [corner for corner in corners if corner["temp"] == temp]
    return temp, hottest


def _corner(table, process, temp, vdd, target_v, common_mode_v, settings):
    point = table.at_gm_over_id(KIND, process, temp, settings["pair_length_um"], settings["pair_gm_over_id"])
    tail_v = common_mode_v - point["vgs_v"]
    if tail_v < TAIL_FLOOR_V:
        raise PairError(f"at {process}, {temp:g} C the pair needs vgs = {point['vgs_v']:.3f} V at gm/id = "
                        f"{settings['pair_gm_over_id']:g} /V, which leaves the tail node at {tail_v:.3f} V, "
                        f"below {TAIL_FLOOR_V:g} V")

    # The reset device lets go with its gate at about one threshold, so read vth there.
    reset = table.point(KIND, process, temp, RESET_LENGTH_UM, 0.0)
    reset = table.point(KIND, process, temp, RESET_LENGTH_UM, reset["vth_v"])
    swing_v = vdd - reset["vth_v"]

    gamma = point["sid_a2_hz_um"] / (4 * BOLTZMANN * (temp + ZERO_CELSIUS) * point["gm_s_um"])
    c_min = least_capacitance(target_v, swing_v, gamma, point["gm_over_id_per_v"], temp)
    current = c_min * swing_v / (settings["integration_ns"] * 1e-9)
    return {"vgs_v": point["vgs_v"], "tail_v": tail_v, "gamma": gamma,
            "gm_over_id_per_v": point["gm_over_id_per_v"], "reset_vth_v": reset["vth_v"],
            "swing_v": swing_v, "c_min_ff": c_min * 1e15, "current_ua": current * 1e6,
            "w_needed_um": current / point["id_a_um"], "point": point}


def _noise_at(table, process, temp, width, length, figures, lsb_v):
    """Noise of a pair of another width on the same node, carrying the same current."""
    point = table.at_id(KIND, process, temp, length, figures["current_ua"] * 1e-6 / width)
    gamma = point["sid_a2_hz_um"] / (4 * BOLTZMANN * (temp + ZERO_CELSIUS) * point["gm_s_um"])
    value = noise(figures["c_min_ff"] * 1e-15, figures["swing_v"], gamma, point["gm_over_id_per_v"], temp)
    return {"vgs_v": point["vgs_v"], "gm_over_id_per_v": point["gm_over_id_per_v"], "gamma": gamma,
            "gm_s_um": point["gm_s_um"], "sid_a2_hz_um": point["sid_a2_hz_um"],
            "drain_ff": point["cdd_f_um"] * width * 1e15, "noise_uv": value * 1e6, "noise_lsb": value / lsb_v}


def size(choices=None, limits=None, table=None):
    """Input pair of the comparator from its noise target, at every process corner of the
    hottest temperature, the widest corner deciding the drawn width."""
    choices = design.choices() if choices is None else choices
    limits = design.limits() if limits is None else limits
    table = devices.load() if table is None else table
    settings = choices["comparator"]
    common_mode_v = choices["converter"]["common_mode_v"]
    lsb_v = design.lsb()
    target_v = settings["noise_lsb"] * lsb_v
    temp, hottest = _hottest(limits)

    # NOISE AND CURRENT AT EACH CORNER
    corners = {}
    for corner in hottest:
        corners[corner["process"]] = _corner(table, corner["process"], temp, corner["vdd"], target_v,
                                             common_mode_v, settings)
    worst = max(corners, key=lambda name: corners[name]["w_needed_um"])

    # FINGERS ON THE GRID
    fingers = settings["units_a_side"] * settings["fingers_a_unit"]
    finger = snap_up(max(corners[worst]["w_needed_um"] / fingers, kit.microns("nmos_minW")), kit.grid_um())
    if finger > kit.microns("nmos_maxW"):
        raise PairError(f"a finger of {finger:g} um is wider than the kit's {kit.microns('nmos_maxW'):g} um")
    width = round(finger * fingers, 6)

    for process, figures in corners.items():
        point = figures.pop("point")
        figures["drawn"] = _noise_at(table, process, temp, width, settings["pair_length_um"], figures, lsb_v)
        figures["hand"] = _noise_at(table, process, temp, circuit.HAND.w_um, circuit.HAND.l_um, figures, lsb_v)
        figures["id_a_um"] = point["id_a_um"]

    return {"target_uv": target_v * 1e6, "lsb_uv": lsb_v * 1e6, "temp_c": temp, "worst": worst,
            "l_um": settings["pair_length_um"], "units_a_side": settings["units_a_side"],
            "fingers_a_unit": settings["fingers_a_unit"], "finger_um": finger, "w_um": width,
            "hand": {"w_um": circuit.HAND.w_um, "l_um": circuit.HAND.l_um},
            "drawn": {"units_a_side": circuit.HAND.units_a_side, "fingers_a_unit": circuit.HAND.fingers_a_unit,
                      "finger_um": circuit.HAND.finger_um, "l_um": circuit.HAND.l_um},
            "corners": corners}


def density(sized, process=None):
    """Input-referred noise density of the drawn pair in V/sqrt(Hz) at its current, from the table."""
    drawn = sized["corners"][process or sized["worst"]]["drawn"]
    return math.sqrt(2 * drawn["sid_a2_hz_um"] * sized["w_um"]) / (drawn["gm_s_um"] * sized["w_um"])


def simulated_density(sized, process=None, frequency_hz=1e9):
    """Input-referred noise density of the drawn pair in V/sqrt(Hz) at its current, from an
    ngspice .noise run."""
    process = process or sized["worst"]
    figures = sized["corners"][process]
    drawn = figures["drawn"]
    common_mode_v = figures["vgs_v"] + figures["tail_v"]
    drain_v = common_mode_v - drawn["vgs_v"] + devices.VDS_V
    unit_w = sized["finger_um"] * sized["fingers_a_unit"]
    lines = ["* input pair noise, written by aubsize", header(process, sized["temp_c"])]
    for side, gate in (("p", "inp"), ("n", "inn")):
        lines += [f"X{side}{k} d{side} {gate} tail 0 {KIND} w={unit_w:g}u l={sized['l_um']:g}u "
                  f"ng={sized['fingers_a_unit']}" for k in range(sized["units_a_side"])]
        lines += [f"vd{side} d{side} 0 {drain_v:g}", f"h{side} o{side} 0 vd{side} 1"]
    lines += [f"itail tail 0 {2 * figures['current_ua'] * 1e-6:g}", f"vcm inn 0 {common_mode_v:g}",
              "vin inp inn dc 0 ac 1",
              ".control", "set num_threads=1", f"noise v(op,on) vin lin 1 {frequency_hz:g} {frequency_hz:g}",
              "setplot noise1", "print inoise_spectrum", ".endc", ".end", ""]
    with tempfile.TemporaryDirectory() as folder:
        output = run("\n".join(lines), folder)
    match = re.search(r"inoise_spectrum\s*=\s*(\S+)", output)
    if not match:
        raise SpiceError("ngspice printed no input-referred noise of the pair")
    return float(match.group(1))


def main():
    import sys

    try:
        sized = size()
    except (devices.DeviceTableError, PairError, design.DesignError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"target_uv = {sized['target_uv']:.1f}")
    print(f"worst = {sized['worst']}")
    print(f"finger_um = {sized['finger_um']:.3f}")
    print(f"w_um = {sized['w_um']:.3f}")
    for process, figures in sized["corners"].items():
        for name, value in figures.items():
            if isinstance(value, dict):
                for inner, number in value.items():
                    print(f"{process}.{name}.{inner} = {number:.4g}")
            else:
                print(f"{process}.{name} = {value:.4g}")


if __name__ == "__main__":
    main()
