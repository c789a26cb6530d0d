"""Gain change at -25 dBm from the compress bench's waveforms."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import measure


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    log = (folder / "run.log").read_text(errors="replace")
    tone = measure.logged_value(log, "tone_hz")
    w = measure.read_wrdata(folder / "compress.txt")
    t = w["time"]
    baseband = w["v(bbp)"] - w["v(bbn)"]

    # fit each level at the IF measured in its own window
    gains = []
    windows = (("small_v", "small_start"), ("large_v", "large_start"))
    for level_name, start_name in windows:
        level, start = measure.logged_value(log, level_name), measure.logged_value(log, start_name)
        f_lo = measure.lo_frequency(t, w["v(xdut.lop)"], w["v(xdut.lon)"], start, start + 200e-9)
        f_if = abs(tone - f_lo)
        output, _ = measure.fit_tone(t, baseband, f_if, start, periods=2)
        gains.append(measure.gain_db(output, level))
        print(f"if_mhz = {f_if / 1e6:.4f}")

    print(f"small_signal_gain_db = {gains[0]:.3f}")
    print(f"large_signal_gain_db = {gains[1]:.3f}")
    print(f"gain_change_db = {gains[1] - gains[0]:.3f}")


if __name__ == "__main__":
    main()
