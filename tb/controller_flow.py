#!/usr/bin/env python3
"""Routed controller figures."""

import json
import os
import re
import subprocess
import sys

RESULTS = "build/flow/results/sky130hd/lonchop_tctl/base"
LOGS = "build/flow/logs/sky130hd/lonchop_tctl/base"
REPORTS = "build/flow/reports/sky130hd/lonchop_tctl/base"
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}


def fail(message):
    print(f"controller_flow: {message}", file=sys.stderr)
    sys.exit(1)


def need(path):
    if not os.path.isfile(path) or os.path.getsize(path) == 0:
        fail(f"missing or empty {path}")
    return path


def drc_violations():
    metrics = json.load(open(need(f"{LOGS}/5_2_route.json")))
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        fail(f"{key} is not in {LOGS}/5_2_route.json")
    count = int(metrics[key])

    # The router's own report lists one violation per block
    report = f"{REPORTS}/5_route_drc.rpt"
    listed = 0
    if os.path.isfile(report):
        listed = sum(1 for line in open(report) if line.lstrip().lower().startswith("violation type"))
    if listed != count:
        fail(f"{report} lists {listed} violations against {count} in the route metrics")
    return count


def klayout_violations():
    text = open(need(f"{REPORTS}/6_drc_count.rpt")).read().strip()
    if not text.isdigit():
        fail(f"{REPORTS}/6_drc_count.rpt holds {text!r}, not a count")
    return int(text)


def slack(corner, library, out_dir):
    environment = dict(os.environ)
    environment.update(
        TCTL_LIB=need(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/lib", library)),
        TCTL_NETLIST=need(f"{RESULTS}/6_final.v"),
        TCTL_SPEF=need(f"{RESULTS}/6_final.spef"),
        TCTL_SDC=need("flow/constraint.sdc"),
        TCTL_CORNER_NAME=corner,
    )
    command = ["sta", "-no_init", "-no_splash", "-exit", "tb/flow_sta.tcl"]
    run = subprocess.run(command, env=environment, capture_output=True, text=True)
    log = os.path.join(out_dir, f"sta_{corner}.log")
    with open(log, "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0:
        fail(f"OpenSTA failed at the {corner} corner, see {log}")
    if re.search(r"^(Error|\[ERROR)", run.stdout + run.stderr, re.M):
        fail(f"OpenSTA reported an error at the {corner} corner, see {log}")

    figures = {}
    for kind in ("setup", "hold"):
        name = f"{kind}_slack_{corner}_ns"
        match = re.search(rf"^{name} = (\S+)$", run.stdout, re.M)
        if not match:
            fail(f"no {name} in {log}")
        value = float(match.group(1))
        if abs(value) > 1e6:
            fail(f"{name} is {value}: nothing was timed at the {corner} corner")
        figures[name] = value
    return figures


def main():
    out_dir = os.environ.get("SIGNOFF_DIR", "build/flow")
    os.makedirs(out_dir, exist_ok=True)

    print("controller_flow: reading the route metrics and the KLayout DRC count")
    route = drc_violations()
    klayout = klayout_violations()
    figures = {
        "route_drc_violations": route,
        "klayout_drc_violations": klayout,
        "drc_violations": route + klayout,
    }
    for corner, library in CORNERS.items():
        print(f"controller_flow: OpenSTA at the {corner} corner ({library})")
        figures.update(slack(corner, library, out_dir))

    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
