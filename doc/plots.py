"""Generates doc/*.png, the datasheet's curves, from a sign-off run and a datasheet bench run."""

import argparse
import sys
from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from PIL import Image

from etalif import channel, measure, sim, trim

CORNERS = ["tt", "ss", "ff"]
COLOURS = {"tt": "tab:blue", "ss": "tab:green", "ff": "tab:red"}
EDGE_WINDOW = (2.76, 3.24)   # MHz
NOISE_LIMIT = 18             # nV/rtHz at 1 MHz
TONES = (1.9e6, 2.1e6)
TWOTONE_START = 6e-6
SOURCE = "extracted L2 core, other cells schematic"


class PlotError(RuntimeError):
    pass


# READING
def folder(path):
    path = Path(path)
    if not path.is_dir():
        raise PlotError("no run folder %s" % path)
    return path


def printed(path, names):
    """Figures that a command bench printed in its command.log."""
    try:
        text = path.read_text()
    except OSError as error:
        raise PlotError("cannot read %s: %s" % (path, error)) from None
    return sim.values(text, names)


def response(path):
    data = measure.read_table(path, 3, min_rows=50)
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def wave_columns(path):
    """Field count of a wrdata file with a time column before every vector."""
    try:
        with open(path) as handle:
            first = next((line for line in handle if line.strip()), "")
    except OSError as error:
        raise PlotError("cannot read %s: %s" % (path, error)) from None
    columns = len(first.split())
    if columns < 2 * len(channel.NODES) or columns % 2:
        raise PlotError("%s: %d columns, expected time and value pairs for every node" % (path, columns))
    return columns


# FIGURE
def figure(title, source, xlabel, ylabel):
    fig = Figure(figsize=(6, 4), dpi=100)
    FigureCanvasAgg(fig)
    axes = fig.add_subplot()
    axes.set_title("%s\n%s" % (title, source), fontsize=9)
    axes.set_xlabel(xlabel, fontsize=9)
    axes.set_ylabel(ylabel, fontsize=9)
    axes.tick_params(labelsize=8)
    axes.grid(True, which="both", linewidth=0.4, alpha=0.5)
    return fig, axes


def save(fig, path):
    # a 64-colour palette keeps each picture to a few tens of kB
    fig.tight_layout()
    fig.canvas.draw()
    picture = Image.fromarray(np.asarray(fig.canvas.buffer_rgba())[:, :, :3])
    picture.quantize(colors=64).save(path, optimize=True)
    print("wrote %s (%.1f kB)" % (path, path.stat().st_size / 1e3))


