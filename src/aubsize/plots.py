import argparse
import csv
import math
import sys
import tempfile
from pathlib import Path

import numpy as np

from . import design
from .benches import MeasurementError, scurve, track
from .model.spectrum import bin_powers, figures
from .sizing import offset

PLOTS = ("offset", "scurve", "spectrum", "cdac")
WIDTH_IN = 5.0
HEIGHT_IN = 3.2
DPI = 110


def _pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    return pyplot


def offsets(path):
    """Offsets in mV of the committed Monte Carlo table."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    rows = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    reader = csv.DictReader(rows)
    if reader.fieldnames != ["seed", "offset_mv"]:
        raise MeasurementError(f"{path} has the columns {reader.fieldnames}, not seed and offset_mv")
    try:
        values = [float(row["offset_mv"]) for row in reader]
    except (TypeError, ValueError):
        raise MeasurementError(f"{path} holds an offset that is not a number") from None
    if len(values) < 3:
        raise MeasurementError(f"{path} holds {len(values)} offsets, too few for a histogram")
    return np.array(values)


def offset_histogram(table, out, estimate_mv=None):
    values = offsets(table)
    sigma = float(np.std(values, ddof=1))
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI)
    bins = np.linspace(-4 * sigma, 4 * sigma, 33)
    axes.hist(values, bins=bins, color="0.75", edgecolor="0.3", label=f"{len(values)} samples")
    grid = np.linspace(bins[0], bins[-1], 200)
    scale = len(values) * (bins[1] - bins[0])
    mean = float(np.mean(values))
    axes.plot(grid, scale * np.exp(-0.5 * ((grid - mean) / sigma) ** 2) / (sigma * math.sqrt(2 * math.pi)),
              color="k", label=f"sigma {sigma:.2f} mV")
    if estimate_mv:
        axes.plot(grid, scale * np.exp(-0.5 * (grid / estimate_mv) ** 2) / (estimate_mv * math.sqrt(2 * math.pi)),
                  color="k", linestyle="--", label=f"Pelgrom {estimate_mv:.2f} mV")
    axes.set_xlabel("input offset (mV)")
    axes.set_ylabel("samples a bin")
    axes.legend(frameon=False, fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    print(f"wrote {out}")


def scurve_plot(record, out, corner):
    from scipy import special

    levels, ones, previous, _ = scurve.read(record)
    found = scurve.estimate(levels, ones, previous)
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI)
    for last, marker in ((1, "o"), (0, "s")):
        points = sorted(set(levels[previous == last]))
        chosen = [(levels == level) & (previous == last) for level in points]
        fraction = [ones[c].mean() for c in chosen]
        counts = [c.sum() for c in chosen]
        error = [np.sqrt(max(f * (1 - f), 0.25 / n) / n) for f, n in zip(fraction, counts)]
        axes.errorbar(np.array(points) * 1e6, fraction, yerr=error, fmt=marker, color="k", markersize=4,
                      fillstyle="none" if last else "full", capsize=2, label=f"after a {'one' if last else 'zero'}")
    span = np.linspace(levels.min() - found.sigma, levels.max() + found.sigma, 200)
    sense = scurve._sense(levels, ones)
    for last, style in ((1, "--"), (0, "-")):
        z = scurve._z(span, last - 0.5, sense, found.trip, found.memory, found.sigma)
        axes.plot(span * 1e6, special.ndtr(z), color="k", linestyle=style, linewidth=1)
    axes.set_xlabel("differential input (uV)")
    axes.set_ylabel("fraction of OUTP decisions")
    axes.set_title(f"{corner}: sigma {found.sigma * 1e6:.0f} uV, {len(levels)} decisions", fontsize=9)
    axes.legend(frameon=False, fontsize=8, loc="upper left")
    figure.tight_layout()
    figure.savefig(out)
    print(f"wrote {out}")


def spectrum_plot(record, out, corner):
    signal = design.choices()["test_signal"]
    samples, periods = signal["samples"], signal["periods"]
    held = track.read_held(record, samples)
    power = bin_powers(held, samples)
    found = figures(power, samples, periods)
    level = 10 * np.log10(np.maximum(power, 1e-30) / power[periods])
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI)
    frequency = np.arange(len(power)) / samples
    axes.vlines(frequency, -160, level, color="k", linewidth=1)
    axes.set_ylim(-140, 5)
    axes.set_xlabel("frequency / sample rate")
    axes.set_ylabel("dBc")
    axes.set_title(f"{corner}: held samples of two switches, SFDR {found.sfdr_db:.1f} dB", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)
    print(f"wrote {out}")


# The TopMetal1 pieces of the CDAC by what they cover, and the colour of each layer.
PIECES = ("T", "X", "VSS guard", "dummy")
COLOURS = {"Metal3": "tab:red", "Metal4": "tab:green", "Metal5": "tab:blue", "MIM": "0.55",
           "T": "tab:orange", "X": "tab:purple", "VSS guard": "0.25", "dummy": "0.7"}


def cdac_shapes(path, placement):
    """Polygons of a drawn CDAC in um by layer, its TopMetal1 told apart by what each piece
    covers, and the text of each position of placement at its MIM's centre."""
    from .layout import db, layers

    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    layout = db().Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MeasurementError(f"{path} is no layout: {error}") from None
    top = layout.top_cells()[0]

    def region(name):
        index = layout.find_layer(*layers()[f"{name}.drawing"])
        return db().Region(top.begin_shapes_rec(index)).merged() if index is not None else db().Region()

    def points(polygon):
        return [(p.x * layout.dbu, p.y * layout.dbu) for p in polygon.to_simple_polygon().each_point()]

    shapes = {name: [points(p) for p in region(name).each()] for name in ("Metal3", "Metal4", "Metal5", "MIM")}
    mims = region("MIM")
    index = layout.find_layer(*layers()["TopMetal1.text"])
    labels = [t.dtext for t in top.shapes(index).each(db().Shapes.STexts)] if index is not None else []
    label = next((t for t in labels if t.string == "T"), None)
    if label is None or mims.is_empty():
        raise MeasurementError(f"{path} holds no CDAC with a T label on TopMetal1")
    spot = db().Point(round(label.x / layout.dbu), round(label.y / layout.dbu))
    for name in PIECES:
        shapes[name] = []
    for piece in region("TopMetal1").each():
        covered = mims.interacting(db().Region(piece)).count()
        if piece.inside(spot):
            kind = "T"
        elif covered > 1:
            kind = "X"
        elif covered == 0:
            kind = "VSS guard"
        else:
            kind = "dummy"
        shapes[kind].append(points(piece))

    centres = sorted(((b.center().x * layout.dbu, b.center().y * layout.dbu) for b in (p.bbox() for p in mims.each())))
    xs = sorted({round(x, 3) for x, _ in centres})
    ys = sorted({round(y, 3) for _, y in centres})
    if len(xs) != placement.columns + 2 or len(ys) != placement.rows + 2:
        raise MeasurementError(f"{path} has MIMs in {len(xs)} columns and {len(ys)} rows, "
                               f"not the {placement.columns + 2} and {placement.rows + 2} of the placement")
    texts = []
    for x, y in centres:
        site = placement.at(ys.index(round(y, 3)) - 1, xs.index(round(x, 3)) - 1)
        text = {"dummy": "", "bridge": "B", "termination": "t"}.get(site.kind)
        texts.append((x, y, ("R" if site.kind == "range" else "") + str(site.bit) if text is None else text))
    return shapes, texts


