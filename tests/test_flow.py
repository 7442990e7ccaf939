# ============================================================================
# test_flow.py  Flow bench report parsing
# ============================================================================

import shutil
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "benches"))

import flow  # noqa: E402


def written(name, text):
    CASES.mkdir(parents=True, exist_ok=True)
    path = CASES / name
    path.write_text(text)
    return path.read_text()


# ----------------------------------------------------------------------------
# Timing report
# ----------------------------------------------------------------------------

def timing_report(slow_setup=(-1.5, -3.25), fast_setup=(0.75,), slow_hold=(0.2,),
                  fast_hold=(0.05, 0.4), q_setup=(1.0, 2.0)):
    lines = []
    for scene, check, slacks in (("slow", "setup", slow_setup), ("slow", "hold", slow_hold),
                                 ("slow", "q_setup", q_setup[:1]), ("fast", "setup", fast_setup),
                                 ("fast", "hold", fast_hold), ("fast", "q_setup", q_setup[1:])):
        for index, slack in enumerate(slacks):
            lines.append(f"path {scene} {check} {slack:.4f} u_a.r{index}$_DFF_/Q u_filter.f{index}$_DFF_/D")
    lines += ["cells 1234", "flops 210", "area_um2 5678.9", "antenna_nets 2", "end"]
    return "\n".join(lines) + "\n"


def test_timing_known_answer():
    result = flow.parse_timing(written("timing_known.txt", timing_report()))
    assert result["paths"][("slow", "setup")] == (-3.25, "u_a.r1$_DFF_/Q", "u_filter.f1$_DFF_/D")
    assert result["paths"][("fast", "hold")][0] == 0.05
    assert result["cells"] == 1234 and result["flops"] == 210
    assert result["area_um2"] == 5678.9 and result["antenna_nets"] == 2
    assert flow.worst(result["paths"], "setup")[:2] == ("slow", -3.25)
    assert flow.worst(result["paths"], "hold")[:2] == ("fast", 0.05)


@pytest.mark.parametrize("slow, fast, scene, slack", [
    ((-2.0,), (-1.0,), "slow", -2.0),
    ((-1.0,), (-2.0,), "fast", -2.0),
])
def test_worst_setup_in_both_orders(slow, fast, scene, slack):
    text = written(f"timing_order_{scene}.txt", timing_report(slow_setup=slow, fast_setup=fast))
    assert flow.worst(flow.parse_timing(text)["paths"], "setup")[:2] == (scene, slack)


@pytest.mark.parametrize("paths, slack", [((0.3, -0.1), -0.1), ((-0.1, 0.3), -0.1)])
def test_worst_path_of_a_scene_in_both_orders(paths, slack):
    text = written("timing_groups.txt", timing_report(slow_hold=paths))
    assert flow.parse_timing(text)["paths"][("slow", "hold")][0] == slack


@pytest.mark.parametrize("name, edit", [
    ("cut", lambda text: text.replace("end\n", "")),
    ("empty", lambda text: ""),
    ("none", lambda text: text.replace("path fast hold 0.0500 u_a.r0$_DFF_/Q u_filter.f0$_DFF_/D",
                                       "path fast hold none")),
    ("no_scene", lambda text: "\n".join(line for line in text.splitlines()
                                        if not line.startswith("path fast")) + "\n"),
    ("garbled_slack", lambda text: text.replace("-3.2500", "-3.2x00")),
    ("garbled_line", lambda text: text.replace("cells 1234", "cells: 1234")),
    ("no_cells", lambda text: text.replace("cells 1234\n", "")),
    ("no_antennas", lambda text: text.replace("antenna_nets 2\n", "")),
    ("zero_flops", lambda text: text.replace("flops 210", "flops 0")),
    ("unknown_scene", lambda text: text.replace("path fast setup", "path typical setup")),
])
def test_bad_timing_report_fails(name, edit):
    text = written(f"timing_{name}.txt", edit(timing_report()))
    with pytest.raises(flow.FlowError):
        flow.parse_timing(text)


def test_module_of_names_the_instance():
    top = "  loop_filter u_filter (\n  handshake #(.Width(ConfigWidth)) u_config (\n"
    assert flow.module_of("u_filter.fine[5]$_DFFE_PN0P_/D", top) == "loop_filter"
    assert flow.module_of("u_config.held[3]$_DFFE_/Q", top) == "handshake"
    assert flow.module_of("Q[5]", top) == "ustix_logic"
    assert flow.module_of("reference_count[0]$_DFF_NN0_/D", top) == "ustix_logic"


