# ============================================================================
# test_post.py  The post scripts' common frame
# ============================================================================

from ustix import post
from ustix.measure import MeasureError


def test_figures_are_printed_from_the_run_folder(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "value.txt").write_text("2.5")
    status = post.run("x_post", lambda folder: {"twice": 2 * float((folder / "value.txt").read_text())})
    assert status == 0
    assert capsys.readouterr().out == "twice = 5\n"


def test_missing_folder_or_failed_measurement_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.run("x_post", lambda folder: {"a": 1.0}) == 1
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def broken(folder):
        raise MeasureError("no edge")

    assert post.run("x_post", broken) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no edge" in captured.err


def test_command_figures_reads_figures_and_failures(tmp_path):
    (tmp_path / "command.log").write_text(
        "locked = 1\nstep_error_pct = 34.6\nnote: the DTC's coarse step errors\n"
        "loop bench failed: no steady feedback cycle\n")
    figures, failures = post.command_figures(tmp_path)
    assert figures == {"locked": "1", "step_error_pct": "34.6"}
    assert failures == ["loop bench failed: no steady feedback cycle"]


def test_command_figures_of_a_missing_or_empty_log_fail(tmp_path):
    figures, failures = post.command_figures(tmp_path)
    assert figures == {} and "no command.log" in failures[0]
    (tmp_path / "command.log").write_text("garbled\n")
    figures, failures = post.command_figures(tmp_path)
    assert figures == {} and failures == ["the bench printed no figure"]
