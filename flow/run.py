#!/usr/bin/env python3
"""Stock OpenROAD flow on rw_trim: routed slack at the slow and fast corners of both supply ranges, and routing violations."""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

FLOW_DIR = Path(__file__).resolve().parent
ROOT = FLOW_DIR.parent
CORNER_LIBS = {
    "slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_100C_1v95.lib",
}
# The 1.5 V mode, 1.425 to 1.575 V: each library past the mode's own supply range, as above.
LP_CORNER_LIBS = {
    "lp_slow": "sky130_fd_sc_hd__ss_n40C_1v40.lib",
    "lp_fast": "sky130_fd_sc_hd__ff_100C_1v65.lib",
}
FLOW_SECONDS = 900
STA_SECONDS = 120
NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


class FlowError(Exception):
    pass


def run(command, log, cwd, env, seconds):
    with open(log, "w") as output:
        try:
            result = subprocess.run(command, cwd=cwd, env=env, stdout=output, stderr=subprocess.STDOUT,
                                    timeout=seconds)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{command[0]}: no end within {seconds} s (log {log})")
    if result.returncode != 0:
        tail = "".join(Path(log).read_text(errors="replace").splitlines(keepends=True)[-30:])
        raise FlowError(f"{' '.join(command[:2])} exited with {result.returncode} (log {log})\n{tail}")
    return Path(log).read_text(errors="replace")


def one_figure(text, name, source):
    found = re.findall(rf"^{name} {NUMBER}$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{source}: {len(found)} '{name}' lines; expected 1")
    value = float(found[0])
    # OpenSTA gives 1e30 where nothing is timed.
    if abs(value) > 1e3:
        raise FlowError(f"{source}: {name} {value} means no timed path")
    return value


def route_violations(log_dir, reports_dir):
    metrics = json.loads((log_dir / "5_2_route.json").read_text())
    count = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(count, int):
        raise FlowError("5_2_route.json has no detailedroute__route__drc_errors count")

    # cross-check against the router's own report
    report = reports_dir / "5_route_drc.rpt"
    listed = report.read_text().count("violation type:") if report.exists() else 0
    if listed != count:
        raise FlowError(f"router metrics give {count} violations, {report} lists {listed}")
    return count


def main():
    flow_home = os.environ.get("FLOW_HOME")
    pdk_root = os.environ.get("PDK_ROOT")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow scripts")
    if not pdk_root:
        raise FlowError("PDK_ROOT is not set")
    lib_dir = Path(pdk_root) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
    for name in [*CORNER_LIBS.values(), *LP_CORNER_LIBS.values()]:
        if not (lib_dir / name).is_file():
            raise FlowError(f"no {lib_dir / name}")
    if shutil.which("openroad") is None:
        raise FlowError("openroad is not on PATH")

    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work_home = work / "orfs"
    # A result left from an earlier run must never be read as this run's.
    if work_home.exists():
        shutil.rmtree(work_home)
    work_home.mkdir(parents=True)

    cores = min(len(os.sched_getaffinity(0)), 4)
    env = dict(os.environ, FLOW_HOME=flow_home, WORK_HOME=str(work_home), NUM_CORES=str(cores),
               DESIGN_CONFIG=str(FLOW_DIR / "config.mk"))
    run(["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
         f"WORK_HOME={work_home}", f"NUM_CORES={cores}", "finish"],
        work / "flow.log", work_home, env, FLOW_SECONDS)

    results = work_home / "results/sky130hd/rw_trim/base"
    odb = results / "6_final.odb"
    spef = results / "6_final.spef"
    for path in (odb, spef):
        if not path.is_file():
            raise FlowError(f"the flow wrote no {path}")

    def slack(corners, sdc):
        """The worst setup and hold slack over corners, one corner a session."""
        setup, hold = [], []
        for corner, lib in corners.items():
            sta_env = dict(env, RW_ODB=str(odb), RW_SPEF=str(spef), RW_LIB=str(lib_dir / lib),
                           RW_SDC=str(FLOW_DIR / sdc))
            text = run(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW_DIR / "slack.tcl")],
                       work / f"slack_{corner}.log", work_home, sta_env, STA_SECONDS)
            if int(one_figure(text, "endpoints", corner)) == 0:
                raise FlowError(f"{corner}: no timing endpoints")
            unchecked = re.findall(r"^Warning: There (?:is|are) .*$", text, re.MULTILINE)
            if unchecked:
                raise FlowError(f"{corner}: check_setup: {' '.join(unchecked)}")
            setup.append(one_figure(text, "setup_slack", corner))
            hold.append(one_figure(text, "hold_slack", corner))
            print(f"flow: {corner}: setup {setup[-1]:.3f} ns, hold {hold[-1]:.3f} ns", file=sys.stderr)
        return min(setup), min(hold)

    # The flow repairs at the 1.8 V libraries only; the 1.5 V mode times the same routed design.
    setup, hold = slack(CORNER_LIBS, "constraint.sdc")
    lp_setup, lp_hold = slack(LP_CORNER_LIBS, "constraint_lp.sdc")

    logs = work_home / "logs/sky130hd/rw_trim/base"
    reports = work_home / "reports/sky130hd/rw_trim/base"
    violations = route_violations(logs, reports)

    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"route_violations = {violations}")
    # the same routed design in the 1.5 V mode, 50 MHz
    print(f"lp_setup_slack_ns = {lp_setup:.3f}")
    print(f"lp_hold_slack_ns = {lp_hold:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FlowError, OSError, ValueError) as error:
        print(f"flow failed: {error}", file=sys.stderr)
        sys.exit(1)
