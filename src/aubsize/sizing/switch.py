import math
import tempfile
from dataclasses import dataclass
from functools import cached_property, lru_cache
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline, RectBivariateSpline

from .. import design, kit
from ..model import coherent
from ..model.spectrum import measure
from ..circuits import MODELS
from ..kit import snap_up
from ..spice import header, operating_point, run
from . import capacitor

MODEL = MODELS["n"]
SUPPLY_V = 1.2
TYPICAL = ("tt", 27)
SWEEP_STEP_V = 0.01
DRAIN_SPAN_V = 0.2
COLLOCATION = 4
NEWTON_STEPS = 50
NEWTON_TOLERANCE_V = 1e-12
MOST_WIDTH_UM = 200.0
REFERENCE_WIDTH_UM = 2.0
SEARCH_STEPS = 30
DEFAULT_SLOPE_DB = np.array([40.0, 20.0])
START_TIME_CONSTANTS = 40
STEPS_A_SAMPLE = 32
STEP_POINTS = 2000


class SwitchError(RuntimeError):
    pass


def fingers(width_um):
    """Gate fingers of a switch of this total width: one, unless a finger would be wider than
    the kit allows, then the fewest fingers of equal width on the grid."""
    widest = kit.microns("nmos_maxW")
    count = max(1, math.ceil(round(width_um / widest, 6)))
    finger = snap_up(width_um / count, kit.grid_um())
    return count, finger


# CHANNEL OF THE SWITCH
@dataclass(frozen=True)
class Channel:
    """Drain current of the switch against its input-side terminal vin and the drop vds from
    there to the capacitor side, with the gate at share * (vin + vdd) and the bulk at 0."""

    vin_v: np.ndarray
    vds_v: np.ndarray
    current_a: np.ndarray

    @cached_property
    def spline(self):
        return RectBivariateSpline(self.vin_v, self.vds_v, self.current_a, kx=3, ky=3)

    def current(self, vin, vds):
        return self.spline.ev(vin, vds)

    def conductance(self, vin, vds=0.0):
        return self.spline.ev(vin, vds, dy=1)


def _length(length_um):
    if length_um is None:
        length_um = _setting(design.choices(), "switch", "length_um")
    if not length_um >= kit.microns("nmos_minL") - 1e-9:
        raise SwitchError(f"a length of {length_um} um is shorter than the kit's {kit.rules()['nmos_minL']}")
    return length_um


def drawn(width_um):
    count, finger = fingers(width_um)
    return round(count * finger, 6)


def _card(name, width_um, length_um, drain, gate, source):
    count, finger = fingers(width_um)
    return f"X{name} {drain} {gate} {source} 0 {MODEL} w={count * finger:g}u l={length_um:g}u ng={count}"


@lru_cache(maxsize=None)
def _channel(width_um, length_um, corner, temp_c, vdd, share):
    points = round(vdd / SWEEP_STEP_V)
    drops = round(DRAIN_SPAN_V / SWEEP_STEP_V)
    deck = "\n".join([
        "* switch channel, written by aubsize", header(corner, temp_c),
        _card("1", width_um, length_um, "in", "gate", "top"),
        "vin in 0 0", f"bgate gate 0 v={share:.9g}*(v(in)+{vdd})", "vds in top 0",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        f"dc vin 0 {vdd} {SWEEP_STEP_V} vds {-DRAIN_SPAN_V} {DRAIN_SPAN_V} {SWEEP_STEP_V}",
        "wrdata channel.txt v(in,top) i(vds)", ".endc", ".end", ""])
    with tempfile.TemporaryDirectory() as folder:
        run(deck, folder)
        path = Path(folder) / "channel.txt"
        try:
            table = np.loadtxt(path, skiprows=1)
        except (OSError, ValueError) as error:
            raise SwitchError(f"the channel sweep wrote no readable table: {error}") from None

    vin = np.linspace(0.0, vdd, points + 1)
    vds = np.linspace(-DRAIN_SPAN_V, DRAIN_SPAN_V, 2 * drops + 1)
    if table.shape != (len(vin) * len(vds), 3) or not np.all(np.isfinite(table)):
        raise SwitchError(f"the channel sweep wrote a table of shape {table.shape}, not "
                          f"{len(vin) * len(vds)} rows of 3 finite numbers")
    # The vin sweep is the inner loop of the nested dc sweep.
    if not (np.allclose(table[:, 0], np.tile(vin, len(vds)), atol=1e-9)
            and np.allclose(table[:, 1], np.repeat(vds, len(vin)), atol=1e-9)):
        raise SwitchError("the channel sweep did not step vin and vds in the expected order")

    # The current through vds flows from the capacitor side back to the input side.
    current = -table[:, 2].reshape(len(vds), len(vin)).T
    channel = Channel(vin, vds, current)
    for array in (vin, vds, current):
        array.setflags(write=False)
    return channel


