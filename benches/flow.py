#!/usr/bin/env python3
# ============================================================================
# flow.py  Logic through the kit's OpenROAD flow, slack and power
# ============================================================================

import argparse
import fcntl
import hashlib
import os
import re
import resource
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import params as schema  # noqa: E402
from model import run as model_run  # noqa: E402

FLOW    = ROOT / "flow"
DESIGN  = "ustix_logic"
RESULTS = Path("results/sky130hd") / DESIGN / "base"
LOGS    = Path("logs/sky130hd") / DESIGN / "base"
REPORTS = Path("reports/sky130hd") / DESIGN / "base"

BLOCKS  = ["reference", "dco", "mmd", "dtc", "tdc"]
SCENES  = ("slow", "fast")

# Layout that make logic-layout builds, and the settings of config.mk that the
# environment can override
BUILT    = ROOT / "build" / "flow"
DIGEST   = "inputs.sha256"
SETTINGS = ("SYNTH_ARGS", "SYNTH_HIERARCHICAL", "CORE_UTILIZATION", "PLACE_DENSITY",
            "HOLD_SLACK_MARGIN", "TNS_END_PERCENT", "SKIP_BUFFER_REMOVAL", "CTS_ARGS")
CHECKS  = ("setup", "hold", "q_setup")
SEED    = 7

# Power run: FCW 8.0 from loop closure with LMS and dither on, dumped in lock
POWER_FCW     = 8.0
POWER_FROM_NS = 3000.0
POWER_STOP_NS = 8000.0
POWER_SCOPE   = "power_bench/dut"


class FlowError(RuntimeError):
    """A step failed or left a report that cannot be read."""


def kit_files():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise FlowError("PDK_ROOT is not set")
    cells = Path(pdk) / "sky130A/libs.ref/sky130_fd_sc_hd"
    files = {
        "slow":       cells / "lib/sky130_fd_sc_hd__ss_100C_1v60.lib",
        "fast":       cells / "lib/sky130_fd_sc_hd__ff_n40C_1v95.lib",
        "typical":    cells / "lib/sky130_fd_sc_hd__tt_025C_1v80.lib",
        "primitives": cells / "verilog/primitives.v",
        "cells":      cells / "verilog/sky130_fd_sc_hd.v",
    }
    missing = [str(path) for path in files.values() if not path.is_file()]
    if missing:
        raise FlowError(f"kit files missing: {', '.join(missing)}")
    return files


# ----------------------------------------------------------------------------
# Report parsing
# ----------------------------------------------------------------------------

PATH_LINE = re.compile(r"^path (\w+) (\w+) (-?\d+(?:\.\d+)?) (\S+) (\S+)$")


def parse_timing(text):
    """Worst path of each scene and check, and the cell figures.

    Returns {"paths": {(scene, check): (slack, start, end)}, "cells": ...}.
    Every scene and check must hold at least one path, and the report must
    end with its end line.
    """
    lines = text.splitlines()
    if not lines or lines[-1].strip() != "end":
        raise FlowError("timing report is cut short")
    paths = {}
    figures = {}
    for line in lines[:-1]:
        line = line.strip()
        if not line:
            continue
        if line.startswith("path "):
            match = PATH_LINE.match(line)
            if match is None:
                if re.match(r"^path \w+ \w+ none$", line):
                    raise FlowError(f"no timed path: {line}")
                raise FlowError(f"garbled path line: {line}")
            scene, check, slack, start, end = match.groups()
            if scene not in SCENES or check not in CHECKS:
                raise FlowError(f"unknown scene or check: {line}")
            slack = float(slack)
            if (scene, check) not in paths or slack < paths[(scene, check)][0]:
                paths[(scene, check)] = (slack, start, end)
            continue
        match = re.match(r"^(cells|flops|antenna_nets) (\d+)$", line) \
            or re.match(r"^(area_um2) (\d+(?:\.\d+)?)$", line)
        if match is None:
            raise FlowError(f"garbled line in timing report: {line}")
        figures[match[1]] = float(match[2]) if match[1] == "area_um2" else int(match[2])
    wanted = [(scene, check) for scene in SCENES for check in CHECKS]
    absent = [f"{scene} {check}" for scene, check in wanted if (scene, check) not in paths]
    if absent:
        raise FlowError(f"timing report lacks {', '.join(absent)}")
    lacking = {"cells", "flops", "area_um2", "antenna_nets"} - set(figures)
    if lacking:
        raise FlowError(f"timing report lacks {', '.join(sorted(lacking))}")
    if figures["cells"] == 0 or figures["flops"] == 0:
        raise FlowError("the routed design holds no cells or no flops")
    return {"paths": paths, **figures}