# CURVES
def trimmed_response(spec, label, out):
    fig, axes = figure("Trimmed response at each corner", label, "frequency (MHz)", "gain from the EMF (dB)")
    for corner in CORNERS:
        run = folder(spec / "trim" / corner)
        values = printed(run / "command.log", ["trim_code", "edge_mhz"])
        code = int(values["trim_code"])
        freq, h = response(run / ("trim_ac_%d.txt" % code))
        axes.semilogx(freq / 1e6, measure.magnitude_db(h), color=COLOURS[corner], linewidth=1.2,
                      label="%s, code %d, edge %.2f MHz" % (corner, code, values["edge_mhz"]))
    axes.axvspan(*EDGE_WINDOW, color="grey", alpha=0.15, label="3.0 MHz +-8 %")
    axes.axvline(8, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xlim(0.1, 20)
    axes.set_ylim(-50, 15)
    axes.legend(fontsize=8, loc="lower left")
    save(fig, out / "datasheet_response.png")


def edge_against_code(bench, label, out):
    edges = np.array([measure.edge_hz(*response(bench / ("datasheet_ac_%d.txt" % code))) for code in trim.CODES]) / 1e6
    law = np.array([trim.edge_at(edges[7] * 1e6, code) for code in trim.CODES]) / 1e6
    fig, axes = figure("Edge against trim code at tt, 27 C, 1.8 V", label, "trim code", "-3 dB edge (MHz)")
    axes.plot(trim.CODES, edges, "o", color="tab:blue", markersize=4, label="simulated")
    axes.plot(trim.CODES, law, color="grey", linewidth=1,
              label="slice law, exponent %.3f" % trim.SLICE_EXPONENT)
    axes.axhspan(*EDGE_WINDOW, color="grey", alpha=0.15, label="3.0 MHz +-8 %")
    axes.set_xticks(list(trim.CODES))
    axes.legend(fontsize=8, loc="upper left")
    save(fig, out / "datasheet_trim_codes.png")


def testmode_start(spec, label, out):
    run = folder(spec / "testmode" / "tt")
    start = printed(run / "command.log", ["start_us"])["start_us"]
    data = measure.read_table(run / "testmode_wave.txt", 2, min_rows=1000)
    fig, axes = figure("Test-mode start-up at tt, code 7", label, "time (us)", "node 5, differential (V)")
    axes.plot(data[:, 0] * 1e6, data[:, 1], color="tab:blue", linewidth=0.3)
    axes.axvline(channel.TEST_RISE * 1e6, color="grey", linewidth=0.8, linestyle="--", label="test rises")
    axes.axvline(channel.TEST_RISE * 1e6 + start, color="tab:red", linewidth=0.8,
                 label="90 %% of the settled envelope, %.1f us later" % start)
    axes.set_xlim(0, data[-1, 0] * 1e6)
    axes.legend(fontsize=8, loc="lower right")
    save(fig, out / "datasheet_testmode.png")


def noise_density(bench, label, out):
    data = measure.read_table(bench / "datasheet_noise.txt", 2, min_rows=41)
    fig, axes = figure("Input-referred noise at tt, code 7", label, "frequency (MHz)", "noise (nV/rtHz)")
    axes.loglog(data[:, 0] / 1e6, data[:, 1] * 1e9, color="tab:blue", linewidth=1.2, label=".noise, source silent")
    axes.plot([1], [NOISE_LIMIT], "v", color="tab:red", label="limit at 1 MHz")
    axes.axvspan(*EDGE_WINDOW, color="grey", alpha=0.15, label="3.0 MHz +-8 %")
    axes.set_xlim(0.1, 10)
    axes.legend(fontsize=8, loc="upper left")
    save(fig, out / "datasheet_noise.png")


def twotone_spectrum(spec, label, out):
    path = folder(spec / "im3" / "tt") / "im3_twotone_wave.txt"
    wave = measure.read_table(path, wave_columns(path), min_rows=1000)
    index = list(channel.NODES).index("v5")
    t, v = wave[:, 0], wave[:, 2 * index + 1]

    # The tones fit whole cycles into the 10 us after TWOTONE_START, so the record is cut to exactly that
    # span and a Hann window keeps every tone and product in its own bin.
    keep = t >= TWOTONE_START - 1e-12
    t, v = t[keep], v[keep]
    step = float(np.median(np.diff(t)))
    if np.max(np.abs(np.diff(t) - step)) > 1e-3 * step:
        raise PlotError("%s is not on a uniform time grid" % path)
    size = int(round((t[-1] - t[0]) / step))
    if size * step < 10 / min(TONES):
        raise PlotError("%s holds %.2g s after %.2g s, too short for the spectrum" % (path, size * step, TWOTONE_START))
    v = v[:size]
    window = np.hanning(size)
    amplitude = 2 * np.abs(np.fft.rfft((v - np.mean(v)) * window)) / np.sum(window)
    freq = np.fft.rfftfreq(size, step)
    tone = min(amplitude[np.argmin(np.abs(freq - f))] for f in TONES)
    if tone <= 0:
        raise PlotError("no tone in %s" % path)
    dbc = 20 * np.log10(np.maximum(amplitude, 1e-12) / tone)

    floor = -120
    fig, axes = figure("Two-tone output at tt, 2 x 50 mV at the source", label, "frequency (MHz)",
                       "output against the smaller tone (dBc)")
    shown = freq <= 8e6
    axes.vlines(freq[shown] / 1e6, floor, dbc[shown], color="tab:blue", linewidth=1.0)
    for f, side in ((2 * TONES[0] - TONES[1], "right"), (2 * TONES[1] - TONES[0], "left")):
        level = dbc[np.argmin(np.abs(freq - f))]
        axes.plot(f / 1e6, level, "o", color="tab:red", markersize=3)
        axes.annotate("%.1f dBc" % level, (f / 1e6, level), xytext=(-6 if side == "right" else 6, 4),
                      textcoords="offset points", ha=side, fontsize=8, color="tab:red")
    axes.set_xlim(0, 8)
    axes.set_ylim(floor, 10)
    save(fig, out / "datasheet_twotone.png")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/plots.py", description="Datasheet curves from run folders.")
    parser.add_argument("--signoff", default="build/signoff/etalif/spec", help="spec folder of a sign-off run")
    parser.add_argument("--datasheet", default="build/datasheet/spec/datasheet/tt", help="folder of make datasheet")
    parser.add_argument("--commit", required=True, help="commit of the sign-off run, printed in every title")
    parser.add_argument("--datasheet-commit", help="commit of the datasheet run, if another")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    try:
        spec = folder(arguments.signoff)
        bench = folder(arguments.datasheet)
        signoff_run = "%s, sign-off run of %s" % (SOURCE, arguments.commit)
        datasheet_run = "%s, make datasheet at %s" % (SOURCE, arguments.datasheet_commit or arguments.commit)
        trimmed_response(spec, signoff_run, out)
        testmode_start(spec, signoff_run, out)
        twotone_spectrum(spec, signoff_run, out)
        edge_against_code(bench, datasheet_run, out)
        noise_density(bench, datasheet_run, out)
    except (PlotError, measure.MeasureError, sim.SimulationError, trim.TrimError) as error:
        print("plots: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
