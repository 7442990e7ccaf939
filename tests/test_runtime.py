# ============================================================================
# test_runtime.py  Run time of each bench in a sign-off run
# ============================================================================

import os

import pytest

from ustix import runtime


def make_run(folder, start, stop, log="run.log", text="done\n"):
    folder.mkdir(parents=True)
    first = folder / "run.sp"
    last = folder / log
    first.write_text("* deck\n")
    last.write_text(text)
    os.utime(first, (start, start))
    os.utime(last, (stop, stop))


def test_samples_add_to_their_corner(tmp_path):
    make_run(tmp_path / "spec" / "tdc" / "typical", 1000, 1060)
    make_run(tmp_path / "spec" / "tdc" / "typical_sample_2", 1000, 1030)
    make_run(tmp_path / "spec" / "tdc" / "typical_sample_12", 1000, 1030)
    make_run(tmp_path / "spec" / "tdc" / "slow", 1000, 1240)
    make_run(tmp_path / "spec" / "dco" / "slow_temp=-40", 1000, 1100)
    times, kinds = runtime.bench_times(tmp_path)
    assert times["tdc"] == {"typical": 120, "slow": 240}
    assert times["dco"] == {"slow_temp=-40": 100}
    assert kinds["tdc"] == {"wall"}


def test_command_bench_counts_its_own_cpu(tmp_path):
    make_run(tmp_path / "spec" / "model" / "typical", 1000, 1100, log="command.log",
             text="bandwidth_mhz = 5.31\ncpu_s = 450.5\nwall_s = 100\n")
    make_run(tmp_path / "spec" / "model" / "typical" / "case_1", 1000, 1050)
    make_run(tmp_path / "spec" / "model" / "slow", 1000, 1600, log="command.log", text="no cpu line\n")
    times, kinds = runtime.bench_times(tmp_path)
    assert times["model"] == {"typical": 450.5, "slow": 600}
    assert kinds["model"] == {"cpu", "wall"}


def test_flow_counts_its_cpu_minutes(tmp_path):
    make_run(tmp_path / "spec" / "flow" / "typical", 1000, 2400, log="command.log",
             text="cpu routing: 55.14 min\ncpu_minutes = 68.45\nsetup_slack_ns = -9.4\n")
    times, kinds = runtime.bench_times(tmp_path)
    assert times["flow"] == {"typical": pytest.approx(4107.0)}
    assert kinds["flow"] == {"cpu"}


def test_garbled_cpu_minutes_fails(tmp_path):
    make_run(tmp_path / "spec" / "flow" / "typical", 1000, 1100, log="command.log", text="cpu_minutes = 6..8\n")
    with pytest.raises(runtime.RuntimeReadError):
        runtime.bench_times(tmp_path)


def test_garbled_cpu_line_fails(tmp_path):
    make_run(tmp_path / "spec" / "loop" / "typical", 1000, 1100, log="command.log", text="cpu_s = 1.2.3\n")
    with pytest.raises(runtime.RuntimeReadError):
        runtime.bench_times(tmp_path)


def test_worst_corner_against_budget_in_either_order(tmp_path):
    for order in ([60, 360], [360, 60]):
        times = {"dtc": dict(zip(("typical", "fast"), order)), "loop": {"typical": 1400}}
        lines = runtime.table(times)
        dtc = next(line for line in lines if line.startswith("dtc"))
        loop = next(line for line in lines if line.startswith("loop"))
        assert "6.0 (" in dtc and "over budget" in dtc
        assert ("(fast)" in dtc) == (order[1] == 360)
        assert "7.0" in dtc
        assert "over budget" not in loop


def test_small_decks_share_one_budget():
    times = {"sync": {"typical": 70}, "bias": {"typical": 50}, "outbuf": {"typical": 70, "slow": 20}}
    lines = runtime.table(times)
    small = next(line for line in lines if line.startswith("small"))
    assert "3.2 (typical)" in small and "over budget" in small
    assert not any(line.startswith(("sync", "bias", "outbuf")) for line in lines)


def test_missing_or_empty_folder_fails(tmp_path, capsys):
    with pytest.raises(runtime.RuntimeReadError):
        runtime.bench_times(tmp_path)
    (tmp_path / "spec").mkdir()
    with pytest.raises(runtime.RuntimeReadError):
        runtime.bench_times(tmp_path)
    assert runtime.main(["runtime.py", str(tmp_path / "nothing")]) == 1
    assert "no spec folder" in capsys.readouterr().err


def test_spur_samples_are_runs_of_their_own(tmp_path):
    for name, seconds in (("typical", 190), ("typical_sample_1", 250), ("typical_sample_2", 150)):
        make_run(tmp_path / "spec" / "spur" / name, 1000, 1000 + seconds, log="command.log",
                 text=f"cpu_s = {seconds}\n")
    times, _ = runtime.bench_times(tmp_path)
    assert times["spur"] == {"typical": 190, "typical_sample_1": 250, "typical_sample_2": 150}
    spur = next(line for line in runtime.table(times) if line.startswith("spur"))
    assert "4.2 (typical_sample_1)" in spur and "over budget" in spur
