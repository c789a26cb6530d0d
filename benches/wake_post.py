"""Calibrations after a power-down from the wake bench."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import measure


def held(w, t, done, vdd):
    # swing and code 20 to 40 ns after DONE
    swing = measure.differential_swing(t, w["v(xdut.lop)"], w["v(xdut.lon)"], done + 20e-9, done + 40e-9)
    code = measure.held_code(t, [w[f"v(tail{bit})"] for bit in range(4)], done + 20e-9, vdd)
    return swing, code


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    log = (folder / "run.log").read_text(errors="replace")
    wake_start = measure.logged_value(log, "wake_start")
    second_sleep = measure.logged_value(log, "second_sleep")
    w = measure.read_wrdata(folder / "wake.txt")
    t = w["time"]

    # EN rising after the wake-up
    wake = measure.crossing_time(t, w["v(pd)"], vdd / 2, wake_start - 5e-9, "falling")
    enable = measure.crossing_time(t, w["v(en)"], vdd / 2, wake, "rising")
    done = measure.crossing_time(t, w["v(done)"], vdd / 2, enable, "rising")
    if done > second_sleep:
        raise ValueError("DONE did not rise before the second power-down")
    swing_en, code_en = held(w, t, done, vdd)
    print(f"wake_to_enable_ns = {(enable - wake) * 1e9:.3f}")
    print(f"en_done_ns = {(done - enable) * 1e9:.3f}")
    print(f"amp_en_v = {swing_en:.4f}")
    print(f"code_en = {code_en}")

    # PD falling with EN already high
    wake = measure.crossing_time(t, w["v(pd)"], vdd / 2, second_sleep, "falling")
    if measure.window_mean(t, w["v(en)"], second_sleep, wake) < 0.9 * vdd:
        raise ValueError("EN was not held high through the second power-down")
    done = measure.crossing_time(t, w["v(done)"], vdd / 2, wake, "rising")
    swing_pd, code_pd = held(w, t, done, vdd)
    print(f"pd_done_ns = {(done - wake) * 1e9:.3f}")
    print(f"amp_pd_v = {swing_pd:.4f}")
    print(f"code_pd = {code_pd}")
    print(f"code_difference = {code_pd - code_en}")


if __name__ == "__main__":
    main()
