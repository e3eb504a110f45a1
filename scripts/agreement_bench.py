"""Agreement bench: the model's conversion gain, with parameters from the block simulations,
against the conv transient of the transistors at the same corner."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import conv_post  # noqa: E402
import model_bench  # noqa: E402
import model_params  # noqa: E402
from measure import MeasureError, print_figures, read_values  # noqa: E402
from simulate import Corner, run_deck  # noqa: E402


# the conv bench's own bound on the IF drift across its window
DRIFT = 0.1e-3


def transistor_gain(corner):
    run_deck(corner, "benches/agreement_conv.sp", "agreement_conv")
    return read_transistor_gain(corner.folder)


def read_transistor_gain(folder):
    """Gain in dB and IF drift in V of the transistors' conv transient in `folder`."""
    rf_start = read_values(os.path.join(folder, "conv_values.txt"), ["rf_start"])["rf_start"]
    run = conv_post.run_figures(os.path.join(folder, "conv_wanted.txt"), conv_post.WANTED, rf_start)
    if abs(run["drift"]) > DRIFT:
        raise MeasureError(f"transistor IF drifts by {run['drift'] * 1e3:.3f} mV across the window")
    return run["gain_db"], run["drift"]


def gain_error(model_db, transistor_db):
    return abs(model_db - transistor_db)


def figures(corner):
    # the transistors' transient runs beside the block simulations, as a second single-thread ngspice
    with ThreadPoolExecutor(max_workers=1) as pool:
        transistors = pool.submit(transistor_gain, corner)
        parameters, readings = model_params.extract(corner)
        model_params.write_parameters(corner.path("model_parameters.txt"), parameters)
        model_db = model_bench.conversion_gain(corner, parameters)
        transistor_db, drift = transistors.result()
    printed = [(name, f"{value:.4g}") for name, value in readings.items()]
    printed += [("if_drift_mv", f"{drift * 1e3:.4f}"),
                ("cg_model_db", f"{model_db:.3f}"), ("cg_transistor_db", f"{transistor_db:.3f}"),
                ("cg_error_db", f"{gain_error(model_db, transistor_db):.3f}")]
    return printed


def main():
    print_figures(lambda: figures(Corner()))


if __name__ == "__main__":
    main()
