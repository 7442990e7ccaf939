# ============================================================================
# test_runtime.py  Run time of each bench in a sign-off run
# ============================================================================

import os

import pytest

from ustix import runtime


def make_run(folder, start, stop, log="run.log"):
    folder.mkdir(parents=True)
    first = folder / "run.sp"
    last = folder / log
    first.write_text("* deck\n")
    last.write_text("done\n")
    os.utime(first, (start, start))
    os.utime(last, (stop, stop))


def test_spans_grouped_by_bench(tmp_path):
    make_run(tmp_path / "spec" / "tdc" / "typical", 1000, 1060)
    make_run(tmp_path / "spec" / "tdc" / "slow" / "sample2", 1000, 1240)
    make_run(tmp_path / "spec" / "loop" / "fast", 1000, 2800)
    spans = runtime.bench_spans(tmp_path)
    assert sorted(spans["tdc"]) == [60, 240]
    assert spans["loop"] == [1800]


def test_command_runs_count_once_with_their_inner_runs(tmp_path):
    make_run(tmp_path / "spec" / "model" / "typical", 1000, 2000, log="command.log")
    make_run(tmp_path / "spec" / "model" / "typical" / "case_1", 1100, 1150)
    make_run(tmp_path / "spec" / "model" / "slow", 1000, 1600, log="command.log")
    spans = runtime.bench_spans(tmp_path)
    assert sorted(spans["model"]) == [600, 1000]


def test_table_flags_a_run_over_budget_in_either_order(tmp_path):
    for order in ([60, 240], [240, 60]):
        lines = runtime.table({"tdc": order, "loop": [1500]})
        tdc = next(line for line in lines if line.startswith("tdc"))
        loop = next(line for line in lines if line.startswith("loop"))
        assert "over budget" in tdc and "4.0" in tdc and "5.0" in tdc
        assert "over budget" not in loop


def test_missing_or_empty_folder_fails(tmp_path, capsys):
    with pytest.raises(runtime.RuntimeReadError):
        runtime.bench_spans(tmp_path)
    (tmp_path / "spec").mkdir()
    with pytest.raises(runtime.RuntimeReadError):
        runtime.bench_spans(tmp_path)
    assert runtime.main(["runtime.py", str(tmp_path / "nothing")]) == 1
    assert "no spec folder" in capsys.readouterr().err