def _share(share):
    if not (math.isfinite(share) and 0.5 < share <= 1):
        raise SwitchError(f"the boost share {share} must lie above 0.5 and at most 1")
    return float(share)


def channel(width_um, corner="tt", temp_c=27, length_um=None, vdd=SUPPLY_V, share=1.0):
    """Quasi-static current of the switch, one nested dc sweep of vin and vds in ngspice.

    share is the part of the boost that reaches the gate, C_boost / (C_boost + C_parasitic),
    where C_parasitic is what the gate and boost nodes see to fixed nets. The switch's own
    gate to channel capacitance moves with the input and takes no share."""
    return _channel(float(width_um), float(_length(length_um)), corner, float(temp_c), float(vdd), _share(share))


def resistance(width_um, corner="tt", temp_c=27, length_um=None, vdd=SUPPLY_V, share=1.0):
    """On-resistance over vin from 0 to vdd with the gate at share * (vin + vdd), bulk at 0
    and a vanishing drop."""
    table = channel(width_um, corner, temp_c, length_um, vdd, share)
    return table.vin_v.copy(), 1 / table.conductance(table.vin_v)


def gate_capacitance(width_um, corner="tt", temp_c=27, length_um=None, vdd=SUPPLY_V):
    """Gate capacitance in F of the switch turned on, drain, source and bulk at 0 and the gate at vdd."""
    circuit = "\n".join([_card("1", width_um, _length(length_um), "0", "gate", "0"), f"vgate gate 0 {vdd}"])

    # PSP leaves the overlap capacitances out of cgg, so add them.
    probes = {name: f"@n.x1.n{MODEL}[{name}]" for name in ("cgg", "cgsol", "cgdol")}
    return sum(operating_point(circuit, probes, corner, temp_c).values())


# COHERENT RECORDS
def record_sfdr_db(record, samples, periods):
    """SFDR of a coherent record of N samples over M periods."""
    return measure(record, periods, samples=samples).sfdr_db


def _check_input(amplitude_v_differential, common_mode_v, low_v, high_v):
    swing = amplitude_v_differential / 2
    if not (math.isfinite(swing) and swing > 0 and math.isfinite(common_mode_v)):
        raise SwitchError(f"the amplitude {amplitude_v_differential} V and common mode {common_mode_v} V "
                          "must be finite and the amplitude above 0")
    if common_mode_v - swing < low_v or common_mode_v + swing > high_v:
        raise SwitchError(f"each input swings from {common_mode_v - swing:.4g} V to {common_mode_v + swing:.4g} V, "
                          f"outside {low_v:g} V to {high_v:g} V")
    return swing


def _check_capacitance(capacitance_f, f_in_hz):
    if not (math.isfinite(capacitance_f) and capacitance_f > 0 and math.isfinite(f_in_hz) and f_in_hz > 0):
        raise SwitchError(f"the capacitance {capacitance_f} F and input frequency {f_in_hz} Hz "
                          "must be finite and above 0")


# FIRST-ORDER MODEL
def held_error(vin, ohm, capacitance_f, f_in_hz, amplitude_v_differential, common_mode_v, samples, periods):
    """Error of the differential held samples, held minus input, when each side tracks with
    the error R(vin) C dvin/dt of a switch of resistance ohm over vin."""
    coherent(samples, periods)
    vin = np.asarray(vin, dtype=float)
    ohm = np.asarray(ohm, dtype=float)
    if vin.ndim != 1 or vin.shape != ohm.shape or len(vin) < 4:
        raise SwitchError("the resistance table needs one row of at least 4 voltages and as many resistances")
    if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(ohm)) and np.all(ohm > 0)):
        raise SwitchError("the resistance table holds a value that is not finite or a resistance not above 0")
    if np.any(np.diff(vin) <= 0):
        raise SwitchError("the voltages of the resistance table do not rise")
    _check_capacitance(capacitance_f, f_in_hz)
    swing = _check_input(amplitude_v_differential, common_mode_v, vin[0], vin[-1])

    table = CubicSpline(vin, ohm)
    omega = 2 * math.pi * f_in_hz
    phase = 2 * np.pi * periods * np.arange(samples) / samples
    slope = -swing * omega * np.sin(phase)
    positive = table(common_mode_v + swing * np.cos(phase)) * capacitance_f * slope
    negative = table(common_mode_v - swing * np.cos(phase)) * capacitance_f * -slope
    return -(positive - negative)