def worst(paths, check):
    """Worst slack of a check over both scenes, with its scene and path."""
    scene = min(SCENES, key=lambda name: paths[(name, check)][0])
    return (scene,) + paths[(scene, check)]


def parse_drc(text):
    """Violations in the detailed router's last DRC report."""
    count = len(re.findall(r"^\s*violation type:", text, re.MULTILINE))
    if count == 0 and text.strip():
        raise FlowError("the DRC report holds text but no violation")
    return count


def parse_route_log(text):
    """Violations that the detailed router gave at its last iteration."""
    counts = re.findall(r"Number of violations = (\d+)", text)
    if not counts:
        raise FlowError("the detailed route log gives no violation count")
    return int(counts[-1])


POWER_GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad", "Total")
NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


def parse_power(text):
    """Total power of each group in mW, and the annotated pins.

    The groups must add up to the total within rounding.
    """
    groups = {}
    for name in POWER_GROUPS:
        match = re.search(rf"^{name}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}", text, re.MULTILINE)
        if match is None:
            raise FlowError(f"power report lacks the {name} line")
        groups[name.lower()] = float(match[4]) * 1e3
    parts = sum(groups[name.lower()] for name in POWER_GROUPS[:-1])
    if abs(parts - groups["total"]) > 1e-3 * max(abs(groups["total"]), 1e-6):
        raise FlowError(f"power groups add to {parts:.6f} mW against a total of {groups['total']:.6f}")
    if groups["total"] <= 0:
        raise FlowError("the power report gives no power")
    annotated = re.search(r"^vcd\s+(\d+)$", text, re.MULTILINE)
    unannotated = re.search(r"^unannotated\s+(\d+)$", text, re.MULTILINE)
    if annotated is None or unannotated is None:
        raise FlowError("power report lacks the activity annotation")
    groups["annotated"] = int(annotated[1])
    groups["unannotated"] = int(unannotated[1])
    if groups["annotated"] == 0:
        raise FlowError("the VCD annotated no pin")
    return groups


def parse_antenna_log(text):
    """Net violations that the antenna checker printed last."""
    counts = re.findall(r"Found (\d+) net violations", text)
    if not counts:
        raise FlowError("the timing report's log gives no antenna check")
    return int(counts[-1])


def parse_cpu(text):
    """CPU seconds of one flow step from its time line."""
    match = re.search(rf"CPU time: user {NUMBER} sys {NUMBER}", text)
    if match is None:
        raise FlowError("step log lacks its CPU time")
    return float(match[1]) + float(match[2])


def parse_summary(text):
    """Counts of the power bench's dump window, which must hold lock."""
    if not text.rstrip().endswith("end"):
        raise FlowError("the power bench ended before its summary")
    values = {}
    for line in text.splitlines()[:-1]:
        match = re.match(rf"^(\w+) {NUMBER}$", line.strip())
        if match is None:
            raise FlowError(f"garbled line in the power summary: {line}")
        values[match[1]] = match[2]
    keys = ("lock_at_start", "lock_at_end", "lock_drops", "lol_edges", "ckfb_edges", "unknown_codes")
    lacking = [key for key in keys if key not in values]
    if lacking:
        raise FlowError(f"power summary lacks {', '.join(lacking)}")
    summary = {key: int(values[key]) for key in keys}
    if (summary["lock_at_start"] != 1 or summary["lock_at_end"] != 1 or summary["lock_drops"]
            or summary["lol_edges"] or summary["unknown_codes"] or summary["ckfb_edges"] == 0):
        raise FlowError(f"the loop did not hold lock over the dump: {summary}")
    return summary


