"""Model bench: block simulations at the corner set the real-number model, which Icarus then runs."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import model_blocks
from spice_decks import prepare

PRINTED = (
    "tail_code", "amp_v", "amp_pre_error_pct", "done_ns", "bank_code", "lo_ghz", "tone_ghz", "switch_duty",
    "switch_resistance_ohm", "mixer_pole_mhz", "network_gain_db", "conversion_gain_db", "gain_db", "nf_dsb_db",
    "nf_switch_share", "nf_amplifier_share", "nf_network_share", "iip3_dbm", "compress_db",
)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    edge = os.environ.get("SIGNOFF_EDGE_GHZ")
    prepare(folder)

    # block simulations
    values = {"temperature": float(os.environ["SIGNOFF_TEMP"])}
    lo = model_blocks.lo_per_bank(folder)
    values.update({f"lo_bank[{bank}]": f for bank, f in enumerate(lo)})
    values["sweep_code"] = model_blocks.SWEEP_CODE
    centre = min(range(8), key=lambda bank: abs(lo[bank] - 2.44e9))
    law = model_blocks.swing_law(folder, centre)
    values.update({name: law[name] for name in ("base_current", "unit_current", "tank_resistance", "swing_limit", "settle_ns", "pushing_hz")})
    threshold = model_blocks.threshold(folder)
    values.update(model_blocks.trip_points(threshold))
    values.update(model_blocks.network(folder))
    values.update(model_blocks.mixer(folder))
    values.update(model_blocks.amplifier(folder))
    model_blocks.write_parameters(folder, values)

    # model at the band edge, or at the band centre
    arguments = [f"+edge_ghz={edge}"] if edge else []
    figures, _ = model_blocks.run_model(folder, arguments)
    missing = [name for name in PRINTED if name not in figures]
    if missing:
        raise RuntimeError(f"the model printed no {', '.join(missing)}")

    print(f"law_bank_code = {centre}")
    print(f"law_tank_resistance_ohm = {law['tank_resistance']:.1f}")
    print(f"law_swing_limit_v = {law['swing_limit']:.4f}")
    print(f"threshold_v = {threshold['threshold_v']:.5f}")
    print(f"threshold_direction_mv = {threshold['threshold_direction_mv']:.3f}")
    for name in PRINTED:
        print(f"{name} = {figures[name]:g}")


if __name__ == "__main__":
    main()
