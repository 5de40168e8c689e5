#!/usr/bin/env python3
# Control logic flow

import argparse
import fcntl
import math
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "megdel_ctrl"
PLATFORM = "ihp-sg13g2"
POWER_PERIOD_NS = 1e3 / 75.0
CORNER_LIBS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typ": "sg13g2_stdcell_typ_1p20V_25C.lib",
}
MATCHED = {"Match", "MatchWithWarning"}


class FlowError(Exception):
    pass


def say(text):
    print(f"flow: {text}", flush=True)


def read_figures(text, names):
    """Take the `flow_report: name = value` lines of one OpenROAD run."""
    figures = {}
    for match in re.finditer(r"^flow_report: (\w+) = (\S+)\s*$", text, re.M):
        name, value = match.groups()
        try:
            figures[name] = float(value)
        except ValueError:
            raise FlowError(f"report line for {name} does not hold a number: {value!r}")
        if not math.isfinite(figures[name]):
            raise FlowError(f"report line for {name} is not finite: {value!r}")
    missing = [name for name in names if name not in figures]
    if missing:
        raise FlowError(f"report lacks {', '.join(missing)}")
    return figures


def worst(values):
    """The smallest slack over the corners."""
    if not values:
        raise FlowError("no corner was timed")
    # OpenSTA gives a slack of about 1e30 when no path is constrained.
    if max(values) > 100:
        raise FlowError(f"a corner timed no path (slack {max(values):g} ns)")
    return min(values)


def count_route_violations(text):
    """Violations left by the detailed router in its DRC report."""
    return len(re.findall(r"^\s*violation type:", text, re.M | re.I))


def count_drc(lyrdb):
    """Split the deck's markers into global minimum-density markers and the rest."""
    try:
        root = ET.parse(lyrdb).getroot()
    except (ET.ParseError, OSError) as error:
        raise FlowError(f"DRC database {lyrdb} cannot be read: {error}")
    categories = root.find("categories")
    items = root.find("items")
    if categories is None or items is None:
        raise FlowError(f"DRC database {lyrdb} has no categories or items")

    descriptions = {}
    for category in categories.iter("category"):
        name = (category.findtext("name") or "").strip().strip("'")
        descriptions[name] = category.findtext("description") or ""

    density, other, ratios = {}, {}, {}
    for item in items.findall("item"):
        rule = (item.findtext("category") or "").strip().strip("'")
        if not rule:
            raise FlowError(f"DRC database {lyrdb} holds a marker with no rule")
        count = int(item.findtext("multiplicity") or 1)
        global_minimum = re.search(r"Min\. global \w+ density", descriptions.get(rule, ""))
        tally = density if global_minimum else other
        tally[rule] = tally.get(rule, 0) + count
        for value in item.iter("value"):
            ratio = re.search(r"ratio_percent\s*:\s*([\d.]+)", value.text or "")
            if global_minimum and ratio:
                ratios[rule] = float(ratio.group(1))
    return other, density, ratios


def count_lvs(statuses):
    """Cross-reference entries of the LVS comparison that did not match."""
    statuses = list(statuses)
    if not statuses:
        raise FlowError("LVS cross-reference is empty")
    return sum(1 for status in statuses if status not in MATCHED)


def lvs_statuses(lvsdb):
    try:
        import klayout.db as kdb
    except ImportError:
        raise FlowError("the klayout Python module is missing, so the LVS database cannot be read")

    lvs = kdb.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    xref = lvs.xref()
    if xref is None:
        raise FlowError(f"LVS database {lvsdb} holds no cross-reference")
    for circuits in xref.each_circuit_pair():
        yield str(circuits.status())
        for pairs in (xref.each_net_pair(circuits), xref.each_device_pair(circuits),
                      xref.each_pin_pair(circuits), xref.each_subcircuit_pair(circuits)):
            for pair in pairs:
                yield str(pair.status())