def sfdr_db(vin, ohm, capacitance_f, f_in_hz, amplitude_v_differential, common_mode_v, samples, periods):
    """SFDR of the differential held samples in the first-order model."""
    error = held_error(vin, ohm, capacitance_f, f_in_hz, amplitude_v_differential, common_mode_v,
                       samples, periods)
    phase = 2 * np.pi * periods * np.arange(samples) / samples
    return record_sfdr_db(amplitude_v_differential * np.cos(phase) + error, samples, periods)


# TRACKING MODEL
@lru_cache(maxsize=None)
def _differentiation(points):
    """Spectral d/dtheta on an even number of points over one period."""
    step = 2 * np.pi / points
    offset = np.subtract.outer(np.arange(points), np.arange(points))
    matrix = np.zeros((points, points))
    off = offset != 0
    matrix[off] = 0.5 * (-1.0) ** offset[off] / np.tan(offset[off] * step / 2)
    matrix.setflags(write=False)
    return matrix


def _track(table, vin, capacitance_f, derivative):
    """Capacitor voltage in periodic steady state of C dvc/dt = I(vin, vin - vc)."""
    held = vin - capacitance_f * (derivative @ vin) / table.conductance(vin)
    widest = table.vds_v[-1]
    for _ in range(NEWTON_STEPS):
        drop = vin - held
        if np.max(np.abs(drop)) > widest:
            raise SwitchError(f"the switch drops up to {np.max(np.abs(drop)):.3g} V while tracking, beyond the "
                              f"{widest:g} V of its channel table")
        residual = capacitance_f * (derivative @ held) - table.current(vin, drop)
        jacobian = capacitance_f * derivative + np.diag(table.conductance(vin, drop))
        step = np.linalg.solve(jacobian, -residual)
        held = held + step
        if np.max(np.abs(step)) < NEWTON_TOLERANCE_V:
            return held
    raise SwitchError(f"the tracking solution did not settle in {NEWTON_STEPS} Newton steps")


def tracking_error(table, capacitance_f, f_in_hz, amplitude_v_differential, common_mode_v, samples, periods):
    """Error of the differential held samples, held minus input, with both capacitors tracking
    through the channel of the switch to all orders of 2 pi f Ron C.

    The solution is periodic over one input period, so it is solved by collocation on
    COLLOCATION * N points and read at the N phases of the coherent record."""
    coherent(samples, periods)
    _check_capacitance(capacitance_f, f_in_hz)
    swing = _check_input(amplitude_v_differential, common_mode_v, table.vin_v[0], table.vin_v[-1])
    points = COLLOCATION * samples
    derivative = 2 * math.pi * f_in_hz * _differentiation(points)
    phase = 2 * np.pi * np.arange(points) / points
    sides = [_track(table, common_mode_v + sign * swing * np.cos(phase), capacitance_f, derivative)
             for sign in (1, -1)]
    error = sides[0] - sides[1] - amplitude_v_differential * np.cos(phase)
    return error[COLLOCATION * (periods * np.arange(samples) % samples)]


def tracking_sfdr_db(table, capacitance_f, f_in_hz, amplitude_v_differential, common_mode_v, samples, periods):
    error = tracking_error(table, capacitance_f, f_in_hz, amplitude_v_differential, common_mode_v,
                           samples, periods)
    phase = 2 * np.pi * periods * np.arange(samples) / samples
    return record_sfdr_db(amplitude_v_differential * np.cos(phase) + error, samples, periods)


