"""Model bench: block simulations for the model's parameters, then the model's two-tone IIP3."""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import conv_post  # noqa: E402
import iip3  # noqa: E402
import model_params  # noqa: E402
import tone  # noqa: E402
from measure import MeasureError, print_figures, read_table  # noqa: E402
from simulate import Corner, run_model  # noqa: E402

# input power a tone at the port
LEVELS = (-25.0, -15.0)
TONES = (2.42e9, 2.421e9)

# the model settles within tens of ns; two windows of 1 us follow
START = 50e-9


def two_tone(corner, parameters, level):
    """Fundamental and IM3 powers of one input level, and the measured port power a tone."""
    name = f"two_tone_{-level:g}dbm".replace(".", "p")
    output = corner.path(f"{name}.txt")
    amplitude = iip3.amplitude_of(level)
    settings = dict(parameters, SUPPLY=corner.vdd, FREQUENCY_1=TONES[0], AMPLITUDE_1=amplitude,
                    FREQUENCY_2=TONES[1], AMPLITUDE_2=amplitude, TONE_START=0.0,
                    WRITE_START=START - 10e-12, STOP=START + 2 * iip3.WINDOW + 10e-12)
    run_model(corner.folder, "kenduo_tones", settings, name, [f"+out={output}"])
    time, difference, port = read_table(output, columns=3).T

    first = iip3.if_levels(time, difference, START)
    second = iip3.if_levels(time, difference, START + iip3.WINDOW)
    if not iip3.settled(first, second, 0.05):
        raise MeasureError(f"{name}: the two windows differ: {first} then {second}")
    ports = [iip3.dbm(tone.amplitude(time, port, frequency, START + iip3.WINDOW, START + 2 * iip3.WINDOW))
             for frequency in TONES]
    if abs(ports[0] - ports[1]) > 0.01:
        raise MeasureError(f"{name}: tones of {ports[0]:.3f} and {ports[1]:.3f} dBm at the port")
    return ports[0], second


def conversion_gain(corner, parameters):
    """The model's gain read as the conv bench reads the transistors': -30 dBm at 2.42 GHz from 100 ns."""
    output = corner.path("model_conv.txt")
    rf_start = 100e-9
    settings = dict(parameters, SUPPLY=corner.vdd, FREQUENCY_1=conv_post.WANTED, AMPLITUDE_1=10e-3,
                    AMPLITUDE_2=0.0, TONE_START=rf_start, WRITE_START=0.0,
                    STOP=rf_start + conv_post.SETTLING + conv_post.WINDOW + 10e-12)
    run_model(corner.folder, "kenduo_tones", settings, "model_conv", [f"+out={output}"])
    time, difference, port = read_table(output, columns=3).T
    start = rf_start + conv_post.SETTLING
    middle = start + conv_post.WINDOW / 2
    stop = start + conv_post.WINDOW

    def gain_db(first, last):
        output = tone.amplitude(time, difference, conv_post.IF, first, last)
        return 20 * math.log10(output / tone.amplitude(time, port, conv_post.WANTED, first, last))

    # the halves hold two IF periods each
    early, late = gain_db(start, middle), gain_db(middle, stop)
    if abs(early - late) > 0.01:
        raise MeasureError(f"model gain not settled: {early:.3f} dB then {late:.3f} dB")
    return gain_db(start, stop)


def figures(corner):
    parameters, readings = model_params.extract(corner)
    model_params.write_parameters(corner.path("model_parameters.txt"), parameters)
    rows = [two_tone(corner, parameters, level) for level in LEVELS]
    iip3.write_table(corner.path("two_tone.txt"), rows)
    results = iip3.figures(rows)
    results["cg_db"] = conversion_gain(corner, parameters)

    printed = [(name, f"{value:.4g}") for name, value in readings.items()]
    printed += [(name, f"{value:.3f}") for name, value in results.items()]
    return printed


def main():
    print_figures(lambda: figures(Corner()))


if __name__ == "__main__":
    main()
