import math
import re
import tempfile
from pathlib import Path

from .. import design, kit
from ..circuits import MODELS
from ..circuits import comparator as circuit
from ..kit import snap_up
from ..spice import SpiceError, bench, header, run
from ..tables import MeasurementError, read_table
from . import BOLTZMANN, ZERO_CELSIUS, decision, devices, mismatch

KIND = MODELS["n"]
RESET_LENGTH_UM = 0.13
TAIL_FLOOR_V = 0.1
COST_ROWS = ("decision_ns", "energy_fj")
SPEED = {"ss": 0, "tt": 1, "ff": 2}

NODE_STEPS = 20
NODE_TOLERANCE = 1e-6

# The kit's PCell draws no contacts on a finger under 0.3 um that is not a multiple of
# 0.01 um, so the offset pair's fingers are drawn on that step rather than the 5 nm grid.
FINGER_STEP_UM = 0.01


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


def _reset_threshold(table, process, temp):
    """The reset device lets go with its gate at about one threshold, so vth is read there."""
    reset = table.point(KIND, process, temp, RESET_LENGTH_UM, 0.0)
    return table.point(KIND, process, temp, RESET_LENGTH_UM, reset["vth_v"])["vth_v"]


def _gamma(point, temp):
    return point["sid_a2_hz_um"] / (4 * BOLTZMANN * (temp + ZERO_CELSIUS) * point["gm_s_um"])


def _corner(table, process, temp, vdd, target_v, common_mode_v, settings):
    point = table.at_gm_over_id(KIND, process, temp, settings["pair_length_um"], settings["pair_gm_over_id"])
    tail_v = common_mode_v - point["vgs_v"]
    if tail_v < TAIL_FLOOR_V:
        raise PairError(f"at {process}, {temp:g} C the pair needs vgs = {point['vgs_v']:.3f} V at gm/id = "
                        f"{settings['pair_gm_over_id']:g} /V, which leaves the tail node at {tail_v:.3f} V, "
                        f"below {TAIL_FLOOR_V:g} V")

    reset_vth = _reset_threshold(table, process, temp)
    swing_v = vdd - reset_vth

    gamma = _gamma(point, temp)
    c_min = least_capacitance(target_v, swing_v, gamma, point["gm_over_id_per_v"], temp)
    current = c_min * swing_v / (settings["integration_ns"] * 1e-9)
    return {"vgs_v": point["vgs_v"], "tail_v": tail_v, "gamma": gamma,
            "gm_over_id_per_v": point["gm_over_id_per_v"], "reset_vth_v": reset_vth,
            "swing_v": swing_v, "c_min_ff": c_min * 1e15, "current_ua": current * 1e6,
            "w_needed_um": current / point["id_a_um"], "point": point}


def _noise_at(table, process, temp, width, length, figures, lsb_v):
    """Noise of a pair of another width on the same node, carrying the same current."""
    point = table.at_id(KIND, process, temp, length, figures["current_ua"] * 1e-6 / width)
    gamma = _gamma(point, temp)
    value = noise(figures["c_min_ff"] * 1e-15, figures["swing_v"], gamma, point["gm_over_id_per_v"], temp)
    return {"vgs_v": point["vgs_v"], "gm_over_id_per_v": point["gm_over_id_per_v"], "gamma": gamma,
            "gm_s_um": point["gm_s_um"], "sid_a2_hz_um": point["sid_a2_hz_um"],
            "drain_ff": point["cdd_f_um"] * width * 1e15, "noise_uv": value * 1e6, "noise_lsb": value / lsb_v}


def _pair(table, corners, temp, pair, coefficient, lsb_v):
    """Geometry, offset sigma and noise estimate of one input pair on the sized node."""
    noise = {process: _noise_at(table, process, temp, pair.w_um, pair.l_um, figures, lsb_v)
             for process, figures in corners.items()}
    worst = max(noise, key=lambda process: noise[process]["noise_lsb"])
    return {"units_a_side": pair.units_a_side, "fingers_a_unit": pair.fingers_a_unit,
            "finger_um": pair.finger_um, "l_um": pair.l_um, "w_um": pair.w_um, "area_um2": pair.area_um2,
            "offset_sigma_mv": mismatch.pair_sigma_v(coefficient, pair.area_um2) * 1e3,
            "noise_lsb": noise[worst]["noise_lsb"], "noise_worst": worst, "corners": noise}