# SETTLING
def settle_error_lsb(ohm, capacitance_f, tracking_s, step_v, lsb_v):
    """What is left of a step at the end of tracking through a resistance ohm, in LSB."""
    for name, value in (("resistance", ohm), ("capacitance", capacitance_f), ("tracking time", tracking_s),
                        ("step", step_v), ("LSB", lsb_v)):
        if not (math.isfinite(value) and value > 0):
            raise SwitchError(f"the {name} must be finite and above 0, not {value}")
    return step_v / lsb_v * math.exp(-tracking_s / (ohm * capacitance_f))


# TRANSIENT OF THE SWITCH
def _transient(lines, name, what):
    """Time and one value from the wrdata file of a deck."""
    with tempfile.TemporaryDirectory() as folder:
        run("\n".join(lines), folder)
        try:
            table = np.loadtxt(Path(folder) / name)
        except (OSError, ValueError) as error:
            raise SwitchError(f"the {what} transient wrote no readable table: {error}") from None
    if table.ndim != 2 or table.shape[1] != 2 or not np.all(np.isfinite(table)):
        raise SwitchError(f"the {what} transient wrote a garbled table")
    return table


def simulated_error(width_um, capacitance_f, f_in_hz, amplitude_v_differential, common_mode_v, samples, periods,
                    corner="tt", temp_c=27, length_um=None, vdd=SUPPLY_V):
    """Error of the differential held samples from an ngspice transient of two switches kept
    on, their gates at vin + vdd, each loading a plain capacitor."""
    coherent(samples, periods)
    _check_capacitance(capacitance_f, f_in_hz)
    swing = _check_input(amplitude_v_differential, common_mode_v, 0.0, vdd)
    length_um = _length(length_um)
    period = 1 / f_in_hz

    # Start with the capacitors at the input and let the tracking error build up for
    # START_TIME_CONSTANTS of the slowest time constant before the sampled period.
    _, ohm = resistance(width_um, corner, temp_c, length_um, vdd)
    start = math.ceil(START_TIME_CONSTANTS * ohm.max() * capacitance_f / period)
    step = period / (samples * STEPS_A_SAMPLE)
    lines = ["* switch tracking, written by aubsize", header(corner, temp_c)]
    for side, sign in (("p", 1), ("n", -1)):
        lines += [_card(side, width_um, length_um, f"in_{side}", f"gate_{side}", f"top_{side}"),
                  f"vin_{side} in_{side} 0 sin({common_mode_v} {sign * swing} {f_in_hz} 0 0 90)",
                  f"bgate_{side} gate_{side} 0 v=v(in_{side})+{vdd}",
                  f"c{side} top_{side} 0 {capacitance_f}"]
    lines += [f".ic v(top_p)={common_mode_v + swing} v(top_n)={common_mode_v - swing}",
              ".options reltol=1e-6 abstol=1e-15 vntol=1e-10 chgtol=1e-20",
              ".control", "set num_threads=1", "set wr_singlescale",
              f"tran {step} {(start + 1) * period} 0 {step}",
              "wrdata track.txt v(top_p,top_n)", ".endc", ".end", ""]
    table = _transient(lines, "track.txt", "tracking")

    # ngspice repeats a time point at a breakpoint, so keep the first of each.
    time, value = table[:, 0], table[:, 1]
    keep = np.concatenate([[True], np.diff(time) > 0])
    instants = start * period + period * (periods * np.arange(samples) % samples) / samples
    if instants[-1] > time[-1]:
        raise SwitchError("the tracking transient stopped before the last sample")
    phase = 2 * np.pi * periods * np.arange(samples) / samples
    return CubicSpline(time[keep], value[keep])(instants) - amplitude_v_differential * np.cos(phase)


