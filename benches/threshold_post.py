"""Threshold swing and offsets from the threshold bench."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import measure


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    log = (folder / "run.log").read_text(errors="replace")
    value = {
        name: measure.logged_value(log, name)
        for name in ("amp_high", "amp_nominal", "amp_settled", "amp_decision", "amp_flip", "slope")
    }

    # scale source amplitude to the tank's own swing, from the last settled run
    w = measure.read_wrdata(folder / "threshold_tank.txt")
    swing = measure.differential_swing(w["time"], w["v(lop)"], w["v(lon)"], 30e-9, 55e-9)
    scale = swing / value["amp_high"]
    print(f"tank_scale = {scale:.5f}")

    settled = scale * value["amp_settled"]
    decision = scale * value["amp_decision"]
    flip = scale * value["amp_flip"]
    print(f"threshold_v = {flip:.5f}")
    print(f"threshold_settled_v = {settled:.5f}")
    print(f"threshold_decision_v = {decision:.5f}")
    print(f"kickback_residue_v = {decision - settled:.5f}")
    print(f"detector_offset_v = {settled - scale * value['amp_nominal']:.5f}")
    print(f"comparator_offset_v = {flip - decision:.5f}")

    # the comparator's own offset at its inputs, DET - REF at the flip
    print(f"comparator_input_offset_mv = {1e3 * value['slope'] * (value['amp_flip'] - value['amp_decision']):.3f}")
    print(f"detector_slope = {value['slope'] / scale:.4f}")


if __name__ == "__main__":
    main()
