"""The datasheet's plots, drawn from a sign-off run's output. Drawing needs matplotlib."""

import argparse
import math
import os
import re
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import conv_post  # noqa: E402
import datasheet_table  # noqa: E402
import tone  # noqa: E402
from measure import MeasureError, read_table, read_values  # noqa: E402

TWO_TONE_HEADER = ("input_dbm", "fundamental_dbm", "im3_dbm")

# points of a two-tone run may stray this far from the lines of slope 1 and 3
LINE_TOLERANCE_DB = 1.0

# the plotted intercept and the model bench's figure at tt must agree within this
INTERCEPT_TOLERANCE_DB = 0.5


def spectrum(time, values, start, stop, points=1 << 14):
    """Frequencies and peak amplitudes of a DFT of `values` over [start, stop).

    The window is not tapered, so a tone with whole periods in it falls in one bin.
    """
    _, sampled = tone.resample(time, values, start, stop, points)
    bins = numpy.fft.rfft(sampled) / points
    amplitudes = 2 * numpy.abs(bins)
    amplitudes[0] /= 2
    if points % 2 == 0:
        amplitudes[-1] /= 2
    frequencies = numpy.arange(len(bins)) / (stop - start)
    return frequencies, amplitudes


def conv_spectrum(folder, file_name, points=1 << 14):
    """The differential IF spectrum of one conv transient in the window that its figures read."""
    rf_start = read_values(os.path.join(folder, "conv_values.txt"), ["rf_start"])["rf_start"]
    time, vif, _, _, _ = read_table(os.path.join(folder, file_name), columns=5).T
    start = rf_start + conv_post.SETTLING
    return spectrum(time, vif, start, start + conv_post.WINDOW, points)


def read_two_tone(path):
    """Input, fundamental and third-order powers in dBm, one row a level, levels rising."""
    return read_table(path, header=TWO_TONE_HEADER, minimum_rows=2)


def intercept(table):
    """The third-order intercept of a two-tone table.

    Lines of slope 1 and 3 are fitted through the fundamental and the third-order points,
    and meet at the intercept. Points that stray from their line fail, since the
    extrapolation only holds below compression.
    """
    power, fundamental, im3 = table[:, 0], table[:, 1], table[:, 2]
    fundamental_offset = float(numpy.mean(fundamental - power))
    im3_offset = float(numpy.mean(im3 - 3 * power))
    stray = max(numpy.max(numpy.abs(fundamental - power - fundamental_offset)),
                numpy.max(numpy.abs(im3 - 3 * power - im3_offset)))
    if stray > LINE_TOLERANCE_DB:
        raise MeasureError(f"two-tone points stray {stray:.2f} dB from the lines of slope 1 and 3")
    iip3 = (fundamental_offset - im3_offset) / 2
    if not iip3 > power[-1]:
        raise MeasureError(f"the intercept {iip3:.2f} dBm is not above the highest input level")
    return {
        "iip3_dbm": iip3,
        "oip3_dbm": iip3 + fundamental_offset,
        "fundamental_offset_db": fundamental_offset,
        "im3_offset_db": im3_offset,
    }


def corner_figures(folder):
    """Conversion gain and rejection at each corner, and the rejection of each mismatch sample."""
    values = datasheet_table.read_values(os.path.join(folder, "spec", "values.csv"))
    figures = {"gain": {}, "rejection": {}, "rejection_samples": []}
    for value in values:
        if value.row == "conversion_gain":
            figures["gain"][value.corner] = value.value
        elif value.row == "lo_rejection":
            figures["rejection"][value.corner] = value.value
        elif value.row == "lo_rejection_mismatch":
            figures["rejection_samples"].append(value.value)
    for name in ("gain", "rejection"):
        missing = [corner for corner in datasheet_table.CORNERS if corner not in figures[name]]
        if missing:
            raise MeasureError(f"{folder}: no {name} at {', '.join(missing)}")
    return figures


def model_figure(folder, row, corner):
    values = datasheet_table.read_values(os.path.join(folder, "spec", "values.csv"))
    found = [value.value for value in values if value.row == row and value.corner == corner]
    return found[0] if len(found) == 1 else None


def pending_rows(folder):
    _, items = datasheet_table.read_report(os.path.join(folder, "report.json"))
    return {name for name, item in items.items() if item.get("pending")}


# drawing

def new_figure(width=6.0, height=3.2):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    pyplot.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3})
    return pyplot, pyplot.figure(figsize=(width, height), dpi=100)


def save(pyplot, figure, path, caption):
    figure.text(0.01, 0.01, caption, fontsize=6, color="0.35", ha="left", va="bottom")
    figure.savefig(path, dpi=100, pil_kwargs={"optimize": True})
    pyplot.close(figure)


def draw_corners(folder, path, caption):
    figures = corner_figures(folder)
    pyplot, figure = new_figure()
    positions = range(len(datasheet_table.CORNERS))
    for index, (name, label, limit) in enumerate((("gain", "conversion gain (dB)", 6),
                                                  ("rejection", "1.22 GHz rejection (dB)", 25))):
        axes = figure.add_subplot(1, 2, index + 1)
        heights = [figures[name][corner] for corner in datasheet_table.CORNERS]
        axes.bar(positions, heights, width=0.45, color="#4a7ab5", label="nominal")
        for position, height in zip(positions, heights):
            axes.annotate(f"{height:.2f}" if name == "gain" else f"{height:.1f}", (position, height),
                          ha="center", va="bottom", fontsize=7)
        axes.axhline(limit, color="#c03030", linestyle="--", linewidth=1, label=f"limit {limit} dB")
        if name == "rejection" and figures["rejection_samples"]:
            samples = figures["rejection_samples"]
            axes.plot([0.36] * len(samples), samples, "o", color="k", markersize=3,
                      label=f"{len(samples)} mismatch samples, tt")
        axes.set_xticks(list(positions), datasheet_table.CORNERS)
        axes.set_ylabel(label)
        axes.set_ylim(0, max(heights) * 1.15)
        axes.legend(loc="lower right", fontsize=6)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    save(pyplot, figure, path, caption)


