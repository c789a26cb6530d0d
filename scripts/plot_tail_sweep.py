"""Write doc/tail_sweep.csv and doc/tail_sweep.png from a tail_sweep run."""

import csv
import shutil
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def main():
    run = Path(sys.argv[1])
    target = Path("doc/tail_sweep.csv")
    print(f"copying {run / 'tail_sweep.csv'} to {target}")
    shutil.copyfile(run / "tail_sweep.csv", target)
    with target.open() as stream:
        rows = list(csv.DictReader(stream))

    # swing and supply current against code, gain marked where measured
    codes = [int(row["code"]) for row in rows]
    figure, swing_axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    swing_axis.plot(codes, [float(row["swing_v"]) for row in rows], "o-", label="differential peak swing")
    swing_axis.axhspan(1.056, 1.344, color="0.9", label="1.2 V within 12%")
    swing_axis.set_xlabel("forced tail code")
    swing_axis.set_ylabel("swing (V)")
    gain_axis = swing_axis.twinx()
    measured = [row for row in rows if row["gain_db"]]
    gain_axis.plot([int(row["code"]) for row in measured], [float(row["gain_db"]) for row in measured], "s--", color="tab:red", label="conversion gain")
    gain_axis.set_ylabel("gain (dB)")
    figure.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig("doc/tail_sweep.png")
    print("wrote doc/tail_sweep.png")


if __name__ == "__main__":
    main()
