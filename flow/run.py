#!/usr/bin/env python3
import argparse
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home:
        fail("FLOW_HOME is not set")
    home = Path(home).resolve()
    if not (home / "Makefile").is_file():
        fail(f"{home} has no Makefile")
    return home


def run_flow(home, work):
    command = ["make", "-f", str(home / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", "NUM_CORES=1"]
    with open(work / "flow.log", "w") as log:
        for target in (["clean_all"], []):
            done = subprocess.run(command + target, cwd=ROOT, stdout=log,
                                  stderr=subprocess.STDOUT)
            if done.returncode:
                log.flush()
                tail = (work / "flow.log").read_text(errors="replace").splitlines()[-30:]
                print("\n".join(tail), file=sys.stderr)
                fail(f"make {' '.join(target) or 'all'} exited with {done.returncode}, "
                     f"log in {work / 'flow.log'}")


def metrics(work, stage):
    path = work / "logs" / "sky130hd" / "daric_ctrl" / "base" / f"{stage}.json"
    if not path.is_file():
        fail(f"{path} is missing")
    return json.loads(path.read_text())


def figure(table, key):
    if key not in table:
        fail(f"metric {key} is missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        fail(f"metric {key} is {value!r}, not a number")
    return value


def slack(table, key):
    # an untimed design reports an infinite slack, which must not pass as met
    value = figure(table, key)
    if abs(value) > 1e6:
        fail(f"metric {key} is {value}, so no path was timed")
    return value


def main():
    parser = argparse.ArgumentParser(description="daric_ctrl through the stock OpenROAD flow")
    parser.add_argument("work", type=Path, help="folder for the flow's logs, reports and results")
    parser.add_argument("--image", type=Path, help="copy the flow's picture of the routed block here")
    arguments = parser.parse_args()

    home = flow_home()
    work = arguments.work.resolve()
    if work == home or home in work.parents:
        fail(f"{work} lies inside FLOW_HOME")
    work.mkdir(parents=True, exist_ok=True)

    run_flow(home, work)

    # DRC errors after the last detailed routing pass, and nets that still break the antenna rule
    route = metrics(work, "5_2_route")
    violations = (figure(route, "detailedroute__route__drc_errors")
                  + figure(route, "detailedroute__antenna__violating__nets"))

    # the flow's worst slack spans every corner in CORNERS, with the SDC's derates
    final = metrics(work, "6_report")
    setup = slack(final, "finish__timing__setup__ws")
    hold = slack(final, "finish__timing__hold__ws")
    cells = figure(final, "finish__design__instance__count__stdcell")
    die = figure(final, "finish__design__die__area")

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"cells = {cells}")
    print(f"die_area_um2 = {die:.1f}")

    if arguments.image:
        picture = work / "reports" / "sky130hd" / "daric_ctrl" / "base" / "final_routing.webp.png"
        if not picture.is_file():
            fail(f"{picture} is missing")
        arguments.image.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(picture, arguments.image)


if __name__ == "__main__":
    main()