def draw_spectrum(folder, path, caption):
    conv = os.path.join(folder, "spec", "conv", "tt")
    pyplot, figure = new_figure(6.0, 3.4)
    axes = figure.add_subplot(1, 1, 1)
    for file_name, label, color in (("conv_wanted.txt", "RF at 2.42 GHz", "#2060b0"),
                                    ("conv_leaked.txt", "RF at 1.22 GHz", "#d07020")):
        frequencies, amplitudes = conv_spectrum(conv, file_name)
        shown = (frequencies > 0) & (frequencies <= 10e9)
        level = 20 * numpy.log10(numpy.maximum(amplitudes[shown], 1e-9))
        axes.plot(frequencies[shown] / 1e9, level, color=color, linewidth=0.7, label=label)
        at_if = numpy.argmin(numpy.abs(frequencies - conv_post.IF))
        axes.annotate(f"{20 * math.log10(amplitudes[at_if]):.1f} dBV", (conv_post.IF / 1e9, 20 * math.log10(amplitudes[at_if])),
                      xytext=(6, 0), textcoords="offset points", fontsize=7, color=color, va="center")
    axes.set_xscale("log")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("differential IF (dBV peak)")
    axes.set_ylim(-160, 0)
    axes.legend(loc="upper right", fontsize=7)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    save(pyplot, figure, path, caption)


def draw_iip3(folder, path, caption):
    table = read_two_tone(os.path.join(folder, "spec", "model", "tt", "two_tone.txt"))
    result = intercept(table)
    reported = model_figure(folder, "model_iip3", "tt")
    if reported is None:
        raise MeasureError(f"{folder}: no model_iip3 value at tt beside the two-tone table")
    if abs(reported - result["iip3_dbm"]) > INTERCEPT_TOLERANCE_DB:
        raise MeasureError(f"the plotted intercept {result['iip3_dbm']:.2f} dBm and the model bench's "
                           f"{reported:.2f} dBm differ")
    pyplot, figure = new_figure(4.6, 3.6)
    axes = figure.add_subplot(1, 1, 1)
    power = table[:, 0]
    line = numpy.linspace(power[0] - 5, result["iip3_dbm"] + 5, 2)
    axes.plot(line, line + result["fundamental_offset_db"], color="#2060b0", linewidth=0.8)
    axes.plot(line, 3 * line + result["im3_offset_db"], color="#d07020", linewidth=0.8)
    axes.plot(power, table[:, 1], "o", color="#2060b0", markersize=4, label="fundamental, per tone")
    axes.plot(power, table[:, 2], "s", color="#d07020", markersize=4, label="third order, per tone")
    axes.plot([result["iip3_dbm"]], [result["oip3_dbm"]], "kx")
    axes.annotate(f"IIP3 {result['iip3_dbm']:.1f} dBm", (result["iip3_dbm"], result["oip3_dbm"]),
                  xytext=(-8, 6), textcoords="offset points", ha="right", fontsize=7)
    axes.set_xlabel("input power per tone at the RF port (dBm)")
    axes.set_ylabel("output power per tone at the IF (dBm)")
    axes.set_ylim(min(table[:, 2].min(), table[:, 1].min()) - 10, result["oip3_dbm"] + 10)
    axes.legend(loc="lower right", fontsize=6)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    save(pyplot, figure, path, caption)


def draw_pending(path, caption, words):
    pyplot, figure = new_figure(4.6, 1.2)
    figure.text(0.5, 0.6, words, ha="center", va="center", fontsize=8, wrap=True)
    save(pyplot, figure, path, caption)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the run folder, such as build/signoff/kenduo")
    parser.add_argument("commit", help="the commit that the run was made from")
    parser.add_argument("--out", default="doc/figures", help="the folder for the PNG files")
    arguments = parser.parse_args()
    if not re.fullmatch(r"[0-9a-f]{7,40}", arguments.commit):
        parser.error(f"{arguments.commit!r} is not a commit")

    run = f"signoff run signoff/kenduo.toml at commit {arguments.commit}"
    source = f"Drawn by scripts/datasheet_plots.py from {run}"
    folder = arguments.run
    try:
        draw_corners(folder, os.path.join(arguments.out, "conversion_corners.png"),
                     f"{source}; extracted core")
        draw_spectrum(folder, os.path.join(arguments.out, "if_spectrum.png"),
                      f"{source}; extracted core, tt")
        iip3_path = os.path.join(arguments.out, "model_iip3.png")
        if os.path.isfile(os.path.join(folder, "spec", "model", "tt", "two_tone.txt")):
            draw_iip3(folder, iip3_path, f"{source}; model, tt")
        elif "model_iip3" in pending_rows(folder):
            draw_pending(iip3_path, source,
                         f"The model bench is pending in the run of commit {arguments.commit},\nso it left no two-tone table.")
        else:
            raise MeasureError(f"{folder}: the model bench left no two-tone table at tt")
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