# FULL-SCALE STEP
def step_error(width_um, capacitance_f, tracking_s, follow_v, corner="tt", temp_c=27, length_um=None,
               vdd=SUPPLY_V, share=1.0):
    """Differential error at the end of tracking after a full-scale step, each capacitor
    starting at the other side's input, from an ngspice transient of two switches.

    Each gate is held at most follow_v above the capacitor side, as a bootstrap whose gate
    rises no faster than the capacitor follows, and at most at share * (vin + vdd)."""
    for name, value in (("capacitance", capacitance_f), ("tracking time", tracking_s), ("gate lead", follow_v)):
        if not (math.isfinite(value) and value > 0):
            raise SwitchError(f"the {name} must be finite and above 0, not {value}")
    length_um = _length(length_um)
    share = _share(share)
    step = tracking_s / STEP_POINTS
    lines = ["* switch step, written by aubsize", header(corner, temp_c)]
    for side, level in (("p", vdd), ("n", 0.0)):
        lines += [_card(side, width_um, length_um, f"in_{side}", f"gate_{side}", f"top_{side}"),
                  f"vin_{side} in_{side} 0 {level}",
                  f"bgate_{side} gate_{side} 0 v=min({share:.9g}*(v(in_{side})+{vdd}), v(top_{side})+{follow_v})",
                  f"c{side} top_{side} 0 {capacitance_f}"]
    lines += [f".ic v(top_p)=0 v(top_n)={vdd}",
              ".options reltol=1e-6 abstol=1e-15 vntol=1e-10 chgtol=1e-20",
              ".control", "set num_threads=1", "set wr_singlescale",
              f"tran {step} {tracking_s} 0 {step} uic",
              f"let error = v(top_p) - v(top_n) - {vdd}", "wrdata step.txt error", ".endc", ".end", ""]
    table = _transient(lines, "step.txt", "step")
    if abs(table[-1, 0] - tracking_s) > step:
        raise SwitchError(f"the step transient stopped at {table[-1, 0]:.4g} s, not {tracking_s:.4g} s")
    return table[-1, 1]


# SIZING
@dataclass(frozen=True)
class Target:
    capacitance_f: float
    f_in_hz: float
    amplitude_v: float
    common_mode_v: float
    samples: int
    periods: int
    tracking_s: float
    step_v: float
    lsb_v: float
    sfdr_db: float
    settle_lsb: float
    length_um: float
    corners: tuple
    boost_ratio: float
    boost_share: float
    parasitic_f: float
    gate_lead_v: float


def _setting(choices, section, key):
    try:
        return choices[section][key]
    except (KeyError, TypeError):
        raise SwitchError(f"the design choices have no [{section}] {key}") from None


def target(choices=None, limits=None, *, sampled_capacitance_f):
    """What the switch must meet, from the design choices and the corners of the limits."""
    choices = design.choices() if choices is None else choices
    limits = design.limits() if limits is None else limits
    corners = tuple((corner["name"], corner["process"], corner["temp"], corner["vdd"])
                    for corner in limits.get("corner", []))
    if not corners:
        raise SwitchError("the specification lists no corner")
    clock_hz = _setting(choices, "clock", "frequency_mhz") * 1e6
    samples = _setting(choices, "test_signal", "samples")
    periods = _setting(choices, "test_signal", "periods")
    rate_hz = clock_hz / _setting(choices, "clock", "cycles_per_conversion")
    lsb_v = design.lsb()
    full_scale_v = lsb_v * 2 ** _setting(choices, "converter", "bits")
    amplitude_v = full_scale_v / 2 * 10 ** (_setting(choices, "test_signal", "amplitude_dbfs") / 20)
    _check_capacitance(sampled_capacitance_f, rate_hz)
    try:
        tracking_s = design.tracking_s(choices.get("clock"))
    except design.DesignError as error:
        raise SwitchError(str(error)) from None
    return Target(capacitance_f=sampled_capacitance_f, f_in_hz=rate_hz * periods / samples,
                  amplitude_v=amplitude_v, common_mode_v=_setting(choices, "converter", "common_mode_v"),
                  samples=samples, periods=periods,
                  tracking_s=tracking_s,
                  step_v=full_scale_v, lsb_v=lsb_v, sfdr_db=_setting(choices, "switch", "sfdr_db"),
                  settle_lsb=_setting(choices, "switch", "settle_lsb"),
                  length_um=_length(_setting(choices, "switch", "length_um")), corners=corners,
                  boost_ratio=_setting(choices, "switch", "boost_ratio"),
                  boost_share=_share(_setting(choices, "switch", "boost_share")),
                  parasitic_f=_setting(choices, "switch", "boost_parasitic_ff") * 1e-15,
                  gate_lead_v=_setting(choices, "switch", "gate_lead_v"))


# BOOST CAPACITOR
@dataclass(frozen=True)
class Boost:
    gate_f: float
    side_um: float
    capacitance_f: float
    share: float


