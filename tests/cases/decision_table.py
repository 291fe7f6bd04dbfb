from pathlib import Path

import numpy as np

VDD = 1.2
START_NS = 10.0
EDGE_NS = 0.1
PERIOD_NS = 62.5
HIGH_NS = 37.5
STOP_NS = 135.0
DELAYS_NS = (2.0, 3.0)
RESETS_NS = (0.5, 0.7)
SUPPLY_A = 10e-6
CLOCK_A = 1e-6
COLUMNS = ["time", "v(clk)", "v(valid)", "v(outp)", "v(outn)", "v(xdut.stage1_p)", "v(xdut.stage1_n)",
           "v(xdut.latch_p)", "v(xdut.latch_n)", "i(vdd)", "i(vclk)"]


def edges(low, high, changes):
    """Corners of a waveform that starts at low and ramps over EDGE_NS, centred on each change
    time, to high and back in turn."""
    points, level = [(0.0, low)], low
    for at in changes:
        after = high if level == low else low
        points += [(at - EDGE_NS / 2, level), (at + EDGE_NS / 2, after)]
        level = after
    return points + [(STOP_NS, level)]


def waveforms():
    rises = [START_NS + EDGE_NS / 2 + k * PERIOD_NS for k in range(2)]
    falls = [rise + HIGH_NS for rise in rises]
    valid = [t for rise, fall, d, r in zip(rises, falls, DELAYS_NS, RESETS_NS) for t in (rise + d, fall + r)]
    stage1 = [t for rise, fall, r in zip(rises, falls, RESETS_NS) for t in (rise + 0.3, fall + r / 2)]
    latch_p = [rises[0] + DELAYS_NS[0] / 2, falls[0] + RESETS_NS[0] / 2]
    latch_n = [rises[1] + DELAYS_NS[1] / 2, falls[1] + RESETS_NS[1] / 2]
    outp = [rises[0] + DELAYS_NS[0], rises[1] + DELAYS_NS[1]]
    return {"v(clk)": edges(0.0, VDD, [t for pair in zip(rises, falls) for t in pair]),
            "v(valid)": edges(0.0, VDD, valid),
            "v(outp)": edges(0.0, VDD, outp),
            "v(outn)": edges(VDD, 0.0, outp),
            "v(xdut.stage1_p)": edges(VDD, 0.0, stage1),
            "v(xdut.stage1_n)": edges(VDD, 0.0, stage1),
            "v(xdut.latch_p)": edges(0.0, VDD, latch_p),
            "v(xdut.latch_n)": edges(0.0, VDD, latch_n),
            "i(vdd)": [(0.0, -SUPPLY_A), (STOP_NS, -SUPPLY_A)],
            "i(vclk)": [(0.0, -CLOCK_A), (STOP_NS, -CLOCK_A)]}


def text():
    shapes = waveforms()
    times = sorted({round(t, 6) for points in shapes.values() for t, _ in points})
    columns = [np.array(times) * 1e-9]
    for name in COLUMNS[1:]:
        corners = np.array(shapes[name])
        columns.append(np.interp(times, corners[:, 0], corners[:, 1]))
    rows = [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
    return "\n".join([" ".join(COLUMNS)] + rows) + "\n"


if __name__ == "__main__":
    path = Path(__file__).with_name("decision_table.txt")
    path.write_text(text())
    print(f"wrote {path}")
