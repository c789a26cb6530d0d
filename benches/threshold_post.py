"""Trip points of the calibration loop from the threshold bench."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import measure

LOGGED = ("amp_scale_source", "amp_above", "amp_below", "offset_gap", "step_size")
SCALE_WINDOW = (12e-9, 29e-9)


def figures(log, tank_file):
    value = {name: measure.logged_value(log, name) for name in LOGGED}

    # scale source amplitude to the tank's own swing, before the step of the last run from above
    w = measure.read_wrdata(tank_file)
    swing = measure.differential_swing(w["time"], w["v(lop)"], w["v(lon)"], *SCALE_WINDOW)
    scale = swing / value["amp_scale_source"]

    above = scale * value["amp_above"]
    below = scale * value["amp_below"]
    return {
        "tank_scale": scale,
        "threshold_v": (above + below) / 2,
        "threshold_above_v": above,
        "threshold_below_v": below,
        "threshold_direction_mv": 1e3 * abs(above - below),
        "comparator_input_offset_mv": 1e3 * value["offset_gap"],
        "step_v": scale * value["step_size"],
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    log = (folder / "run.log").read_text(errors="replace")
    for name, value in figures(log, folder / "threshold_tank.txt").items():
        print(f"{name} = {value:.5f}")


if __name__ == "__main__":
    main()
