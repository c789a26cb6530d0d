"""Start-up time from the startup bench's waveforms."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

import measure

# name, EN rises after, settled-swing window
STARTS = (("inband", 145e-9, 220e-9, 250e-9), ("bank7", 290e-9, 370e-9, 400e-9))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    w = measure.read_wrdata(folder / "startup.txt")
    t, lop, lon = w["time"], w["v(xdut.lop)"], w["v(xdut.lon)"]

    # each start: settled swing late in its window, then the first cycle peak above 90% of it
    times = {}
    for name, after, settle_start, settle_stop in STARTS:
        enable = measure.crossing_time(t, w["v(en)"], vdd / 2, after, "rising")
        settled = measure.differential_swing(t, lop, lon, settle_start, settle_stop)
        reached = measure.crossing_time(t, np.abs(lop - lon), 0.9 * settled, enable, "rising")
        times[name] = (reached - enable) * 1e9
        print(f"settled_swing_{name}_v = {settled:.4f}")
        print(f"start_{name}_ns = {times[name]:.3f}")
    print(f"start_ns = {max(times.values()):.3f}")


if __name__ == "__main__":
    main()