@lru_cache(maxsize=None)
def _gate_capacitance(width_um, length_um, corner, temp_c, vdd):
    return gate_capacitance(width_um, corner, temp_c, length_um, vdd)


def boost(width_um, goal):
    """The square boost capacitor of a switch of this width: boost_ratio times the switch's gate
    capacitance, and large enough against the parasitic of the gate and boost nodes that at
    least boost_share of the boost reaches the gate."""
    _, process, temp, vdd = _typical(goal)
    gate_f = _gate_capacitance(float(width_um), goal.length_um, process, float(temp), float(vdd))
    values = capacitor.kit_values()
    least_f = max(goal.boost_ratio * gate_f, goal.boost_share / (1 - goal.boost_share) * goal.parasitic_f)
    side = max(snap_up(math.sqrt(least_f / values["area_f_per_um2"]), kit.grid_um()), kit.microns("cmim_minLW"))
    drawn_f = side * side * values["area_f_per_um2"] + 4 * side * values["perimeter_f_per_um"]
    return Boost(gate_f, side, drawn_f, drawn_f / (drawn_f + goal.parasitic_f))


def _typical(goal):
    typical = [corner for corner in goal.corners if corner[1:3] == TYPICAL]
    if not typical:
        raise SwitchError(f"the specification has no {TYPICAL[0]} corner at {TYPICAL[1]} C")
    return typical[0]


def judge(width_um, goal):
    """Figures of a switch of this width at every corner of the goal, its gate driven by the
    boost capacitor that goes with the width."""
    share = boost(width_um, goal).share
    rows = []
    for name, process, temp, vdd in goal.corners:
        table = channel(width_um, process, temp, goal.length_um, vdd, share)
        ohm = 1 / table.conductance(table.vin_v)
        rows.append({
            "name": name, "process": process, "temp_c": temp,
            "ron_min_ohm": float(ohm.min()), "ron_max_ohm": float(ohm.max()),
            **{name: float(1 / table.conductance(v)) for name, v in
               (("ron_at_0v_ohm", 0.0), ("ron_at_common_mode_ohm", goal.common_mode_v), ("ron_at_vdd_ohm", vdd))},
            "sfdr_db": tracking_sfdr_db(table, goal.capacitance_f, goal.f_in_hz, goal.amplitude_v,
                                        goal.common_mode_v, goal.samples, goal.periods),
            "settle_error_lsb": settle_error_lsb(float(ohm.max()), goal.capacitance_f, goal.tracking_s,
                                                 goal.step_v, goal.lsb_v)})
    return rows


def margins_db(rows, goal):
    """Margin of every corner on SFDR and on the resistance that settles in time, in dB, all
    at least 0 where the switch meets the goal. Both grow nearly straight with log width."""
    settling_ohm = goal.tracking_s / (goal.capacitance_f * math.log(goal.step_v / (goal.lsb_v * goal.settle_lsb)))
    return np.array([[row["sfdr_db"] - goal.sfdr_db, 20 * math.log10(settling_ohm / row["ron_max_ohm"])]
                     for row in rows])


def _least_width(goal):
    """Least width on the grid whose every corner meets the goal.

    Each margin is extrapolated to 0 along log width through the two widths that bracket
    the answer, or through the widths tried so far, and the widest of those crossings inside
    the bracket is tried next."""
    grid = kit.grid_um()
    lowest = math.ceil(round(kit.microns("nmos_minW") / grid, 6))
    highest = round(MOST_WIDTH_UM / grid)
    found = {}

    def margins(steps):
        if steps not in found:
            found[steps] = margins_db(judge(drawn(steps * grid), goal), goal)
        return found[steps]

    steps = round(REFERENCE_WIDTH_UM / grid)
    for _ in range(SEARCH_STEPS):
        margins(steps)
        meeting = [k for k in found if found[k].min() >= 0]
        high = min(meeting, default=None)
        low = max((k for k in found if found[k].min() < 0 and (high is None or k < high)), default=None)
        if high is not None and (high == lowest or low == high - 1):
            return high * grid
        if high is None and steps == highest:
            raise SwitchError(f"no width up to {MOST_WIDTH_UM:g} um meets {goal.sfdr_db:g} dB SFDR and "
                              f"{goal.settle_lsb:g} LSB settling at every corner")

        # NEXT WIDTH
        tried = [k for k in (low, high) if k is not None]
        if len(tried) < 2:
            tried = sorted(found, key=lambda k: abs(math.log(k / steps)))[:2]
        if len(tried) == 2:
            a, b = (math.log10(k) for k in tried)
            slope = (found[tried[1]] - found[tried[0]]) / (b - a)
        else:
            slope = np.zeros_like(found[steps])
        slope = np.where(slope > 0, slope, DEFAULT_SLOPE_DB)
        crossing = np.max(math.log10(tried[-1]) - found[tried[-1]] / slope)
        guess = math.ceil(round(10 ** crossing, 6))
        floor = lowest if low is None else low + 1
        ceiling = highest if high is None else high - 1
        steps = min(max(guess, floor), ceiling)
    raise SwitchError(f"the width search did not close in {SEARCH_STEPS} steps")


