#!/usr/bin/env python3
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
WORK = ROOT / "build" / "flow"
RESULTS = WORK / "results" / "sky130hd" / "wake_sequencer" / "base"
ROUTE_METRICS = WORK / "logs" / "sky130hd" / "wake_sequencer" / "base" / "5_2_route.json"
LIBERTY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
CORNERS = {"slow": "sky130_fd_sc_hd__ss_100C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
CORES = "2"


def violations(metrics):
    figures = json.loads(metrics)
    counts = [figures.get(key) for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")]
    if not all(type(count) is int and count >= 0 for count in counts):
        raise ValueError(f"no routing or antenna count in the route metrics: {counts}")
    return sum(counts)


def worst_slack(log):
    figures = dict(re.findall(r"^(setup|hold) = (-?\d+\.\d+)$", log, re.MULTILINE))
    if set(figures) != {"setup", "hold"}:
        raise ValueError(f"no setup or hold slack in:\n{log}")
    slack = min(float(value) for value in figures.values())

    # worst_slack gives about 1e39 where no path is constrained
    if not math.isfinite(slack) or abs(slack) > 1e6:
        raise ValueError(f"no constrained path: slack {slack}")
    return slack


def run(command, log, **options):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, text=True, **options)
    text = Path(log).read_text()
    if result.returncode != 0:
        sys.exit(f"{' '.join(map(str, command))} failed, see {log}:\n" + "\n".join(text.splitlines()[-30:]))
    return text


def main():
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)

    # flow
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    environment = dict(os.environ, TMPDIR="/tmp")  # abc hangs under a long TMPDIR
    run(["make", "-f", flow_home / "Makefile", f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"NUM_CORES={CORES}"],
        WORK / "flow.log", cwd=WORK, env=environment)

    # routing and antenna violations
    figures = {"violations": violations(ROUTE_METRICS.read_text())}

    # slack at each corner, one session each
    for corner, liberty in CORNERS.items():
        environment = dict(os.environ, RESULTS=str(RESULTS), LIBERTY=str(LIBERTY / liberty),
                           SDC=str(FLOW / "constraint.sdc"))
        log = run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", CORES, FLOW / "slack.tcl"],
                  WORK / f"slack_{corner}.log", env=environment)
        figures[f"slack_{corner}_ns"] = worst_slack(log)

    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"sequencer flow: {error}")
