import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

DESIGN = "sinc3_decim"
PLATFORM = "sky130hd"
CONFIG = "flow/config.mk"
SDC = "flow/sinc3_decim.sdc"
SLACK_SCRIPT = "flow/slack.tcl"
KIT_LIB = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
SLOW_LIB = "sky130_fd_sc_hd__ss_100C_1v60.lib"
FAST_LIB = "sky130_fd_sc_hd__ff_n40C_1v95.lib"
CORES = 3

# a slack this large means that no path was timed
UNTIMED_NS = 1000.0

SLACK_LINE = re.compile(r"decim_flow worst_slack_ns (\S+)")
CHECK_SETUP = re.compile(r"decim_flow check_setup begin\n(.*?)decim_flow check_setup end", re.DOTALL)


class FlowError(RuntimeError):
    pass


def run(command, log, environment=None, folder=None):
    try:
        with open(log, "w") as stream:
            result = subprocess.run(command, cwd=folder, env=environment, stdout=stream, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise FlowError(f"{command[0]} is not installed") from None
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-30:]
        print("\n".join(tail))
        raise FlowError(f"{command[0]} exited with {result.returncode} (log: {log})")
    return Path(log).read_text(errors="replace")


def flow_environment():
    environment = dict(os.environ)

    # An outer make's flags (jobserver, -n, -k) must not reach the flow's own make.
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEFILES"):
        environment.pop(name, None)
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not environment.get(name):
            raise FlowError(f"${name} is not set")
    return environment


def drc_errors(report):
    try:
        root = ElementTree.parse(report).getroot()
    except FileNotFoundError:
        raise FlowError(f"{report}: no DRC report") from None
    except (OSError, ElementTree.ParseError) as error:
        raise FlowError(f"{report}: cannot read the DRC report: {error}") from None
    if root.tag != "report-database" or root.find("categories") is None:
        raise FlowError(f"{report}: not a KLayout report database")
    items = root.find("items")
    if items is None:
        raise FlowError(f"{report}: the report has no items section")
    return len(items.findall("item"))


def worst_slack(log_text, log):
    holes = CHECK_SETUP.search(log_text)
    if holes is None:
        raise FlowError(f"{log}: check_setup did not run")
    if holes[1].strip():
        print(holes[1].rstrip())
        raise FlowError(f"{log}: check_setup found unconstrained or unclocked paths")

    values = SLACK_LINE.findall(log_text)
    if len(values) != 1:
        raise FlowError(f"{log}: expected one worst slack line, found {len(values)}")
    try:
        slack = float(values[0])
    except ValueError:
        raise FlowError(f"{log}: worst slack {values[0]!r} is not a number") from None
    if not math.isfinite(slack) or abs(slack) >= UNTIMED_NS:
        raise FlowError(f"{log}: worst slack {values[0]} ns, so no path was timed")
    return slack


def sta(root, results, lib, delay, log, environment):
    environment = dict(environment,
                       DECIM_LIB=str(lib),
                       DECIM_ODB=str(results / "6_final.odb"),
                       DECIM_SPEF=str(results / "6_final.spef"),
                       DECIM_SDC=str(root / SDC),
                       DECIM_DELAY=delay)
    for name in ("DECIM_ODB", "DECIM_SPEF"):
        if not Path(environment[name]).is_file():
            raise FlowError(f"the flow left no {environment[name]}")
    command = ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(root / SLACK_SCRIPT)]
    return worst_slack(run(command, log, environment), log)


def flow(root, folder):
    environment = flow_environment()
    lib = Path(environment["PDK_ROOT"]) / KIT_LIB
    for path in (root / CONFIG, root / SDC, root / SLACK_SCRIPT, lib / SLOW_LIB, lib / FAST_LIB):
        if not path.is_file():
            raise FlowError(f"missing {path}")

    # every run starts from an empty work folder, so that no old result is read
    work = folder / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    make = ["make", "-C", environment["FLOW_HOME"], f"DESIGN_CONFIG={root / CONFIG}",
            f"WORK_HOME={work}", f"NUM_CORES={CORES}"]
    run([*make, "finish"], folder / "flow.log", environment)
    run([*make, "drc"], folder / "drc.log", environment)

    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    return {
        "setup_slack_ns": sta(root, results, lib / SLOW_LIB, "max", folder / "sta_slow.log", environment),
        "hold_slack_ns": sta(root, results, lib / FAST_LIB, "min", folder / "sta_fast.log", environment),
        "drc_errors": drc_errors(reports / "6_drc.lyrdb"),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m suisigma.decim_flow",
                                     description="ORFS run of the sinc3 decimator on sky130hd, with its slack and DRC.")
    parser.add_argument("--folder", help="work folder (default: $SIGNOFF_DIR, else build/decim_flow)")
    options = parser.parse_args(argv)

    root = Path.cwd()
    folder = Path(options.folder or os.environ.get("SIGNOFF_DIR") or root / "build" / "decim_flow").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        found = flow(root, folder)
    except FlowError as error:
        print(f"suisigma.decim_flow: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {found['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.3f}")
    print(f"drc_errors = {found['drc_errors']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
