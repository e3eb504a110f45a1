"""Two-tone IIP3 of the whole circuit on transistors, the same levels and arithmetic as the model's."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import iip3  # noqa: E402
import model_bench  # noqa: E402
import tone  # noqa: E402
from measure import MeasureError, fail, read_table  # noqa: E402
from simulate import Corner, run_deck  # noqa: E402

# 200 ns of settling, then two windows of 1 us
START = 200e-9


def level_run(corner, level):
    name = f"iip3_transistors_{-level:g}dbm".replace(".", "p")
    run_deck(corner, "benches/iip3_transistors.sp", name, {"level": level}, minutes=60)
    path = corner.path(f"{name}.txt")
    os.replace(corner.path("iip3_transistors.txt"), path)
    time, difference, port = read_table(path, header=["time", "if_difference", "port"]).T

    first = iip3.if_levels(time, difference, START)
    second = iip3.if_levels(time, difference, START + iip3.WINDOW)
    ports = [iip3.dbm(tone.amplitude(time, port, frequency, START + iip3.WINDOW, START + 2 * iip3.WINDOW))
             for frequency in model_bench.TONES]
    return ports, first, second


def figures(corner):
    rows, printed, unsettled = [], [], []
    for level in model_bench.LEVELS:
        ports, first, second = level_run(corner, level)
        label = f"{-level:g}dbm"
        printed += [(f"port_{label}", ports[0]), (f"port_high_tone_{label}", ports[1])]
        for window, (fundamental, im3) in (("first", first), ("second", second)):
            printed += [(f"fundamental_{window}_{label}", iip3.mean_db(fundamental)),
                        (f"im3_{window}_{label}", iip3.mean_db(im3))]
        if not iip3.settled(first, second, 0.1):
            unsettled.append(label)
        rows.append((ports[0], second))
        printed += [(f"iip3_{label}", min(iip3.level_intercepts(ports[0], second)))]
    iip3.write_table(corner.path("two_tone.txt"), rows)
    return printed, rows, unsettled


def main():
    try:
        corner = Corner()
        printed, rows, unsettled = figures(corner)
    except MeasureError as error:
        fail(str(error))
    for name, value in printed:
        print(f"{name} = {value:.3f}")
    try:
        if unsettled:
            raise MeasureError(f"the two windows differ by more than 0.1 dB at {', '.join(unsettled)}")
        results = iip3.figures(rows)
    except MeasureError as error:
        fail(str(error))
    for name, value in results.items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    main()
