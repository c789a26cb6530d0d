"""Calibrated swing of one mismatch sample: its trip points from transistors, the search in the model."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import model_blocks
from spice_decks import nominal_header, prepare

# Bank 3 holds the LO in band at the typical corner, where the samples are drawn
LAW_BANK = 3
BAND = (2.40e9, 2.48e9)
PRINTED = ("tail_code", "amp_v", "amp_pre_v", "amp_pre_error_pct", "done_ns")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    prepare(folder)

    # detector, replica and comparator of this sample in one deck
    threshold = model_blocks.threshold(folder)

    # swing law of the nominal VCO, so that its deck draws no second, correlated sample
    law = model_blocks.swing_law(folder, LAW_BANK, nominal_header(folder))
    if not BAND[0] <= law["law_lo_hz"] <= BAND[1]:
        raise ValueError(f"bank {LAW_BANK} puts the LO at {law['law_lo_hz'] / 1e9:.4f} GHz, out of band")

    values = {"temperature": float(os.environ["SIGNOFF_TEMP"])}
    values.update(model_blocks.trip_points(threshold))
    values.update({name: law[name] for name in ("base_current", "unit_current", "tank_resistance", "swing_limit", "settle_ns")})
    model_blocks.write_parameters(folder, values)
    figures, _ = model_blocks.run_model(folder, ["+calibrate_only"])
    missing = [name for name in PRINTED if name not in figures]
    if missing:
        raise RuntimeError(f"the model printed no {', '.join(missing)}")

    print(f"law_lo_ghz = {law['law_lo_hz'] / 1e9:.6f}")
    for name, value in threshold.items():
        print(f"{name} = {value:.5f}")
    for name in PRINTED:
        print(f"{name} = {figures[name]:g}")


if __name__ == "__main__":
    main()
