#!/usr/bin/env python3
# eggwake_cal through the kit's OpenROAD flow

import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
WORK = ROOT / "build" / "flow"
LOG = WORK / "flow.log"
REPORTS = WORK / "reports" / "ihp-sg13g2" / "eggwake_cal" / "base"
STAGES = ["synth", "floorplan", "place", "cts", "route", "finish"]
CORNERS = ["slow", "fast"]


def fail(message):
    print(f"flow: {message}", file=sys.stderr, flush=True)
    sys.exit(1)


def orfs(target, log, environment=None, **variables):
    """Run one ORFS make target from the work folder, appending to log."""
    command = ["make", f"--file={FLOW_HOME}/Makefile",
               f"DESIGN_CONFIG={ROOT}/flow/config.mk", f"WORK_HOME={WORK}",
               "NUM_CORES=2", target]
    command += [f"{name}={value}" for name, value in variables.items()]
    # Keep the calling make's flags and overrides out of the ORFS make
    inherited = {name: value for name, value in os.environ.items()
                 if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    inherited["FLOW_HOME"] = str(FLOW_HOME)
    inherited.update(environment or {})
    with open(log, "a") as stream:
        stream.write(f"\n### {' '.join(command)}\n")
        stream.flush()
        try:
            result = subprocess.run(command, cwd=WORK, env=inherited,
                                    stdout=stream, stderr=subprocess.STDOUT)
        except OSError as error:
            fail(f"cannot run make: {error}")
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-25:]
        print("\n".join(tail), file=sys.stderr)
        fail(f"{target} failed (exit {result.returncode}), see {log.relative_to(ROOT)}")


def number(text, pattern, source):
    """Return the one finite number that pattern captures in text."""
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        fail(f"expected one match of '{pattern}' in {source}, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        fail(f"unreadable number '{found[0]}' in {source}")
    if not math.isfinite(value) or abs(value) > 1e6:
        fail(f"implausible value {found[0]} in {source}")
    return value


started = time.monotonic()

# Start from a clean work folder
if not (FLOW_HOME / "Makefile").is_file():
    fail(f"no ORFS Makefile in {FLOW_HOME}")
if WORK.exists():
    shutil.rmtree(WORK)
WORK.mkdir(parents=True)

# Run the stock stages
for stage in STAGES:
    print(f"flow: {stage}", flush=True)
    orfs(stage, LOG)

# Count the detailed router's DRC markers, in its metrics and in its report
metrics_file = WORK / "logs" / "ihp-sg13g2" / "eggwake_cal" / "base" / "5_2_route.json"
drc_report = REPORTS / "5_route_drc.rpt"
try:
    drc_count = int(json.loads(metrics_file.read_text())["detailedroute__route__drc_errors"])
    drc_markers = drc_report.read_text().count("violation type:")
except (OSError, KeyError, TypeError, ValueError) as error:
    fail(f"cannot read the detailed route's DRC count: {error!r}")
if drc_markers != drc_count:
    fail(f"{drc_report.relative_to(ROOT)} lists {drc_markers} violations, the metrics {drc_count}")

# Check each corner in its own session
figures = {}
antenna_counts = []
for corner in CORNERS:
    print(f"flow: final checks at the {corner} corner", flush=True)
    corner_log = WORK / f"final_{corner}.log"
    orfs("run", corner_log, {"CHECK_CORNER": corner}, RUN_SCRIPT=ROOT / "flow" / "final.tcl",
         RUN_LOG_NAME_STEM=f"final_{corner}")
    text = corner_log.read_text(errors="replace")
    source = corner_log.relative_to(ROOT)
    if re.search(r"^\[ERROR", text, re.MULTILINE):
        fail(f"errors in {source}")
    figures[f"setup_slack_{corner}_ns"] = number(text, r"^check setup_slack_ns (\S+)$", source)
    figures[f"hold_slack_{corner}_ns"] = number(text, r"^check hold_slack_ns (\S+)$", source)
    antennas = number(text, r"^check antenna_violations (\S+)$", source)
    if antennas != number(text, r"^\[INFO ANT-0002\] Found (\d+) net violations", source):
        fail(f"antenna counts disagree in {source}")
    antenna_counts.append(antennas)

# Report
print(f"flow: done in {time.monotonic() - started:.0f} s, logs in {WORK.relative_to(ROOT)}", flush=True)
usage = resource.getrusage(resource.RUSAGE_CHILDREN)
print(f"route_violations = {drc_count + int(max(antenna_counts))}")
for corner in CORNERS:
    print(f"setup_slack_{corner}_ns = {figures[f'setup_slack_{corner}_ns']:.4f}")
    print(f"hold_slack_{corner}_ns = {figures[f'hold_slack_{corner}_ns']:.4f}")
print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