def offset_pair(settings, area_um2, length_um):
    """Pair of the design's units and fingers with at least area_um2 of gate a side at length_um,
    each finger rounded up to the finger step."""
    if length_um < kit.microns("nmos_minL"):
        raise PairError(f"L = {length_um:g} um is shorter than the kit's {kit.microns('nmos_minL'):g} um")
    fingers = settings["units_a_side"] * settings["fingers_a_unit"]
    finger = snap_up(max(area_um2 / length_um / fingers, kit.microns("nmos_minW")), FINGER_STEP_UM)
    if finger * settings["fingers_a_unit"] > kit.microns("nmos_maxW"):
        raise PairError(f"a unit of {settings['fingers_a_unit']} fingers of {finger:g} um is wider than the kit's "
                        f"{kit.microns('nmos_maxW'):g} um")
    return circuit.InputPair(settings["units_a_side"], settings["fingers_a_unit"], finger, length_um)


def size(choices=None, limits=None, table=None):
    """Input pair of the comparator from its noise target, at every process corner of the
    hottest temperature, the widest corner deciding the width, and the pair of the offset aim."""
    choices = design.choices() if choices is None else choices
    limits = design.limits() if limits is None else limits
    table = devices.load() if table is None else table
    settings = choices["comparator"]
    common_mode_v = choices["converter"]["common_mode_v"]
    lsb_v = design.lsb()
    target_v = settings["noise_lsb"] * lsb_v
    temp, hottest = _hottest(limits)
    coefficient = mismatch.threshold_coefficient(KIND)

    # NOISE AND CURRENT AT EACH CORNER
    corners = {}
    for corner in hottest:
        corners[corner["process"]] = _corner(table, corner["process"], temp, corner["vdd"], target_v,
                                             common_mode_v, settings)
    worst = max(corners, key=lambda name: corners[name]["w_needed_um"])
    for figures in corners.values():
        figures["id_a_um"] = figures.pop("point")["id_a_um"]

    # NOISE PAIR, FINGERS ON THE GRID
    fingers = settings["units_a_side"] * settings["fingers_a_unit"]
    finger = snap_up(max(corners[worst]["w_needed_um"] / fingers, kit.microns("nmos_minW")), kit.grid_um())
    if finger > kit.microns("nmos_maxW"):
        raise PairError(f"a finger of {finger:g} um is wider than the kit's {kit.microns('nmos_maxW'):g} um")
    noise_pair = circuit.InputPair(settings["units_a_side"], settings["fingers_a_unit"], finger,
                                   settings["pair_length_um"])

    # OFFSET PAIR AND ITS LENGTH STUDY
    aim_v = design.spec_max(limits, "offset_sigma_mv") * 1e-3
    area = mismatch.pair_area_um2(coefficient, aim_v)
    lengths = sorted({settings["offset_length_um"], *settings["offset_lengths_studied"]})
    study = [offset_pair(settings, area, length) for length in lengths]
    offset = _pair(table, corners, temp, study[lengths.index(settings["offset_length_um"])], coefficient, lsb_v)
    offset.update(aim_mv=aim_v * 1e3, area_needed_um2=area, lengths=[
        {"l_um": pair.l_um, "finger_um": pair.finger_um, "w_um": pair.w_um, "area_um2": pair.area_um2,
         "offset_sigma_mv": mismatch.pair_sigma_v(coefficient, pair.area_um2) * 1e3} for pair in study])

    return {"target_uv": target_v * 1e6, "lsb_uv": lsb_v * 1e6, "temp_c": temp, "worst": worst,
            "units_a_side": settings["units_a_side"], "fingers_a_unit": settings["fingers_a_unit"],
            "corners": corners,
            "noise": _pair(table, corners, temp, noise_pair, coefficient, lsb_v),
            "offset": offset,
            "hand": _pair(table, corners, temp, circuit.HAND, coefficient, lsb_v)}


# COST OF A PAIR
def cost_corners(limits):
    """The slow-cold corner, which sets the decision time, and the fast-hot one, which sets the energy."""
    corners = limits.get("corner", [])
    if not corners:
        raise PairError("the specification lists no corner")
    unknown = sorted({corner["process"] for corner in corners} - set(SPEED))
    if unknown:
        raise PairError(f"no speed is known for process {', '.join(unknown)}")
    slow = min(corners, key=lambda corner: (SPEED[corner["process"]], corner["temp"], corner["vdd"]))
    fast = max(corners, key=lambda corner: (SPEED[corner["process"]], corner["temp"], corner["vdd"]))
    return slow, fast


