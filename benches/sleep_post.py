"""Bias wake-up time from the sleep bench."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import measure

BIAS_NODES = ("nbias", "pbias", "vcm", "vg", "vbk", "xbias.pb")
TOLERANCE = 0.01
FINAL_WINDOW = 50e-9


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    log = (folder / "run.log").read_text(errors="replace")
    wake_start = measure.logged_value(log, "wake_start")
    w = measure.read_wrdata(folder / "sleep.txt")
    t = w["time"]

    # settle each bias node to 1% of its final value
    times = {}
    for node in BIAS_NODES:
        y = w[f"v(xdut.{node})"]
        final = measure.window_mean(t, y, t[-1] - FINAL_WINDOW, t[-1])
        settled = measure.settling_time(t, y, wake_start, final, TOLERANCE * abs(final))
        times[node] = (settled - wake_start) * 1e9
        print(f"{node}: final {final:.4f} V, settled {times[node]:.1f} ns after PD", file=sys.stderr)

    slowest = max(times, key=times.get)
    print(f"wake_ns = {times[slowest]:.2f}")
    print(f"slowest bias node: {slowest}", file=sys.stderr)


if __name__ == "__main__":
    main()
