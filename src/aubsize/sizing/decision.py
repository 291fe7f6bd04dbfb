import numpy as np

from .. import design
from ..tables import MeasurementError, crossing, integral, value_at

TABLE = "decision.txt"
COLUMNS = ["time", "v(clk)", "v(valid)", "v(outp)", "v(outn)",
           "v(xdut.stage1_p)", "v(xdut.stage1_n)", "v(xdut.latch_p)", "v(xdut.latch_n)",
           "i(vdd)", "i(vclk)"]
START_NS = 10.0
EDGE_NS = 0.1
RAMP_NS = 1.0


def timing():
    clock = design.choices()["clock"]
    period = 1e3 / clock["frequency_mhz"]
    high = period * (1 - clock["shortest_low"])
    return period, high


def deck():
    choices = design.choices()
    common = choices["converter"]["common_mode_v"]
    overdrive = choices["comparator"]["overdrive_lsb"] * design.lsb()
    period, high = timing()
    swap = START_NS + high + 5.0
    stop = START_NS + 2 * period
    return f"""* decision bench of the comparator, written by aubsize bench decision
.param above = {common + overdrive / 2:.7f}    $ V, common mode plus half the overdrive
.param below = {common - overdrive / 2:.7f}    $ V, common mode less half the overdrive
.param start = {START_NS:g}n    $ s, CLK low before its first rising edge
.param edge = {EDGE_NS:g}n    $ s
.param width = {high - EDGE_NS:.4f}n    $ s, CLK high
.param period = {period:.4f}n    $ s
.param swap = {swap:.4f}n    $ s, the inputs reverse in the first low phase
.param ramp = {RAMP_NS:g}n    $ s
vdd vdd 0 {{vdd}}
vss vss 0 0
vclk clk 0 pulse(0 {{vdd}} {{start}} {{edge}} {{edge}} {{width}} {{period}})
vinp inp 0 pwl(0 {{above}} {{swap}} {{above}} {{swap + ramp}} {{below}})
vinn inn 0 pwl(0 {{below}} {{swap}} {{below}} {{swap + ramp}} {{above}})
xdut inp inn clk outp outn valid vdd vss comparator
.tran 10p {stop:.4f}n
.control
set wr_singlescale
set wr_vecnames
run
wrdata {TABLE} {' '.join(COLUMNS[1:])}
.endc
.end
"""


def settled(time, value, level, high, start, stop):
    """Time after start from which value stays on its reset side of level until stop."""
    window = (time >= start) & (time <= stop)
    t, v = time[window], value[window]
    wrong = (v < level) if high else (v > level)
    if wrong[-1]:
        raise MeasurementError(f"a node is not back at its reset level {level:g} V before the next edge")
    if not wrong.any():
        return start
    k = np.nonzero(wrong)[0][-1]
    return float(t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k]))


def measure(data, vdd, period):
    time = data["time"]
    clock = data["v(clk)"]
    half = vdd / 2
    rise1 = crossing(time, clock, half, True, 0.0)
    fall1 = crossing(time, clock, half, False, rise1)
    rise2 = crossing(time, clock, half, True, fall1)
    fall2 = crossing(time, clock, half, False, rise2)
    end = time[-1]

    # DECISIONS
    delays = []
    for rise, fall in ((rise1, fall1), (rise2, fall2)):
        valid = crossing(time, data["v(valid)"], half, True, rise, fall)
        delays.append(valid - rise)

    # RESET
    resets = []
    for fall, next_rise in ((fall1, rise2), (fall2, end)):
        done = [settled(time, data["v(valid)"], 0.1 * vdd, False, fall, next_rise)]
        for node in ("v(xdut.stage1_p)", "v(xdut.stage1_n)"):
            done.append(settled(time, data[node], 0.9 * vdd, True, fall, next_rise))
        for node in ("v(xdut.latch_p)", "v(xdut.latch_n)"):
            done.append(settled(time, data[node], 0.1 * vdd, False, fall, next_rise))
        resets.append(max(done) - fall)

    # SENSE
    # The first decision has INP above INN and the second the reverse.
    ok = True
    for sign, before in ((1, rise2), (-1, end)):
        outp = value_at(time, data["v(outp)"], before - 1e-9)
        outn = value_at(time, data["v(outn)"], before - 1e-9)
        ok &= (outp > half > outn) if sign > 0 else (outn > half > outp)

    # ENERGY
    start = rise1 - period / 25
    power = -(vdd * data["i(vdd)"] + clock * data["i(vclk)"])
    energy = integral(time, power, start, start + 2 * period) / 2

    return {
        "decision_ns": max(delays) * 1e9,
        "reset_ns": max(resets) * 1e9,
        "sense_ok": 1.0 if ok else 0.0,
        "energy_fj": energy * 1e15,
    }