def wiring(settings):
    """Energy and time that extraction adds to a schematic decision, and the wiring of each
    integrator node, from the design file."""
    names = {"energy_fj": "wiring_energy_fj", "time_ratio": "wiring_time_ratio",
             "integrator_ff": "integrator_wiring_ff"}
    added = {key: settings.get(name) for key, name in names.items()}
    for key, value in added.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise PairError(f"design/sar_adc.toml gives [comparator] {names[key]} as {value!r}, which is not a number")
    if added["energy_fj"] < 0 or added["time_ratio"] < 1 or added["integrator_ff"] < 0:
        raise PairError(f"extraction adds wiring, so wiring_energy_fj = {added['energy_fj']:g} and "
                        f"integrator_wiring_ff = {added['integrator_ff']:g} must not be negative and "
                        f"wiring_time_ratio = {added['time_ratio']:g} not below 1")
    return added


def schematic_run(pair, corner):
    """Figures of the decision bench on the schematic comparator with this pair, at one corner."""
    with tempfile.TemporaryDirectory() as folder:
        netlist = Path(folder) / "comparator.spice"
        netlist.write_text(circuit.netlist(pair))
        bench(decision.deck(), netlist, folder, corner["process"], corner["temp"], corner["vdd"])
        try:
            data = read_table(Path(folder) / decision.TABLE, decision.COLUMNS)
            return decision.measure(data, corner["vdd"], decision.timing()[0] * 1e-9)
        except MeasurementError as error:
            raise PairError(f"the decision bench of the pair {pair} at {corner['name']}: {error}") from None


def estimate(pair, limits, added, run=schematic_run):
    """Decision time and energy of the extracted comparator with this pair, estimated from
    the schematic and the wiring that extraction added to the hand pair."""
    slow, fast = cost_corners(limits)
    timed, spent = run(pair, slow), run(pair, fast)
    for corner, figures in ((slow, timed), (fast, spent)):
        if figures["sense_ok"] != 1:
            raise PairError(f"the schematic comparator with the pair {pair} decides the wrong way at {corner['name']}")
    return {"schematic": {"time_corner": slow["name"], "decision_ns": timed["decision_ns"],
                          "energy_corner": fast["name"], "energy_fj": spent["energy_fj"]},
            "decision_ns": timed["decision_ns"] * added["time_ratio"],
            "energy_fj": spent["energy_fj"] + added["energy_fj"]}


# DRAWN COMPARATOR AT EVERY CORNER
def node_devices(pair):
    """(device, terminal, vgs) of each device on the integrator node stage1_p apart from the
    input pair, in the state it holds while the node integrates down from VDD: CLK high turns
    the precharge PMOS off, and the node on a gate keeps an NMOS on and a PMOS off. vgs is a
    fraction of VDD."""
    found = []
    for mos in circuit.devices(pair):
        if mos.gate in ("INP", "INN"):
            continue
        if mos.gate == "stage1_p":
            found.append((mos, "gate", 1.0 if mos.kind == "n" else 0.0))
        elif "stage1_p" in (mos.drain, mos.source):
            found.append((mos, "drain", 0.0))
    return found


def drawn_noise(table, corner, pair, integration_ns, wiring_f, lsb_v):
    """Noise of the input pair alone on the drawn comparator's integrator node at one corner.

    The node holds its wiring and the device capacitances of the table. The pair carries the
    current that takes that node down by VDD less the reset threshold in integration_ns, as the
    sizing gives the noise pair. The pair's drain capacitance moves with its bias, so the node
    and the current are solved together."""
    process, temp, vdd = corner["process"], corner["temp"], corner["vdd"]
    swing_v = vdd - _reset_threshold(table, process, temp)
    devices_f = 0.0
    for mos, terminal, share in node_devices(pair):
        point = table.point(mos.model, process, temp, mos.l, share * vdd)
        devices_f += point["cgg_f_um" if terminal == "gate" else "cdd_f_um"] * mos.w

    node_f = wiring_f + devices_f
    for _ in range(NODE_STEPS):
        current = node_f * swing_v / (integration_ns * 1e-9)
        point = table.at_id(KIND, process, temp, pair.l_um, current / pair.w_um)
        drain_f = point["cdd_f_um"] * pair.w_um
        settled = abs(wiring_f + devices_f + drain_f - node_f) <= NODE_TOLERANCE * node_f
        node_f = wiring_f + devices_f + drain_f
        if settled:
            break
    else:
        raise PairError(f"the integrator node of the drawn pair at {corner['name']} did not settle in {NODE_STEPS} steps")

    gamma = _gamma(point, temp)
    value = noise(node_f, swing_v, gamma, point["gm_over_id_per_v"], temp)
    return {"wiring_ff": wiring_f * 1e15, "devices_ff": (devices_f + drain_f) * 1e15, "node_ff": node_f * 1e15,
            "swing_v": swing_v, "current_ua": current * 1e6, "vgs_v": point["vgs_v"],
            "gm_over_id_per_v": point["gm_over_id_per_v"], "gamma": gamma,
            "noise_uv": value * 1e6, "noise_lsb": value / lsb_v}


