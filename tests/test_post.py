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
