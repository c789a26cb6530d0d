"""Threshold swing and offsets from the threshold bench."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import measure

LOGGED = ("amp_high", "amp_nominal", "amp_settled", "amp_decision", "amp_flip", "slope")


def figures(log, tank_file):
    value = {name: measure.logged_value(log, name) for name in LOGGED}

    # scale source amplitude to the tank's own swing, from the last settled run
    w = measure.read_wrdata(tank_file)
    swing = measure.differential_swing(w["time"], w["v(lop)"], w["v(lon)"], 30e-9, 55e-9)
    scale = swing / value["amp_high"]

    settled = scale * value["amp_settled"]
    decision = scale * value["amp_decision"]
    flip = scale * value["amp_flip"]
    return {
        "tank_scale": scale,
        "threshold_v": flip,
        "threshold_settled_v": settled,
        "threshold_decision_v": decision,
        "kickback_residue_v": decision - settled,
        "detector_offset_v": settled - scale * value["amp_nominal"],
        "comparator_offset_v": flip - decision,
        # the comparator's own offset at its inputs, DET - REF at the flip
        "comparator_input_offset_mv": 1e3 * value["slope"] * (value["amp_flip"] - value["amp_decision"]),
        "detector_slope": value["slope"] / scale,
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    log = (folder / "run.log").read_text(errors="replace")
    for name, value in figures(log, folder / "threshold_tank.txt").items():
        print(f"{name} = {value:.5f}")


if __name__ == "__main__":
    main()