def drawn_corners(pair, choices, limits, added, table=None, run=schematic_run):
    """Noise, decision time and energy of the drawn comparator at every corner of the specification."""
    table = devices.load() if table is None else table
    corners = limits.get("corner", [])
    if not corners:
        raise PairError("the specification lists no corner")
    integration_ns = choices["comparator"]["integration_ns"]
    lsb_v = design.lsb()
    rows = []
    for corner in corners:
        figures = run(pair, corner)
        if figures["sense_ok"] != 1:
            raise PairError(f"the schematic comparator with the pair {pair} decides the wrong way at {corner['name']}")
        rows.append({"name": corner["name"], "process": corner["process"], "temp_c": corner["temp"],
                     **drawn_noise(table, corner, pair, integration_ns, added["integrator_ff"] * 1e-15, lsb_v),
                     "schematic_decision_ns": figures["decision_ns"], "schematic_energy_fj": figures["energy_fj"],
                     "decision_ns": figures["decision_ns"] * added["time_ratio"],
                     "energy_fj": figures["energy_fj"] + added["energy_fj"]})
    return rows


# CHOICE OF THE DRAWN PAIR
def own_rows(configuration):
    """Max of the comparator's own rows that the drawn pair must hold."""
    return {name: design.spec_max(configuration, name) for name in COST_ROWS}


def choose(pairs, rows):
    """The larger of two pairs by gate area if its estimated time and energy hold the rows,
    else the other."""
    if len(pairs) != 2:
        raise PairError(f"the choice is between two pairs, not {len(pairs)}")

    def misses(name):
        return [f"{row} of {pairs[name][row]:.4g} past its max of {rows[row]:g}"
                for row in COST_ROWS if not pairs[name][row] <= rows[row]]

    larger, other = sorted(pairs, key=lambda name: pairs[name]["area_um2"], reverse=True)
    if not misses(larger):
        drawn, reason = larger, "the larger pair by gate area, with its estimates inside decision_ns and energy_fj"
    elif not misses(other):
        drawn, reason = other, f"the {larger} pair has an estimated {' and '.join(misses(larger))}"
    else:
        raise PairError(f"neither pair holds the comparator's own rows: the {larger} pair has "
                        f"{' and '.join(misses(larger))}, the {other} pair {' and '.join(misses(other))}")
    keys = ("units_a_side", "fingers_a_unit", "finger_um", "l_um", "w_um", "area_um2", "noise_lsb",
            "offset_sigma_mv", "decision_ns", "energy_fj")
    return {"pair": drawn, "reason": reason, **{key: pairs[drawn][key] for key in keys}}


def input_pair(entry):
    return circuit.InputPair(entry["units_a_side"], entry["fingers_a_unit"], entry["finger_um"], entry["l_um"])


def density(sized, process=None):
    """Input-referred noise density of the noise pair in V/sqrt(Hz) at its current, from the table."""
    pair = sized["noise"]
    figures = pair["corners"][process or sized["worst"]]
    return math.sqrt(2 * figures["sid_a2_hz_um"] * pair["w_um"]) / (figures["gm_s_um"] * pair["w_um"])


def simulated_density(sized, process=None, frequency_hz=1e9):
    """Input-referred noise density of the noise pair in V/sqrt(Hz) at its current, from an
    ngspice .noise run."""
    process = process or sized["worst"]
    figures = sized["corners"][process]
    pair = sized["noise"]
    common_mode_v = figures["vgs_v"] + figures["tail_v"]
    drain_v = common_mode_v - pair["corners"][process]["vgs_v"] + devices.VDS_V
    unit_w = pair["finger_um"] * pair["fingers_a_unit"]
    lines = ["* input pair noise, written by aubsize", header(process, sized["temp_c"])]
    for side, gate in (("p", "inp"), ("n", "inn")):
        lines += [f"X{side}{k} d{side} {gate} tail 0 {KIND} w={unit_w:g}u l={pair['l_um']:g}u "
                  f"ng={pair['fingers_a_unit']}" for k in range(pair["units_a_side"])]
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
    except (devices.DeviceTableError, PairError, design.DesignError, kit.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"target_uv = {sized['target_uv']:.1f}")
    print(f"worst = {sized['worst']}")
    for process, figures in sized["corners"].items():
        for name, value in figures.items():
            print(f"{process}.{name} = {value:.4g}")
    for name in ("noise", "offset", "hand"):
        pair = sized[name]
        for key in ("finger_um", "l_um", "w_um", "area_um2", "offset_sigma_mv", "noise_lsb"):
            print(f"{name}.{key} = {pair[key]:.4g}")


if __name__ == "__main__":
    main()
