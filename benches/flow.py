"""Stock OpenROAD flow of the conversion control"""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "benches" / "flow" / "config.mk"
SDC = ROOT / "benches" / "flow" / "saawta_ctrl.sdc"
STA_SCRIPT = ROOT / "benches" / "flow" / "sta.tcl"
DESIGN = "saawta_ctrl"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
TOOLS = ("make", "yosys", "openroad", "sta")


class FlowError(Exception):
    pass


# Route reports

def route_drc_count(report_text, log_text):
    """Routing DRC markers left after detailed routing.

    The marker file is empty when the route is clean, so the count is also read
    from the router's last summary in its log, and the larger one is kept.
    """
    markers = len(re.findall(r"^\s*violation type:", report_text, re.MULTILINE))
    if report_text.strip() and markers == 0:
        raise FlowError("route DRC report holds no marker that can be read")
    summaries = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\S+)", log_text)
    if not summaries:
        raise FlowError("route log has no violation count (DRT-0199)")
    last = summaries[-1].rstrip(".")
    if not re.fullmatch(r"\d+", last):
        raise FlowError(f"route log violation count {last!r} is not a count")
    return max(markers, int(last))


def antenna_count(log_text):
    """Nets that break the antenna rule in the last check after routing."""
    found = re.findall(r"\[INFO ANT-0002\] Found (\S+) net violations", log_text)
    if not found:
        raise FlowError("route log has no antenna check (ANT-0002)")
    if not re.fullmatch(r"\d+", found[-1]):
        raise FlowError(f"antenna count {found[-1]!r} is not a count")
    return int(found[-1])


# Timing reports

def corner_slacks(text, corner):
    """Setup and hold slack in ns at one corner, from the timing script's log."""
    if re.search(r"^Error", text, re.MULTILINE):
        raise FlowError(f"timing at {corner} stopped on an error")
    slacks = {}
    for check in ("setup", "hold"):
        found = re.findall(rf"^worst_{check}_slack {re.escape(corner)} (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"timing log at {corner} has {len(found)} {check} slacks, not one")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"{check} slack at {corner} {found[0]!r} is not a number") from None
        if not abs(value) < 1e3:
            raise FlowError(f"{check} slack at {corner} is {found[0]}: no path was timed")
        slacks[check] = value
    return slacks


def worst_slack(slacks):
    """Least slack over every check and corner, with where it lies."""
    if not slacks:
        raise FlowError("no slack to judge")
    where = min(slacks, key=slacks.get)
    return slacks[where], where


# Running

def run(command, log_path, env, timeout):
    with open(log_path, "w") as log:
        try:
            done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=env, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{command[0]} ran past {timeout} s, see {log_path}") from None
    if done.returncode != 0:
        tail = Path(log_path).read_text(errors="replace").splitlines()[-20:]
        print("\n".join(tail))
        raise FlowError(f"{' '.join(command[:2])} ... stopped with {done.returncode}, see {log_path}")


def flow_variable(flow_home, env, name):
    """Value of a flow variable as the configuration sets it."""
    command = ["make", "-s", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"print-{name}"]
    done = subprocess.run(command, capture_output=True, text=True, env=env, timeout=120)
    match = re.search(rf"^{name}: (.+)$", done.stdout, re.MULTILINE)
    if done.returncode != 0 or not match:
        raise FlowError(f"cannot read {name} from the flow configuration")
    return match.group(1).split()


def main():
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} not found")
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    if not (Path(flow_home) / "Makefile").is_file():
        raise FlowError(f"no flow at {flow_home}")
    if "PDK_ROOT" not in os.environ:
        raise FlowError("PDK_ROOT is not set")
    out = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    work = out / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # Keep Yosys's abc off a long TMPDIR, where it hangs
    env = dict(os.environ, TMPDIR="/tmp", NUM_CORES="2", WORK_HOME=str(work))

    # Run the flow to the final report. Its make lvs fails as installed, so
    # it is left out.
    print(f"flow: {DESIGN} on {PLATFORM} in {work}", flush=True)
    start = time.time()
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "NUM_CORES=2"],
        out / "orfs.log", env, 1500)
    print(f"flow: routed in {time.time() - start:.0f} s", flush=True)

    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    for path in (results / "6_final.v", results / "6_final.spef", reports / "5_route_drc.rpt",
                 logs / "5_2_route.log"):
        if not path.is_file():
            raise FlowError(f"flow left no {path.name}")

    # Count the violations left after routing
    route_log = (logs / "5_2_route.log").read_text(errors="replace")
    drc = route_drc_count((reports / "5_route_drc.rpt").read_text(errors="replace"), route_log)
    antennas = antenna_count(route_log)

    # Time the routed design one corner at a time
    slacks = {}
    for corner in CORNERS:
        libraries = flow_variable(flow_home, env, f"{corner.upper()}_LIB_FILES")
        if len(libraries) != 1 or not Path(libraries[0]).is_file():
            raise FlowError(f"{corner} corner needs one Liberty file, got {libraries}")
        print(f"timing: {corner} corner, {Path(libraries[0]).name}", flush=True)
        corner_env = dict(env, FLOW_RESULTS=str(results), FLOW_CORNER=corner,
                          FLOW_LIBERTY=libraries[0], FLOW_SDC=str(SDC))
        log_path = out / f"sta_{corner}.log"
        run(["sta", "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)], log_path, corner_env, 300)
        for check, value in corner_slacks(log_path.read_text(errors="replace"), corner).items():
            slacks[f"{check}_slack_{corner}"] = value

    worst, where = worst_slack(slacks)
    print(f"route_drc = {drc}")
    print(f"antenna_nets = {antennas}")
    for name, value in slacks.items():
        print(f"{name} = {value:.4f}")
    print(f"worst_slack = {worst:.4f}")
    print(f"violations = {drc + antennas}")
    print(f"flow: worst slack at {where}, done in {time.time() - start:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