# ----------------------------------------------------------------------------
# Route violations
# ----------------------------------------------------------------------------

DRC = """violation type: Short
\tsrcs: net1 net2
\tbbox = ( 1.0, 2.0 ) - ( 1.2, 2.1 ) on Layer met1
violation type: Metal Spacing
\tsrcs: net3 net4
\tbbox = ( 3.0, 2.0 ) - ( 3.2, 2.1 ) on Layer met2
violation type: Cut Spacing
\tsrcs: net5
\tbbox = ( 5.0, 2.0 ) - ( 5.2, 2.1 ) on Layer via
"""


def test_drc_known_answer():
    assert flow.parse_drc(written("drc_three.rpt", DRC)) == 3
    assert flow.parse_drc(written("drc_empty.rpt", "")) == 0


def test_garbled_drc_report_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_drc(written("drc_garbled.rpt", "no report here\n"))


def test_route_log_gives_the_last_count():
    text = "[INFO DRT-0199]   Number of violations = 120.\n[INFO DRT-0199]   Number of violations = 3.\n"
    assert flow.parse_route_log(written("route_counts.log", text)) == 3
    with pytest.raises(flow.FlowError):
        flow.parse_route_log(written("route_none.log", "[INFO DRT-0195] Start detailed routing.\n"))


def test_antenna_log_gives_the_last_count():
    text = "[INFO ANT-0002] Found 4 net violations.\n[INFO ANT-0001] Found 5 pin violations.\n"
    assert flow.parse_antenna_log(written("antenna.log", text)) == 4
    with pytest.raises(flow.FlowError):
        flow.parse_antenna_log(written("antenna_none.log", "[INFO ORD-0030] Using 1 thread(s).\n"))


# ----------------------------------------------------------------------------
# Power report
# ----------------------------------------------------------------------------

POWER = """vcd         37576
unannotated     12
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           1.000000e-03 2.000000e-04 1.000000e-08 1.200010e-03  40.0%
Combinational        4.000000e-04 6.000000e-04 2.000000e-08 1.000020e-03  33.3%
Clock                5.000000e-04 3.000000e-04 0.000000e+00 8.000000e-04  26.7%
Macro                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Pad                  0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
------------------------------------------------------------------------
Total                1.900000e-03 1.100000e-03 3.000000e-08 3.000030e-03 100.0%
                            63.3%        36.7%         0.0%
"""


def test_power_known_answer():
    power = flow.parse_power(written("power_known.txt", POWER))
    assert power["total"] == pytest.approx(3.00003)
    assert power["sequential"] == pytest.approx(1.20001)
    assert power["combinational"] == pytest.approx(1.00002)
    assert power["clock"] == pytest.approx(0.8)
    assert power["annotated"] == 37576 and power["unannotated"] == 12


@pytest.mark.parametrize("name, edit", [
    ("no_total", lambda text: text.replace("Total                1.9", "Totals 1.9")),
    ("no_clock", lambda text: text.replace("Clock ", "Clocks")),
    ("unbalanced", lambda text: text.replace("3.000030e-03 100.0%", "6.000060e-03 100.0%")),
    ("no_annotation", lambda text: text.replace("vcd         37576\n", "")),
    ("nothing_annotated", lambda text: text.replace("vcd         37576", "vcd         0")),
    ("empty", lambda text: ""),
])
def test_bad_power_report_fails(name, edit):
    text = written(f"power_{name}.txt", edit(POWER))
    with pytest.raises(flow.FlowError):
        flow.parse_power(text)


# ----------------------------------------------------------------------------
# Step logs and power bench summary
# ----------------------------------------------------------------------------

def test_cpu_of_a_step():
    text = "Elapsed time: 1:16.49[h:]min:sec. CPU time: user 128.85 sys 42.50 (223%). Peak memory: 203644KB.\n"
    assert flow.parse_cpu(written("step.log", text)) == pytest.approx(171.35)
    with pytest.raises(flow.FlowError):
        flow.parse_cpu(written("step_cut.log", "Elapsed time: 1:16.49[h:]min:sec.\n"))


SUMMARY = ("lock_at_start 1\nlock_at_end 1\nlock_drops 0\nlol_edges 0\n"
           "ckfb_edges 500\nunknown_codes 0\nwindow_ns 5000.000\nend\n")