def run(command, log, cwd=ROOT, env=None, stage_pattern=None):
    """Run one tool with its output in a log, and echo the stages it starts."""
    start = time.time()
    with open(log, "w") as handle:
        process = subprocess.Popen(command, cwd=cwd, env=env, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            handle.write(line)
            if stage_pattern:
                match = re.search(stage_pattern, line)
                if match:
                    say(f"  stage {match.group(1)}")
        process.wait()
    return process.returncode, time.time() - start


def require(path):
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise FlowError(f"{path.relative_to(ROOT) if path.is_relative_to(ROOT) else path} is missing or empty")
    return path


def openroad(build, corner, results, extra=None):
    """One OpenROAD run of flow/report.tcl on the final database."""
    env = dict(os.environ, FLOW_RESULTS=str(results), FLOW_CORNER=corner,
               FLOW_SDC=str(ROOT / "flow" / "constraint.sdc"),
               FLOW_LIB=str(Path(os.environ["FLOW_HOME"]) / "platforms" / PLATFORM / "lib"
                            / CORNER_LIBS.get(corner, CORNER_LIBS["typ"])))
    env.update(extra or {})
    log = build / f"report_{corner}.log"
    code, seconds = run(["openroad", "-no_init", "-exit", str(ROOT / "flow" / "report.tcl")],
                        log, env=env)
    if code != 0:
        raise FlowError(f"OpenROAD report at {corner} failed (log {log.relative_to(ROOT)})")
    return log.read_text(), seconds


def main():
    parser = argparse.ArgumentParser(description="Control logic through the stock OpenROAD flow")
    parser.add_argument("--cores", type=int, default=2)
    args = parser.parse_args()

    # A sign-off run starts the bench at every corner side by side, though the flow has no
    # corner. Only the run at tt does the work, and the others stop before they touch build/flow.
    corner = os.environ.get("SIGNOFF_CORNER")
    if corner and corner != "tt":
        raise FlowError(f"the flow runs once, in the sign-off run at tt; the run at {corner} "
                        "measures nothing")

    # Hold a lock beside the work folder, so that a second run started at the same time
    # stops at once instead of removing the first one's files.
    build = ROOT / "build" / "flow"
    build.parent.mkdir(parents=True, exist_ok=True)
    lock = open(ROOT / "build" / "flow.lock", "w")
    try:
        fcntl.flock(lock, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except BlockingIOError:
        raise FlowError("another flow run holds build/flow.lock")

    # check the tools and the kit
    for variable in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(variable):
            raise FlowError(f"{variable} is not set")
    for tool in ("make", "openroad", "yosys", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    python = os.environ.get("PYTHON_EXE") or sys.executable
    kit = Path(os.environ["PDK_ROOT"]) / PLATFORM
    klayout_tech = kit / "libs.tech" / "klayout" / "tech"
    cell_cdl = require(kit / "libs.ref" / "sg13g2_stdcell" / "cdl" / "sg13g2_stdcell.cdl")

    if build.exists():
        shutil.rmtree(build)
    build.mkdir(parents=True)
    results = build / "results" / PLATFORM / DESIGN / "base"
    reports = build / "reports" / PLATFORM / DESIGN / "base"
    seconds = {}

    # run the stock flow from synthesis to the final GDS
    say(f"OpenROAD flow on {args.cores} cores, work in build/flow")
    make = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
            f"WORK_HOME={build}", f"ROOT={ROOT}", f"NUM_CORES={args.cores}", "finish"]
    code, seconds["flow"] = run(make, build / "flow.log", stage_pattern=r"^Running \S+, stage (\S+)")
    if code != 0:
        raise FlowError("the OpenROAD flow failed (log build/flow/flow.log)")
    for name in ("6_final.odb", "6_final.gds", "6_final.spef", "1_2_yosys.v"):
        require(results / name)
    say(f"flow done in {seconds['flow']:.0f} s")

    # check the route
    route_violations = count_route_violations(require_text(reports / "5_route_drc.rpt"))
    text, seconds["layout"] = openroad(build, "layout", results, {
        "FLOW_CELL_CDL": str(cell_cdl), "FLOW_CDL": str(build / "megdel_ctrl.cdl")})
    layout = read_figures(text, ["unrouted_nets", "antenna_nets", "core_area_um2"])
    say(f"route: {route_violations} router violations, {layout['antenna_nets']:.0f} antenna nets, "
        f"{layout['unrouted_nets']:.0f} unrouted nets")

    # time the slow and the fast corner, one at a time
    timing = {}
    for corner in ("slow", "fast"):
        text, seconds[corner] = openroad(build, corner, results)
        timing[corner] = read_figures(text, ["setup_slack_ns", "hold_slack_ns", "slew_violations",
                                             "cap_violations", "fanout_violations"])
        say(f"{corner}: setup slack {timing[corner]['setup_slack_ns']:.3f} ns, "
            f"hold slack {timing[corner]['hold_slack_ns']:.3f} ns")

    # report power at the typical corner
    text, seconds["power"] = openroad(build, "typ", results,
                                      {"FLOW_POWER_PERIOD": f"{POWER_PERIOD_NS:.4f}"})
    power = read_figures(text, ["power_mw"])
    say(f"power at typical, 75 MHz: {power['power_mw']:.3f} mW")

    # run the kit's DRC deck on the final GDS
    drc_dir = build / "drc"
    say("kit DRC deck (deep mode, with antenna rules)")
    code, seconds["drc"] = run([python, str(klayout_tech / "drc" / "run_drc.py"),
                                f"--path={results / '6_final.gds'}", f"--topcell={DESIGN}",
                                f"--run_dir={drc_dir}", "--run_mode=deep", f"--mp={args.cores}",
                                f"--density_thr={args.cores}", "--antenna"],
                               build / "drc.log")
    drc_log = (build / "drc.log").read_text()
    if re.search(r"traceback|exception", drc_log, re.I) or not re.search(
            r"KLayout DRC Check (Passed|Failed)", drc_log):
        raise FlowError("the kit's DRC did not run to its end (log build/flow/drc.log)")
    lyrdb = list(drc_dir.glob("*_full.lyrdb")) or list(drc_dir.glob("*.lyrdb"))
    if len(lyrdb) != 1:
        raise FlowError(f"expected one DRC database in build/flow/drc, found {len(lyrdb)}")
    drc_other, drc_density, ratios = count_drc(lyrdb[0])
    for rule, count in sorted({**drc_other, **drc_density}.items()):
        density = f" (density {ratios[rule]:.1f} %)" if rule in ratios else ""
        say(f"  DRC {rule}: {count}{density}")

    # run the kit's LVS on the routed GDS against the flow's netlist
    say("kit LVS (deep mode)")
    netlist = build / "megdel_ctrl_lvs.cdl"
    netlist.write_text(cell_cdl.read_text() + require(build / "megdel_ctrl.cdl").read_text())
    lvs_dir = build / "lvs"
    code, seconds["lvs"] = run([python, str(klayout_tech / "lvs" / "run_lvs.py"),
                                f"--layout={results / '6_final.gds'}", f"--netlist={netlist}",
                                f"--topcell={DESIGN}", f"--run_dir={lvs_dir}", "--run_mode=deep"],
                               build / "lvs.log")
    lvsdb = require(lvs_dir / "6_final.lvsdb")
    lvs_errors = count_lvs(lvs_statuses(lvsdb))
    if code != 0 and lvs_errors == 0:
        raise FlowError("the kit's LVS exited with an error but left a matching database "
                        "(log build/flow/lvs.log)")

    for step, value in seconds.items():
        say(f"{step} took {value:.0f} s")

    # figures
    slow, fast = timing["slow"], timing["fast"]
    figures = {
        "setup_slack_ns": worst([slow["setup_slack_ns"], fast["setup_slack_ns"]]),
        "hold_slack_ns": worst([slow["hold_slack_ns"], fast["hold_slack_ns"]]),
        "setup_slack_slow_ns": slow["setup_slack_ns"],
        "setup_slack_fast_ns": fast["setup_slack_ns"],
        "hold_slack_slow_ns": slow["hold_slack_ns"],
        "hold_slack_fast_ns": fast["hold_slack_ns"],
        "electrical_violations": sum(corner[name] for corner in (slow, fast) for name in
                                     ("slew_violations", "cap_violations", "fanout_violations")),
        "route_violations": route_violations + layout["antenna_nets"] + layout["unrouted_nets"],
        "drc_errors": sum(drc_other.values()),
        "drc_density_min_errors": sum(drc_density.values()),
        "lvs_errors": lvs_errors,
        "power_mw": power["power_mw"],
        "core_area_um2": layout["core_area_um2"],
    }
    for name, value in figures.items():
        print(f"{name} = {value:g}")

    if figures["route_violations"] > 0:
        say("FAIL: the route holds violations")
        return 1
    return 0


def require_text(path):
    """A report that may be empty when it holds nothing, but must exist."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path.relative_to(ROOT)} is missing")
    return path.read_text()


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as error:
        say(f"FAIL: {error}")
        sys.exit(1)
