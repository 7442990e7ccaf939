# ============================================================================
# test_sync_model.py  The model divider's SYNC restart in Icarus
# ============================================================================

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sync_model"

# P0 at 700 MHz, modulus 7, reference at 100 MHz
BENCH = """
`timescale 1ns / 1fs

module sync_model_tb;

  localparam real Period = 1.0 / 0.7;

  logic p0_tick = 1'b0;
  real  p0_edge = 0.0;
  logic sync    = 1'b0;
  logic ref_clock = 1'b0;
  logic div;
  real  launch_edge;

  mmd_model u_mmd (
      .p0_tick     (p0_tick),
      .p0_edge     (p0_edge),
      .M           (4'd7),
      .SYNC        (sync),
      .REF         (ref_clock),
      .DIV         (div),
      .launch_edge (launch_edge)
  );

  initial begin
    #(0.3);
    forever begin
      p0_edge = $realtime;
      p0_tick = !p0_tick;
      #(Period);
    end
  end

  initial begin
    real phase;
    phase = 1.0;
    void'($value$plusargs("ref_ns=%f", phase));
    #(phase);
    forever begin
      ref_clock = 1'b1;
      #(5.0) ref_clock = 1'b0;
      #(5.0);
    end
  end

  initial begin
    real pulse;
    pulse = -1.0;
    void'($value$plusargs("sync_ns=%f", pulse));
    if (pulse > 0.0) begin
      #(pulse) sync = 1'b1;
      #(10.0) sync = 1'b0;
    end
  end

  always @(posedge div)
    $display("div %0.4f", $realtime);

  always @(posedge ref_clock)
    $display("ref %0.4f", $realtime);

  initial #(150.0) $finish;

endmodule
"""


def simulate(folder, **plusargs):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    folder.mkdir(parents=True, exist_ok=True)
    bench = folder / "sync_model_tb.sv"
    bench.write_text(BENCH)
    image = folder / "sync_model_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "sync_model_tb", "-o", str(image),
                    str(ROOT / "model" / "mmd.sv"), str(bench)], check=True)
    args = [f"+{key}={value}" for key, value in plusargs.items()]
    output = subprocess.run(["vvp", "-n", str(image)] + args, check=True,
                            capture_output=True, text=True).stdout
    edges = {"div": [], "ref": []}
    for line in output.splitlines():
        name, _, value = line.partition(" ")
        if name in edges:
            edges[name].append(float(value))
    return edges


def intervals(edges):
    return [round(later - earlier, 3) for earlier, later in zip(edges, edges[1:])]


def test_no_pulse_runs_at_the_modulus():
    edges = simulate(CASES / "free")
    assert set(intervals(edges["div"])[1:]) == {10.0}


@pytest.mark.parametrize("reference", [3.0, 6.0])
def test_one_restart_two_p0_edges_after_the_reference(reference):
    edges = simulate(CASES / f"restart_{reference:g}", sync_ns=25.0, ref_ns=reference)
    lengths = intervals(edges["div"])
    odd = [index for index, length in enumerate(lengths) if length != 10.0]
    assert len(odd) == 1
    halted, restart = edges["div"][odd[0]], edges["div"][odd[0] + 1]

    # the release takes the first reference edge after DIV falls, the
    # divider samples it 0.34 ns on and launches DIV one P0 edge later
    fall = halted + 3 / 0.7
    taken = min(edge for edge in edges["ref"] if edge > fall)
    p0 = [0.3 + k / 0.7 for k in range(300)]
    sampled = min(edge for edge in p0 if edge > taken + 0.34)
    assert restart == pytest.approx(sampled + 1 / 0.7 + 0.2, abs=1e-3)
