#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PLATFORM = "ihp-sg13g2"
DESIGN = "eldra_correction"
VARIANT = "base"
CORNERS = ("slow", "fast")

RULE = "=" * 74
VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", re.M)
CORNER = re.compile(r"^Corner: (\S+)\s*$", re.M)
SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$", re.M)


class ReportError(Exception):
    pass


# ROUTING
def route_violations(log_text, drc_text):
    # The last iteration's count must agree with the DRC report, which is empty when clean
    counts = VIOLATIONS.findall(log_text)
    if not counts:
        raise ReportError("no 'Number of violations' line in the detailed routing log")
    count = int(counts[-1])
    if (count == 0) != (drc_text.strip() == ""):
        state = "empty" if not drc_text.strip() else "not empty"
        raise ReportError(f"the routing log counts {count} violations and the DRC report is {state}")
    return count


# TIMING
def section(report_text, title):
    lines = report_text.splitlines()
    starts = [number for number, line in enumerate(lines) if line.strip() == title]
    if len(starts) != 1:
        raise ReportError(f"{len(starts)} sections '{title}' in the final report")
    start = starts[0] + 1
    if start >= len(lines) or not lines[start].startswith("-----"):
        raise ReportError(f"section '{title}' has no dashed line under its title")
    end = start + 1
    while end < len(lines) and lines[end].strip() != RULE:
        end += 1
    return "\n".join(lines[start + 1:end])


def worst_slack(report_text, delay):
    # report_checks gives one path a group, each at the corner where that group is worst
    body = section(report_text, f"finish report_checks -path_delay {delay}")
    paths = re.split(r"^(?=Startpoint: )", body, flags=re.M)[1:]
    if not paths:
        raise ReportError(f"no path in the final report's -path_delay {delay} section")
    slacks = []
    for path in paths:
        corners = CORNER.findall(path)
        if len(corners) != 1 or corners[0] not in CORNERS:
            raise ReportError(f"a -path_delay {delay} path names corners {corners}, not slow or fast")
        found = SLACK.findall(path)
        if len(found) != 1:
            raise ReportError(f"a -path_delay {delay} path has {len(found)} slack lines")
        text, verdict = found[0]
        try:
            slack = float(text)
        except ValueError:
            raise ReportError(f"slack '{text}' is not a number") from None
        if (verdict == "MET" and slack < 0) or (verdict == "VIOLATED" and slack > 0):
            raise ReportError(f"slack {text} is marked {verdict}")
        if verdict == "VIOLATED" and slack == 0:
            # A miss that the report rounds to zero is taken one step of its resolution lower, so it fails
            slack = -0.01
        slacks.append(slack)
    return min(slacks)


def figures(work):
    logs = Path(work) / "logs" / PLATFORM / DESIGN / VARIANT
    reports = Path(work) / "reports" / PLATFORM / DESIGN / VARIANT
    try:
        route_log = (logs / "5_2_route.log").read_text()
        drc = (reports / "5_route_drc.rpt").read_text()
        final = (reports / "6_finish.rpt").read_text()
    except OSError as error:
        raise ReportError(f"can't read a report ({error})") from None
    return {
        "route_violations": route_violations(route_log, drc),
        "setup_slack_ns": worst_slack(final, "max"),
        "hold_slack_ns": worst_slack(final, "min"),
    }


# RUN
def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--read", metavar="WORK", help="read the reports of a finished run in WORK and run nothing")
    args = parser.parse_args(argv)

    if args.read:
        work = Path(args.read)
    else:
        signoff_dir = os.environ.get("SIGNOFF_DIR")
        work = Path(signoff_dir) / "flow" if signoff_dir else ROOT / "build" / "flow"
        work.mkdir(parents=True, exist_ok=True)

        # The flow's own output goes to a log, so that none of its lines reads as a figure
        log = work / "run.log"
        with open(log, "w") as out:
            run = subprocess.run([str(ROOT / "flow" / "run.sh"), str(work)], cwd=ROOT,
                                 stdout=out, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        if run.returncode != 0:
            tail = log.read_text(errors="replace").splitlines()[-30:]
            print("\n".join(tail), file=sys.stderr)
            print(f"flow: flow/run.sh failed with status {run.returncode}, log in {log}", file=sys.stderr)
            return 1

    try:
        values = figures(work)
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {values['route_violations']}")
    print(f"setup_slack_ns = {values['setup_slack_ns']:g}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