def module_of(name, top_text):
    """Module that a hierarchical pin or port name lies in."""
    instances = dict((instance, module) for module, instance in
                     re.findall(r"^\s*(\w+)\s+(?:#\(.*?\)\s*)?(u_\w+)\s*\(", top_text, re.MULTILINE))
    head = name.split(".")[0]
    return instances.get(head, DESIGN if "/" in name or "." not in name else head)


# ----------------------------------------------------------------------------
# Steps
# ----------------------------------------------------------------------------

class Clock:
    """CPU seconds of the children run since the last step."""

    def __init__(self):
        self.steps = {}
        self.last = self.now()

    @staticmethod
    def now():
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        return usage.ru_utime + usage.ru_stime

    def step(self, name):
        now = self.now()
        self.steps[name] = self.steps.get(name, 0.0) + now - self.last
        self.last = now


def run(command, log, **kwargs):
    with open(log, "w") as handle:
        try:
            result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, **kwargs)
        except FileNotFoundError as error:
            raise FlowError(f"{command[0]} is not installed") from error
    if result.returncode != 0:
        tail = Path(log).read_text()[-3000:]
        raise FlowError(f"{command[0]} failed ({result.returncode}), log {log}:\n{tail}")


def openroad(script, log, environment):
    run(["openroad", "-no_init", "-exit", "-threads", "1", str(script)], log,
        env={**os.environ, **environment})


def flow_steps(work):
    """CPU seconds of each stage of the flow from its logs."""
    stages = {}
    for log in sorted((work / LOGS).glob("*.log")):
        if log.name.endswith(".tmp.log"):
            continue
        stage = {"1": "synthesis", "2": "floorplan", "3": "placement", "4": "clock tree",
                 "5": "routing", "6": "final report"}.get(log.name[0])
        if stage is None:
            continue
        stages[stage] = stages.get(stage, 0.0) + parse_cpu(log.read_text())
    return stages


def gate_simulation(folder, files, netlist):
    """VCD of the routed netlist around the block models over a span in lock.

    The kit's functional cell models have no delay but one of 1 ps on every
    flop, which keeps the clock tree free of races and moves no code against
    the block models.
    """
    params = schema.default_params("typical")
    scenario = {"fcw": POWER_FCW, "start": "closure", "stop_us": POWER_STOP_NS * 1e-3,
                "dither": True, "lms": True}
    folder.mkdir(parents=True, exist_ok=True)
    args, _ = model_run.inputs(params, scenario, SEED, folder)
    args.update(vcd=str(folder / "logic.vcd"), dump_from_ns=POWER_FROM_NS, stop_ns=POWER_STOP_NS)
    image = folder / "bench.vvp"
    models = [ROOT / "model" / f"{block}.sv" for block in BLOCKS]
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0.001", "-s", "power_bench",
         "-o", str(image), str(FLOW / "power_bench.sv"), *map(str, models),
         str(files["primitives"]), str(files["cells"]), str(netlist)], folder / "iverilog.log")
    run(["vvp", "-n", str(image)] + [model_run.plusarg(key, value) for key, value in args.items()],
        folder / "vvp.log")
    if "FATAL" in (folder / "vvp.log").read_text():
        raise FlowError(f"the power bench stopped, log {folder / 'vvp.log'}")
    summary = folder / "power_summary.txt"
    if not summary.is_file():
        raise FlowError("the power bench wrote no summary")
    return folder / "logic.vcd", parse_summary(summary.read_text())


