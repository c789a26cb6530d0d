"""amp_cal through the sky130hd flow"""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

FLOW = Path(__file__).resolve().parent
STAGES = ["synth", "floorplan", "place", "cts", "route", "finish"]


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def make(target, work, log, *extra):
    command = ["make", "-f", f"{os.environ['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={FLOW / 'config.mk'}",
               f"WORK_HOME={work}", "FLOW_VARIANT=base", *extra, target]
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=work, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-15:]
        fail(f"make {target} failed (exit {result.returncode}), see {log}:\n" + "\n".join(tail))
    return log.read_text(errors="replace")


def read_report(path):
    if not path.is_file():
        fail(f"no report {path}")
    return path.read_text(errors="replace")


def main():
    # Check the environment
    for name in ("SIGNOFF_DIR", "FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            fail(f"{name} is not set")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on PATH")
    for path in (FLOW / "config.mk", FLOW / "amp_cal.sdc", FLOW / "final_timing.tcl"):
        if not path.is_file():
            fail(f"{path} is missing")

    # Start from an empty work folder
    work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    # yosys-abc hangs where TERM is unset and TMPDIR is long, so keep its scratch files in /tmp.
    os.environ["TMPDIR"] = "/tmp"
    # Drop the flags of a calling make, which would reach the flow's own make.
    os.environ.pop("MAKEFLAGS", None)

    # Run the flow
    for stage in STAGES:
        print(f"running {stage}", file=sys.stderr)
        make(stage, work, work / f"make_{stage}.log")
    results = work / "results" / "sky130hd" / "amp_cal" / "base"
    reports = work / "reports" / "sky130hd" / "amp_cal" / "base"
    for name in ("6_final.odb", "6_final.gds"):
        if not (results / name).is_file():
            fail(f"the flow wrote no {results / name}")

    # Time the routed block at both corners
    # The flow's own final report extracts one RC corner, so the figures come from final_timing.tcl instead.
    print("running final timing", file=sys.stderr)
    output = make("run", work, work / "make_final_timing.log",
                  f"RUN_SCRIPT={FLOW / 'final_timing.tcl'}", "RUN_LOG_NAME_STEM=final_timing")
    slack = dict(re.findall(r"^worst slack (max|min) (-?[0-9.]+)\s*$", output, re.MULTILINE))
    if set(slack) != {"max", "min"}:
        fail(f"no worst slack in {work / 'make_final_timing.log'}")

    # Count routing faults
    print("counting routing violations", file=sys.stderr)
    read_report(reports / "5_route_drc.rpt")
    # The antenna report is empty on a clean block, so both counts come from the route step's metrics.
    metrics_file = work / "logs" / "sky130hd" / "amp_cal" / "base" / "5_2_route.json"
    try:
        metrics = json.loads(read_report(metrics_file))
    except json.JSONDecodeError as error:
        fail(f"cannot parse {metrics_file}: {error}")
    counts = [metrics.get(key) for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")]
    if not all(isinstance(count, int) and count >= 0 for count in counts):
        fail("the route metrics hold no DRC or antenna count")
    violations = sum(counts)

    print(f"setup_slack_ns = {float(slack['max']):.3f}")
    print(f"hold_slack_ns = {float(slack['min']):.3f}")
    print(f"violations = {violations}")


if __name__ == "__main__":
    main()
