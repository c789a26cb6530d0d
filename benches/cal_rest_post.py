"""Calibrated swing and done time from the cal_rest bench."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import measure


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    log = (folder / "run.log").read_text(errors="replace")
    enable_after = measure.logged_value(log, "enable_after")
    w = measure.read_wrdata(folder / "cal_rest.txt")
    t, lop, lon = w["time"], w["v(xdut.lop)"], w["v(xdut.lon)"]

    # done time, then the held swing 20 to 40 ns after DONE
    enable = measure.crossing_time(t, w["v(en)"], vdd / 2, enable_after, "rising")
    done = measure.crossing_time(t, w["v(done)"], vdd / 2, enable, "rising")
    swing = measure.differential_swing(t, lop, lon, done + 20e-9, done + 40e-9)
    code = measure.held_code(t, [w[f"v(tail{bit})"] for bit in range(4)], done + 20e-9, vdd)

    print(f"done_ns = {(done - enable) * 1e9:.3f}")
    print(f"amp_v = {swing:.4f}")
    print(f"tail_code = {code}")


if __name__ == "__main__":
    main()