def size(choices=None, limits=None, *, sampled_capacitance_f):
    """Least switch width meeting the SFDR and settling targets at every corner, and its figures."""
    choices = design.choices() if choices is None else choices
    goal = target(choices, limits, sampled_capacitance_f=sampled_capacitance_f)
    width = drawn(_least_width(goal))
    count, finger = fingers(width)
    rows = judge(width, goal)
    gate = boost(width, goal)

    # FIRST-ORDER ESTIMATE AND STEP BESIDE EACH CORNER
    for row, (_, corner_process, corner_temp, corner_vdd) in zip(rows, goal.corners):
        vin, ohm = resistance(width, corner_process, corner_temp, goal.length_um, corner_vdd, gate.share)
        row["sfdr_first_order_db"] = sfdr_db(vin, ohm, goal.capacitance_f, goal.f_in_hz, goal.amplitude_v,
                                             goal.common_mode_v, goal.samples, goal.periods)
        error = step_error(width, goal.capacitance_f, goal.tracking_s, goal.gate_lead_v, corner_process,
                           corner_temp, goal.length_um, corner_vdd, gate.share)
        row["step_error_lsb"] = abs(error) / goal.lsb_v

    # TYPICAL CORNER
    typical_name = _typical(goal)[0]
    ron = {key: value for row in rows if row["name"] == typical_name
           for key, value in row.items() if key.startswith("ron_at_")}

    # BINDING TARGET
    worst_ron = max(rows, key=lambda row: row["ron_max_ohm"])
    worst_sfdr = min(rows, key=lambda row: row["sfdr_db"])
    sfdr_margin, settle_margin = margins_db(rows, goal).min(axis=0)
    if width <= kit.microns("nmos_minW") + 1e-9 and min(sfdr_margin, settle_margin) > 0:
        binding = "minimum_width"
    else:
        binding = "sfdr" if sfdr_margin <= settle_margin else "settling"


    return {"w_um": width, "l_um": goal.length_um, "fingers": count, "finger_um": finger, "binding": binding,
            "sampled_pf": goal.capacitance_f * 1e12, "f_in_khz": goal.f_in_hz / 1e3,
            **ron, "ron_worst_ohm": worst_ron["ron_max_ohm"], "ron_worst_corner": worst_ron["name"],
            "tracking_ns": goal.tracking_s * 1e9,
            "time_constant_ns": worst_ron["ron_max_ohm"] * goal.capacitance_f * 1e9,
            "settle_error_lsb": worst_ron["settle_error_lsb"], "settle_target_lsb": goal.settle_lsb,
            "sfdr_worst_db": worst_sfdr["sfdr_db"], "sfdr_worst_corner": worst_sfdr["name"],
            "sfdr_target_db": goal.sfdr_db, "sfdr_margin_db": float(sfdr_margin),
            "settle_margin_db": float(settle_margin),
            "step_error_worst_lsb": max(row["step_error_lsb"] for row in rows), "gate_lead_v": goal.gate_lead_v,
            "gate_ff": gate.gate_f * 1e15, "boost_ratio": goal.boost_ratio, "boost_share": gate.share,
            "boost_parasitic_ff": goal.parasitic_f * 1e15, "boost_ff": gate.capacitance_f * 1e15,
            "boost_side_um": gate.side_um, "boost_area_um2": round(gate.side_um ** 2, 6),
            "gate_at_vdd_v": gate.share * 2 * _typical(goal)[3], "corners": rows}
