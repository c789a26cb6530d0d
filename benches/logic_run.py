# amp_cal logic bench

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["model/flex_tank_model.sv", "rtl/amp_cal.sv", "rtl/amp_cal_tb.sv"]
COUNTS = ("errors", "unknown_outputs")
TIMEOUT_S = 240


def read_count(text, name):
    # the bench prints each count once, as a whole number
    found = re.findall(rf"(?m)^{re.escape(name)}[ \t]*=[ \t]*(.*?)[ \t]*$", text)
    if len(found) != 1:
        raise ValueError(f"the bench printed {len(found)} lines '{name} = ...' where one was expected")
    if not re.fullmatch(r"\d+", found[0]):
        raise ValueError(f"the bench's {name} is not a count: {found[0]!r}")
    return int(found[0])


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise RuntimeError("SIGNOFF_DIR is not set")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is not on PATH")

    # Compile the model, the search and the bench
    image = folder / "amp_cal_tb.vvp"
    image.unlink(missing_ok=True)
    print(f"compiling {' '.join(SOURCES)} in {ROOT}", file=sys.stderr)
    result = subprocess.run(["iverilog", "-g2012", "-o", str(image), *SOURCES], cwd=ROOT,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=TIMEOUT_S)
    (folder / "compile.log").write_text(result.stdout)
    if result.returncode != 0 or not image.is_file():
        raise RuntimeError(f"iverilog failed (exit {result.returncode}): {result.stdout.strip()[-2000:]}")

    # Run the bench
    log = folder / "amp_cal_tb.log"
    print(f"running {image}, log in {log}", file=sys.stderr)
    with open(log, "w") as out:
        result = subprocess.run(["vvp", "-n", str(image)], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                timeout=TIMEOUT_S)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise RuntimeError(f"vvp failed (exit {result.returncode}): {text.strip()[-2000:]}")

    # Report the counts
    counts = {name: read_count(text, name) for name in COUNTS}
    for name in COUNTS:
        print(f"{name} = {counts[name]}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, RuntimeError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