# ----------------------------------------------------------------------------
# Built layout
# ----------------------------------------------------------------------------

def tool_version(command):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=60)
    except (FileNotFoundError, subprocess.TimeoutExpired) as error:
        raise FlowError(f"{command[0]} did not give its version") from error
    return result.stdout.strip()


def flow_inputs(root=ROOT, environment=None, versions=None):
    """Digest of everything that the flow's layout follows from."""
    environment = os.environ if environment is None else environment
    if versions is None:
        versions = [tool_version(["openroad", "-version"]), tool_version(["yosys", "-V"])]
    sources = [path for path in sorted((root / "rtl").glob("*.sv")) if path.name != "ustix_cosim.sv"]
    sources += sorted(path for path in (root / "flow").iterdir() if path.is_file())
    digest = hashlib.sha256()
    for path in sources:
        digest.update(f"{path.relative_to(root)}\n".encode())
        digest.update(path.read_bytes())
    for name in ("PDK_ROOT", "FLOW_HOME") + SETTINGS:
        digest.update(f"{name}={environment.get(name, '')}\n".encode())
    for version in versions:
        digest.update(f"{version}\n".encode())
    return digest.hexdigest()


def finished(work):
    return (work / LOGS / "6_report.log").is_file() and (work / RESULTS / "6_final.odb").is_file()


