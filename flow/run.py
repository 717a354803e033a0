#!/usr/bin/env python3
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
WORK = ROOT / "build" / "flow"
STAGE = Path("sky130hd") / "encoder" / "base"
PERIODS = {"": 3.33, "_2p5": 2.5}


class FlowError(Exception):
    pass


def make(*targets, log=None):
    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={WORK}", *targets]
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if log:
        log.write_text(result.stdout)
    if result.returncode != 0:
        tail = "\n".join(result.stdout.splitlines()[-30:])
        raise FlowError(f"{' '.join(targets)} failed:\n{tail}")
    return result.stdout


def variable(name):
    output = make(f"print-{name}")
    match = re.search(rf"^{name}\s*[:=]\s*(.*)$", output, re.M)
    if not match or not match.group(1).split():
        raise FlowError(f"{name} is not set in {CONFIG}")
    return match.group(1).split()


def route_violations():
    metrics = WORK / "logs" / STAGE / "5_2_route.json"
    if not metrics.exists():
        raise FlowError(f"{metrics} missing")
    value = json.loads(metrics.read_text()).get("detailedroute__route__drc_errors")
    if value is None:
        raise FlowError(f"{metrics} has no detailed-route violation count")
    return int(value)


def corner_slack(library, period, tag):
    environment = dict(os.environ, CORNER_LIB=library, CLOCK_PERIOD=str(period),
                       RESULTS=str(WORK / "results" / STAGE))
    command = ["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1",
               str(ROOT / "flow" / "sta.tcl")]
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            text=True, env=environment)
    (WORK / f"sta_{tag}.rpt").write_text(result.stdout)
    if result.returncode != 0:
        raise FlowError(f"timing at {tag} failed, see build/flow/sta_{tag}.rpt")
    if re.search(r"unconstrained|unclocked|no clock", result.stdout, re.I):
        raise FlowError(f"timing at {tag} has unconstrained or unclocked points")
    figures = dict(re.findall(r"^(endpoints|setup_slack|hold_slack) (\S+)$", result.stdout, re.M))
    if len(figures) != 3 or int(figures["endpoints"]) == 0:
        raise FlowError(f"timing at {tag} reported no constrained endpoint")
    return float(figures["setup_slack"]), float(figures["hold_slack"])


def main():
    if "FLOW_HOME" not in os.environ:
        print("run.py: FLOW_HOME is not set", file=sys.stderr)
        return 1
    try:
        if WORK.exists():
            shutil.rmtree(WORK)
        WORK.mkdir(parents=True)
        make(log=WORK / "flow.log")
        for name in ("6_final.odb", "6_final.spef"):
            if not (WORK / "results" / STAGE / name).exists():
                raise FlowError(f"the flow wrote no {name}")

        libraries = {corner: variable(f"{corner.upper()}_LIB_FILES")[0] for corner in ("slow", "fast")}
        figures = {"drc_violations": route_violations()}
        for suffix, period in PERIODS.items():
            setup, hold = [], []
            for corner, library in libraries.items():
                corner_setup, corner_hold = corner_slack(library, period, f"{corner}{suffix}")
                setup.append(corner_setup)
                hold.append(corner_hold)
            figures[f"setup_slack{suffix}_ns"] = min(setup)
            if not suffix:
                figures["hold_slack_ns"] = min(hold)
    except FlowError as error:
        print(f"run.py: {error}", file=sys.stderr)
        return 1

    for name in ("setup_slack_ns", "hold_slack_ns", "drc_violations", "setup_slack_2p5_ns"):
        value = figures[name]
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
