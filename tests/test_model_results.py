# ============================================================================
# test_model_results.py  Results tables of the model and spur benches
# ============================================================================

import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("model_results", ROOT / "benches" / "model_results.py")
results = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(results)


def run_folder(root, name, text):
    folder = root / name
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_figures_by_run_nominal_corners_first(tmp_path):
    root = tmp_path / "spur"
    run_folder(root, "typical_sample_1", "worst_dbc = -50.5\n")
    run_folder(root, "slow", "worst_dbc = -48\nnote: 2 assertions failed in the spur run\n")
    run_folder(root, "typical", "worst_dbc = -52.8\ncpu_s = 628\n")
    output = tmp_path / "model.md"
    assert results.main(output, f"Spur bench={root}") == 0
    text = output.read_text()
    assert "| Figure | typical | slow | typical_sample_1 |" in text
    assert "| `worst_dbc` | -52.8 | -48 | -50.5 |" in text
    assert "| `cpu_s` | 628 | missing | missing |" in text


def test_failed_and_missing_runs_are_listed(tmp_path):
    root = tmp_path / "model"
    run_folder(root, "typical", "model bench failed: no band covers 730.0 MHz\n")
    (root / "fast").mkdir()
    output = tmp_path / "model.md"
    assert results.main(output, f"Model bench={root}") == 2
    text = output.read_text()
    assert "- typical: `model bench failed: no band covers 730.0 MHz`" in text
    assert "- fast: `no command.log: the run did not start`" in text
    assert results.main(output, f"Model bench={tmp_path / 'none'}") == 1