def cdac_plot(out, side="p"):
    from matplotlib.patches import Patch, Polygon

    from .circuits import cdac as circuit
    from .layout import cdac
    from .layout.centroid import place

    sizes = circuit.drawn_cdac()
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / f"cdac_{side}.gds"
        cdac.build(path, side, sizes)
        shapes, texts = cdac_shapes(path, place(sizes))
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(figsize=(6.5, 5.2), dpi=DPI)
    order = [("Metal5", 0.25), ("MIM", 0.35), ("dummy", 0.5), ("VSS guard", 0.45), ("X", 0.45), ("T", 0.35),
             ("Metal4", 0.9), ("Metal3", 0.9)]
    for name, alpha in order:
        for polygon in shapes[name]:
            axes.add_patch(Polygon(polygon, closed=True, facecolor=COLOURS[name], edgecolor="none", alpha=alpha))
    for x, y, text in texts:
        axes.text(x, y, text, ha="center", va="center", fontsize=5.5)
    axes.autoscale_view()
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(f"cdac_{side}: top plates T, X and the VSS guard on TopMetal1", fontsize=9)
    legend = [Patch(facecolor=COLOURS[name], alpha=alpha, label=name) for name, alpha in order]
    axes.legend(handles=legend, loc="upper left", bbox_to_anchor=(1.0, 1.0), frameon=False, fontsize=7)
    figure.tight_layout()
    figure.savefig(out)
    print(f"wrote {out}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m aubsize.plots")
    parser.add_argument("--offsets", default=str(design.ROOT / "doc" / "runs" / "offset_mc.csv"))
    parser.add_argument("--scurve", default=str(design.ROOT / "build" / "signoff" / "sar_adc" / "spec" / "noise"
                                                  / "tt_27" / "scurve.txt"))
    parser.add_argument("--held", default=str(design.ROOT / "build" / "signoff" / "sar_adc" / "spec" / "track"
                                                / "ff_85" / track.HELD_FILE))
    parser.add_argument("--out", default=str(design.ROOT / "doc"))
    parser.add_argument("plots", nargs="*", metavar="PLOT", help=f"some of {', '.join(PLOTS)}; all by default")
    arguments = parser.parse_args(argv)
    arguments.plots = arguments.plots or list(PLOTS)
    unknown = [name for name in arguments.plots if name not in PLOTS]
    if unknown:
        parser.error(f"no plot {', '.join(unknown)}; known: {', '.join(PLOTS)}")
    out = Path(arguments.out)
    try:
        if "offset" in arguments.plots:
            offset_histogram(arguments.offsets, out / "offset_histogram.png", offset.estimate().total_mv)
        if "scurve" in arguments.plots:
            scurve_plot(arguments.scurve, out / "scurve.png", Path(arguments.scurve).parent.name)
        if "spectrum" in arguments.plots:
            spectrum_plot(arguments.held, out / "held_spectrum.png", Path(arguments.held).parent.name)
        if "cdac" in arguments.plots:
            cdac_plot(out / "cdac_layout.png")
    except (MeasurementError, design.DesignError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
