import shutil
import subprocess
import sys
from pathlib import Path

import pytest
from model_law import read_params, static_out

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc" / "plots"))
import model_curves  # noqa: E402

PARAMS = ROOT / "tests" / "cases" / "model_test_params.txt"
HEADER = "amplitude_mv " + " ".join(f"mode{mode}_v" for mode in range(8))


def curve_file(tmp_path, rows=None, header=HEADER):
    rows = rows if rows is not None else [
        "0 " + " ".join(f"{0.3 / 2 ** mode:.4f}" for mode in range(8)),
        "1 " + " ".join(f"{0.31 / 2 ** mode:.4f}" for mode in range(8)),
        "2 " + " ".join(f"{0.33 / 2 ** mode:.4f}" for mode in range(8)),
    ]
    path = tmp_path / "model_curves.txt"
    path.write_text("\n".join(["# written by a test", header, *rows]) + "\n")
    return path


# PARSER

def test_curves_known_answer(tmp_path):
    amplitudes, outputs = model_curves.read_curves(curve_file(tmp_path))
    assert amplitudes == [0.0, 1.0, 2.0]
    assert len(outputs) == 8
    assert outputs[0] == [0.3, 0.31, 0.33]
    assert outputs[1][2] == pytest.approx(0.165)
    assert outputs[3][0] == pytest.approx(0.0375)


@pytest.mark.parametrize("rows, header", [
    (["0 0.1 0.2"], HEADER),
    (["0 " + "0.1 " * 8, "1 " + "0.1 " * 7], HEADER),
    (["0 " + "0.1 " * 8, "1 " + "0.1 " * 7 + "volts"], HEADER),
    (["0 " + "0.1 " * 8, "1 " + "0.1 " * 7 + "nan"], HEADER),
    (["1 " + "0.1 " * 8, "0 " + "0.1 " * 8], HEADER),
    (["0 " + "0.1 " * 8, "1 " + "0.1 " * 8], HEADER.replace("mode3_v", "mode4_v")),
    ([], HEADER),
])
def test_garbled_curves_fail(tmp_path, rows, header):
    with pytest.raises(model_curves.CurveError):
        model_curves.read_curves(curve_file(tmp_path, rows, header))


def test_missing_files_fail(tmp_path):
    with pytest.raises(model_curves.CurveError):
        model_curves.read_curves(tmp_path / "absent.txt")
    with pytest.raises(model_curves.CurveError):
        model_curves.read_levels(tmp_path / "absent.txt")
    assert model_curves.main([str(tmp_path / "absent.txt"), str(PARAMS), str(tmp_path / "out.png"),
                              "--corner", "tt", "--run", "a test"]) == 1
    assert not (tmp_path / "out.png").exists()


def test_levels_known_answer(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("corner tt\ntrip_hi_v 0.85\nk 0.8\ntrip_lo_v 0.2\n")
    assert model_curves.read_levels(path) == (0.2, 0.85)


@pytest.mark.parametrize("text", ["trip_lo_v 0.2\n", "trip_lo_v 0.85\ntrip_hi_v 0.2\n",
                                  "trip_lo_v 0.2\ntrip_hi_v high\n", "trip_lo_v 0.2\ntrip_lo_v 0.2\ntrip_hi_v 0.85\n"])
def test_garbled_levels_fail(tmp_path, text):
    path = tmp_path / "params.txt"
    path.write_text(text)
    with pytest.raises(model_curves.CurveError):
        model_curves.read_levels(path)


# THE TESTBENCH'S CURVES

@pytest.fixture(scope="module")
def image(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed, so the curves cannot be tested"
    path = tmp_path_factory.mktemp("curves") / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(path), "-s", "misdet_model_tb",
                    str(ROOT / "model" / "misdet_model.sv"), str(ROOT / "model" / "misdet_model_tb.sv")],
                   check=True, capture_output=True)
    return path


def test_testbench_curves_follow_the_law(image, tmp_path):
    path = tmp_path / "model_curves.txt"
    done = subprocess.run(["vvp", "-n", str(image), f"+misdet_params={PARAMS}", f"+curves={path}"],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "misdet_model_tb.sv +curves" in path.read_text().splitlines()[0]

    amplitudes, outputs = model_curves.read_curves(path)
    assert amplitudes == [float(step) for step in range(321)]
    params = read_params(PARAMS)
    for mode in (0, 3, 7):
        for step in (0, 40, 150, 320):
            assert outputs[mode][step] == pytest.approx(static_out(params, mode, 1e-3 * step), abs=2e-6)


def test_testbench_cannot_write_curves(image, tmp_path):
    done = subprocess.run(["vvp", "-n", str(image), f"+misdet_params={PARAMS}",
                           f"+curves={tmp_path / 'absent' / 'model_curves.txt'}"], capture_output=True, text=True)
    assert done.returncode != 0
    assert "cannot write" in done.stdout + done.stderr


# DRAWING

def test_png_written(tmp_path):
    png = tmp_path / "curves.png"
    assert model_curves.main([str(curve_file(tmp_path)), str(PARAMS), str(png), "--corner", "tt",
                              "--run", "a test"]) == 0
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
