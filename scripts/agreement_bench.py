"""Agreement bench: the model's conversion gain, with parameters from the block simulations,
against the conv transient of the transistors at the same corner."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import conv_post  # noqa: E402
import model_bench  # noqa: E402
import model_params  # noqa: E402
from measure import MeasureError, fail, read_values  # noqa: E402
from simulate import Corner, run_deck  # noqa: E402


def transistor_gain(corner):
    run_deck(corner, "benches/agreement_conv.sp", "agreement_conv")
    rf_start = read_values(corner.path("conv_values.txt"), ["rf_start"])["rf_start"]
    return conv_post.run_figures(corner.path("conv_wanted.txt"), conv_post.WANTED, rf_start)["gain_db"]


def gain_error(model_db, transistor_db):
    return abs(model_db - transistor_db)


def figures(corner):
    parameters, readings = model_params.extract(corner)
    model_params.write_parameters(corner.path("model_parameters.txt"), parameters)
    model_db = model_bench.conversion_gain(corner, parameters)
    transistor_db = transistor_gain(corner)
    printed = [(name, f"{value:.4g}") for name, value in readings.items()]
    printed += [("cg_model_db", f"{model_db:.3f}"), ("cg_transistor_db", f"{transistor_db:.3f}"),
                ("cg_error_db", f"{gain_error(model_db, transistor_db):.3f}")]
    return printed


def main():
    try:
        results = figures(Corner())
    except MeasureError as error:
        fail(str(error))
    for name, text in results:
        print(f"{name} = {text}")


if __name__ == "__main__":
    main()
