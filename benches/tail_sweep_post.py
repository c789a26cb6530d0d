"""Swing and gain against forced tail code, from the tail_sweep bench."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import measure

SWEEP_START, SWEEP_STEP = 200e-9, 60e-9
GAIN_START, GAIN_STEP, GAIN_CODES = 1160e-9, 260e-9, (0, 5, 10, 15)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    log = (folder / "run.log").read_text(errors="replace")
    amplitude = measure.logged_value(log, "source_amplitude")
    w = measure.read_wrdata(folder / "tail_sweep.txt")
    t, lop, lon = w["time"], w["v(xdut.lop)"], w["v(xdut.lon)"]
    baseband = w["v(bbp)"] - w["v(bbn)"]
    rows = ["code,swing_v,lo_ghz,idd_ma,gain_db,if_mhz"]

    # gain at the retuned IF in each gain segment
    gains, intermediate = {}, {}
    for index, code in enumerate(GAIN_CODES):
        tone = measure.logged_value(log, f"tone_hz{index}")
        start = GAIN_START + index * GAIN_STEP + 45e-9
        f_lo = measure.lo_frequency(t, lop, lon, start, start + 200e-9)
        intermediate[code] = abs(tone - f_lo)
        output, _ = measure.fit_tone(t, baseband, intermediate[code], start, periods=2)
        gains[code] = measure.gain_db(output, amplitude)
    # swing over the last 20 ns of each code
    for code in range(16):
        stop = SWEEP_START + (code + 1) * SWEEP_STEP
        swing = measure.differential_swing(t, lop, lon, stop - 20e-9, stop)
        f_lo = measure.lo_frequency(t, lop, lon, stop - 20e-9, stop)
        idd = measure.supply_current_ma(t, w["i(vdd)"], stop - 20e-9, stop)
        gain = f"{gains[code]:.3f},{intermediate[code] / 1e6:.3f}" if code in gains else ","
        rows.append(f"{code},{swing:.4f},{f_lo / 1e9:.5f},{idd:.4f},{gain}")
        print(f"swing_code{code}_v = {swing:.4f}")
    for code, gain in gains.items():
        print(f"gain_code{code}_db = {gain:.3f}")
    (folder / "tail_sweep.csv").write_text("\n".join(rows) + "\n")


if __name__ == "__main__":
    main()
