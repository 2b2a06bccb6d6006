import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import model_vs_transfer  # noqa: E402


def logs(tmp_path, model_extra="", drop=None):
    model = "".join(f"edge_lo_m{m}_mv = {30.0 * m:.2f}\nedge_hi_m{m}_mv = {30.0 * m + 80:.2f}\n" for m in range(8))
    transfer = "".join(f"window{m}_low_mv = {30.0 * m + 1:.2f}\nwindow{m}_high_mv = {30.0 * m + 78:.2f}\n"
                       for m in range(8) if m != drop)
    (tmp_path / "model.log").write_text("step_mv = 22\n" + model + model_extra)
    (tmp_path / "post.log").write_text(transfer + "overlap_mv = 50\n")
    return tmp_path / "model.log", tmp_path / "post.log"


def test_differences_known_answer(tmp_path):
    rows = model_vs_transfer.edges(*logs(tmp_path))
    assert len(rows) == 16
    assert rows[6] == (3, "low", 90.0, 91.0, -1.0)
    assert rows[7] == (3, "high", 170.0, 168.0, 2.0)


def test_missing_or_repeated_edge_fails(tmp_path):
    with pytest.raises(ValueError):
        model_vs_transfer.edges(*logs(tmp_path, drop=5))
    with pytest.raises(ValueError):
        model_vs_transfer.edges(*logs(tmp_path, model_extra="edge_lo_m2_mv = 1\n"))


def test_table_written(tmp_path):
    model, transfer = logs(tmp_path)
    model_vs_transfer.main(model, transfer, tmp_path / "out.rst", "a run")
    text = (tmp_path / "out.rst").read_text()
    assert "     - -1.00" in text and "     - +2.00" in text