def build(work, log):
    """Run the flow into work and record its inputs once it has finished."""
    work.mkdir(parents=True, exist_ok=True)
    with open(work.parent / f"{work.name}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        (work / DIGEST).unlink(missing_ok=True)
        inputs = flow_inputs()
        run([str(FLOW / "run.sh")], log,
            env={**os.environ, "FLOW_WORK": str(work), "NUM_CORES": os.environ.get("NUM_CORES", "4")})
        if not finished(work):
            raise FlowError(f"the flow left no final report in {work}")
        (work / DIGEST).write_text(inputs + "\n")


def built_layout(work, inputs=None):
    """The layout in work if make logic-layout built it from the present inputs.

    A build still running holds the lock, so this waits for it.
    """
    work.parent.mkdir(parents=True, exist_ok=True)
    with open(work.parent / f"{work.name}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_SH)
        recorded = work / DIGEST
        if not recorded.is_file() or not finished(work):
            return None
        inputs = flow_inputs() if inputs is None else inputs
        return work if recorded.read_text().strip() == inputs else None


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="ustix_logic through the kit's OpenROAD flow")
    parser.add_argument("--reuse", type=Path, help="read a finished flow's work folder, without running it")
    parser.add_argument("--build", action="store_true",
                        help="only build the layout into build/flow, for the bench to read")
    options = parser.parse_args(argv)

    if options.build:
        BUILT.parent.mkdir(parents=True, exist_ok=True)
        build(BUILT, BUILT.parent / "flow.log")
        return

    files = kit_files()
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="flow_")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    clock = Clock()

    # Stock flow
    reused = None
    if options.reuse:
        work = options.reuse.resolve()
    else:
        reused = built_layout(BUILT)
        work = reused or folder / "work"
        if reused is None:
            build(work, folder / "flow.log")
    clock.step("flow")
    stages = flow_steps(work)

    # A layout built before the bench ran is charged with its own logs' time
    if reused is not None:
        clock.steps["flow"] = sum(stages.values())
        print(f"note: the layout was built by make logic-layout from the same inputs "
              f"({(work / DIGEST).read_text().strip()[:12]}), and its CPU time is read from its logs")
    results = work / RESULTS

    # Slack, cells and antennas
    report = folder / "timing.txt"
    openroad(FLOW / "report.tcl", folder / "report.log", {
        "USTIX_RESULTS": str(results), "USTIX_SDC": str(FLOW / "constraint.sdc"),
        "SLOW_LIB_FILES": str(files["slow"]), "FAST_LIB_FILES": str(files["fast"]),
        "USTIX_REPORT": str(report)})
    timing = parse_timing(report.read_text())
    if parse_antenna_log((folder / "report.log").read_text()) != timing["antenna_nets"]:
        raise FlowError("the antenna count of the report and of the checker's log differ")
    clock.step("timing report")

    # Detailed-route DRC, which the report file and the log must agree on
    drc_file = work / REPORTS / "5_route_drc.rpt"
    route_log = work / LOGS / "5_2_route.log"
    for path in (drc_file, route_log):
        if not path.is_file():
            raise FlowError(f"{path.name} is missing")
    drc = parse_drc(drc_file.read_text())
    if drc != parse_route_log(route_log.read_text()):
        raise FlowError(f"the DRC report holds {drc} violations and the route log does not agree")

    # Switching of the routed netlist and its power
    vcd, window = gate_simulation(folder / "power", files, results / "6_final.v")
    clock.step("gate simulation")
    power_report = folder / "power.txt"
    openroad(FLOW / "power.tcl", folder / "power.log", {
        "USTIX_RESULTS": str(results), "USTIX_SDC": str(FLOW / "constraint.sdc"),
        "TYPICAL_LIB_FILES": str(files["typical"]), "USTIX_VCD": str(vcd),
        "USTIX_SCOPE": POWER_SCOPE, "USTIX_REPORT": str(power_report)})
    power = parse_power(power_report.read_text())
    clock.step("power report")

    # Figures
    top = (ROOT / "rtl" / f"{DESIGN}.sv").read_text()
    print("note: ss_100C_1v60 (1.60 V, 100 C) stands in for the slow corner of 1.71 V and 125 C, "
          "for which the kit has no Liberty; fast is ff_n40C_1v95")
    for check in ("setup", "hold", "q_setup"):
        for scene in SCENES:
            slack, start, end = timing["paths"][(scene, check)]
            print(f"worst {check} {scene}: {slack:.3f} ns from {start} to {end} "
                  f"(in {module_of(end, top)})")
    print(f"power: {window['ckfb_edges']} CKFB edges in lock at FCW {POWER_FCW}, "
          f"{power['annotated']} pins annotated from the routed netlist's VCD, {power['unannotated']} not")
    for name, seconds in stages.items():
        print(f"cpu {name}: {seconds / 60:.2f} min")
    for name, seconds in clock.steps.items():
        print(f"cpu bench {name}: {seconds / 60:.2f} min")

    print(f"setup_slack_slow_ns = {timing['paths'][('slow', 'setup')][0]:.4f}")
    print(f"setup_slack_fast_ns = {timing['paths'][('fast', 'setup')][0]:.4f}")
    print(f"hold_slack_slow_ns = {timing['paths'][('slow', 'hold')][0]:.4f}")
    print(f"hold_slack_fast_ns = {timing['paths'][('fast', 'hold')][0]:.4f}")
    print(f"q_setup_slack_ns = {worst(timing['paths'], 'q_setup')[1]:.4f}")
    print(f"drc_violations = {drc}")
    print(f"antenna_nets = {timing['antenna_nets']}")
    print(f"flops = {timing['flops']}")
    print(f"area_um2 = {timing['area_um2']:.1f}")
    print(f"power_sequential_mw = {power['sequential']:.4f}")
    print(f"power_combinational_mw = {power['combinational']:.4f}")
    print(f"power_clock_mw = {power['clock']:.4f}")
    print(f"cpu_minutes = {sum(clock.steps.values()) / 60:.2f}")
    print(f"setup_slack_ns = {worst(timing['paths'], 'setup')[1]:.4f}")
    print(f"hold_slack_ns = {worst(timing['paths'], 'hold')[1]:.4f}")
    print(f"violations = {drc + timing['antenna_nets']}")
    print(f"cells = {timing['cells']}")
    print(f"power_mw = {power['total']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
