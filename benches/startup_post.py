"""Start-up time from the startup bench's waveforms."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

import measure


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    w = measure.read_wrdata(folder / "startup.txt")
    t, lop, lon = w["time"], w["v(xdut.lop)"], w["v(xdut.lon)"]

    # settled swing late in the run, then the first cycle peak above 90% of it
    enable = measure.crossing_time(t, w["v(en)"], vdd / 2, t[0], "rising")
    settled = measure.differential_swing(t, lop, lon, 200e-9, 250e-9)
    reached = measure.crossing_time(t, np.abs(lop - lon), 0.9 * settled, enable, "rising")

    print(f"settled_swing_v = {settled:.4f}")
    print(f"start_ns = {(reached - enable) * 1e9:.3f}")


if __name__ == "__main__":
    main()