def test_summary_in_lock():
    assert flow.parse_summary(written("summary.txt", SUMMARY))["ckfb_edges"] == 500


@pytest.mark.parametrize("name, edit", [
    ("garbled", lambda text: text.replace("lol_edges 0", "lol edges 0")),
    ("lost", lambda text: text.replace("lock_drops 0", "lock_drops 1")),
    ("late", lambda text: text.replace("lock_at_start 1", "lock_at_start 0")),
    ("unknown", lambda text: text.replace("unknown_codes 0", "unknown_codes 3")),
    ("cut", lambda text: text.replace("end\n", "")),
    ("no_edges", lambda text: text.replace("ckfb_edges 500\n", "")),
])
def test_summary_out_of_lock_fails(name, edit):
    text = written(f"summary_{name}.txt", edit(SUMMARY))
    with pytest.raises(flow.FlowError):
        flow.parse_summary(text)


def test_missing_tool_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.run(["no-such-tool"], tmp_path / "missing.log")


def test_every_step_log_gives_its_cpu_time():
    shutil.rmtree(CASES / "steps", ignore_errors=True)
    logs = CASES / "steps" / flow.LOGS
    logs.mkdir(parents=True)
    line = "Elapsed time: 0:10.00[h:]min:sec. CPU time: user {} sys {} (100%). Peak memory: 1KB.\n"
    (logs / "1_2_yosys.log").write_text(line.format(20.0, 1.0))
    (logs / "5_1_grt.log").write_text(line.format(100.0, 20.0))
    (logs / "5_2_route.log").write_text(line.format(300.0, 0.0))
    (logs / "5_2_route.tmp.log").write_text("running\n")
    assert flow.flow_steps(CASES / "steps") == {"synthesis": 21.0, "routing": 420.0}
    (logs / "6_report.log").write_text("cut short\n")
    with pytest.raises(flow.FlowError):
        flow.flow_steps(CASES / "steps")


# ----------------------------------------------------------------------------
# Built layout
# ----------------------------------------------------------------------------

def project(name):
    root = CASES / name
    shutil.rmtree(root, ignore_errors=True)
    (root / "rtl").mkdir(parents=True)
    (root / "flow").mkdir()
    (root / "rtl" / "loop_filter.sv").write_text("module loop_filter; endmodule\n")
    (root / "rtl" / "ustix_cosim.sv").write_text("module ustix_cosim; endmodule\n")
    (root / "flow" / "config.mk").write_text("export CORE_UTILIZATION ?= 40\n")
    return root


def test_inputs_follow_the_logic_and_the_flow():
    root = project("inputs")
    digest = lambda **kw: flow.flow_inputs(root, kw.get("env", {}), kw.get("versions", ["v1"]))
    first = digest()
    assert digest() == first

    (root / "rtl" / "ustix_cosim.sv").write_text("module ustix_cosim; wire a; endmodule\n")
    assert digest() == first

    (root / "rtl" / "loop_filter.sv").write_text("module loop_filter; wire a; endmodule\n")
    second = digest()
    assert second != first

    (root / "flow" / "config.mk").write_text("export CORE_UTILIZATION ?= 30\n")
    third = digest()
    assert third != second
    assert digest(env={"PLACE_DENSITY": "0.5"}) != third
    assert digest(versions=["v2"]) != third


def finished_work(name, recorded):
    work = CASES / name / "flow"
    shutil.rmtree(work.parent, ignore_errors=True)
    for folder, file in ((flow.LOGS, "6_report.log"), (flow.RESULTS, "6_final.odb")):
        (work / folder).mkdir(parents=True)
        (work / folder / file).write_text("")
    if recorded is not None:
        (work / flow.DIGEST).write_text(recorded + "\n")
    return work


def test_layout_with_the_same_inputs_is_read():
    work = finished_work("built_same", "abc123")
    assert flow.built_layout(work, "abc123") == work


@pytest.mark.parametrize("recorded, inputs", [("abc123", "abc124"), (None, "abc123")])
def test_layout_with_other_or_unrecorded_inputs_is_built_again(recorded, inputs):
    work = finished_work("built_other", recorded)
    assert flow.built_layout(work, inputs) is None


def test_unfinished_layout_is_built_again():
    work = finished_work("built_cut", "abc123")
    (work / flow.RESULTS / "6_final.odb").unlink()
    assert flow.built_layout(work, "abc123") is None
    assert flow.built_layout(CASES / "built_none" / "flow", "abc123") is None
