import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
SOURCES = ["rtl/misdet_ctrl.sv", "model/misdet_domain.sv", "model/misdet_model.sv", "tests/ctrl/misdet_ctrl_tb.sv"]

# The model's own slow-corner file, with single names set by each test
SLOW = ROOT / "tests/cases/model_params_ss_cold.txt"

FIGURES = ("failures", "checks", "reset_unknowns", "listed_misses")


def write_params(path, **changes):
    lines = [line for line in SLOW.read_text().splitlines()
             if not line.split() or line.split()[0] not in changes]
    lines += [f"{name} {value}" for name, value in changes.items()]
    path.write_text("\n".join(lines) + "\n")
    return path


def figures(text):
    found = {}
    for name in FIGURES:
        values = re.findall(rf"^{name} = (\d+)$", text, re.M)
        if values:
            found[name] = int(values[-1])
    return found


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    binary = tmp_path_factory.mktemp("ctrl") / "misdet_ctrl_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "misdet_ctrl_tb"]
                   + [str(ROOT / source) for source in SOURCES], check=True)
    return binary


def simulate(bench, params, *plusargs):
    result = subprocess.run(["vvp", "-n", str(bench), f"+misdet_params={params}", *plusargs],
                            capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout + result.stderr


# READING AFTER A MOVE FROM 0 TO 7

def test_slow_bias_reads_hi_after_far_move(bench, tmp_path):
    status, text = simulate(bench, write_params(tmp_path / "slow.txt", tau_bias_ns=110),
                            "+corner=ss_cold", "+probe_only")
    assert status == 0, text
    assert "reading after a move from 0 to 7: 0 failures" in text
    assert figures(text)["failures"] == 0
    assert figures(text)["reset_unknowns"] == 0


def test_fast_bias_fails_far_move(bench, tmp_path):
    status, text = simulate(bench, write_params(tmp_path / "fast.txt", tau_bias_ns=5),
                            "+corner=ss_cold", "+probe_only")
    assert status == 0, text
    assert "first reading after a move from 0 to 7 at 275 mV is hi" in text
    assert figures(text)["failures"] == 1


def test_far_move_checked_at_ss_cold_only(bench, tmp_path):
    _, slow_text = simulate(bench, write_params(tmp_path / "fast.txt", tau_bias_ns=5),
                            "+corner=ss_cold", "+probe_only")
    status, text = simulate(bench, write_params(tmp_path / "tt.txt", tau_bias_ns=5, corner="tt"),
                            "+corner=tt", "+probe_only")
    assert status == 0, text
    assert figures(text)["failures"] == 0
    assert figures(text)["checks"] < figures(slow_text)["checks"]


# INPUTS THAT MUST STOP THE RUN

@pytest.mark.parametrize("plusargs", [(), ("+corner=typical",)])
def test_missing_or_unknown_corner_stops(bench, tmp_path, plusargs):
    status, text = simulate(bench, write_params(tmp_path / "slow.txt"), *plusargs, "+probe_only")
    assert status != 0
    assert not figures(text)


def test_file_of_another_corner_stops(bench, tmp_path):
    params = write_params(tmp_path / "tt.txt", corner="tt")
    status, text = simulate(bench, params, "+corner=ss_cold", "+probe_only")
    assert status != 0
    assert "is for corner tt" in text
    assert not figures(text)


# RUN SCRIPT
# run.sh runs in a copy of the files it needs. A stand-in vvp prints set
# figures, so the totals and the failure paths take no simulation time.

FAKE_VVP = """#!/usr/bin/env bash
corner="${@: -1}"
corner="${corner#+corner=}"
case "$FAKE_VVP_MODE" in
  figures) printf 'failures = %s\\nchecks = 10\\nreset_unknowns = 0\\n' "${#corner}" ;;
  silent)  echo "no figures" ;;
  fatal)   printf 'FATAL: stopped\\nfailures = 0\\nchecks = 10\\nreset_unknowns = 0\\n' ;;
  status)  printf 'failures = 0\\nchecks = 10\\nreset_unknowns = 0\\n'; exit 3 ;;
  misses)  printf 'FAIL at 5.0 ns: case one (mode 1)\\nFAIL at 9.0 ns: case two   (mode 2)\\n'
           printf 'failures = 2\\nchecks = 10\\nreset_unknowns = 0\\n' ;;
esac
"""


@pytest.fixture
def copy(tmp_path):
    for source in SOURCES + ["tests/ctrl/run.sh"]:
        (tmp_path / source).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / source, tmp_path / source)
    (tmp_path / "tests/cases").mkdir()
    for corner in ("tt", "ss_cold"):
        write_params(tmp_path / f"tests/cases/model_params_{corner}.txt", corner=corner)
    (tmp_path / "tests/ctrl/listed_misses.txt").write_text("# none\n")
    (tmp_path / "bin").mkdir()
    fake = tmp_path / "bin/vvp"
    fake.write_text(FAKE_VVP)
    fake.chmod(0o755)
    return tmp_path


def run_script(copy, mode=None):
    environment = dict(os.environ)
    if mode:
        environment["PATH"] = f"{copy / 'bin'}:{environment['PATH']}"
        environment["FAKE_VVP_MODE"] = mode
    return subprocess.run(["bash", str(copy / "tests/ctrl/run.sh")], capture_output=True,
                          text=True, env=environment, timeout=120)


def test_run_sh_adds_corners(copy):
    result = run_script(copy, "figures")
    assert result.returncode == 0, result.stdout + result.stderr
    corners = re.findall(r"^(\w+): failures \d+", result.stdout, re.M)
    assert corners
    # the stand-in vvp reports as many failures as the corner's name has letters
    assert figures(result.stdout) == {"failures": sum(len(corner) for corner in corners),
                                      "checks": 10 * len(corners), "reset_unknowns": 0, "listed_misses": 0}
    assert result.stdout.rstrip().splitlines()[-1].startswith("listed_misses = ")


def test_listed_misses_counted_apart(copy):
    (copy / "tests/ctrl/listed_misses.txt").write_text("# listed\nss_cold: case two\n")
    result = run_script(copy, "misses")
    assert result.returncode == 0, result.stdout + result.stderr
    # tt fails both cases, ss_cold only the one that is not listed
    assert figures(result.stdout)["failures"] == 3
    assert figures(result.stdout)["listed_misses"] == 1


def test_listed_miss_that_passes_fails(copy):
    (copy / "tests/ctrl/listed_misses.txt").write_text("tt: case three\n")
    result = run_script(copy, "misses")
    assert "listed miss no longer fails: tt: case three" in result.stdout
    assert figures(result.stdout)["failures"] == 5


def test_missing_list_of_misses_fails(copy):
    (copy / "tests/ctrl/listed_misses.txt").unlink()
    result = run_script(copy, "figures")
    assert result.returncode != 0


@pytest.mark.parametrize("mode", ["silent", "fatal", "status"])
def test_run_sh_fails_on_a_broken_run(copy, mode):
    result = run_script(copy, mode)
    assert result.returncode != 0
    assert not figures(result.stdout)


def test_run_sh_fails_on_a_missing_parameter_file(copy):
    (copy / "tests/cases/model_params_ss_cold.txt").unlink()
    result = run_script(copy, "figures")
    assert result.returncode != 0
    assert "model_params_ss_cold.txt" in result.stderr


def test_run_sh_fails_on_a_compile_error(copy):
    bench_source = copy / "tests/ctrl/misdet_ctrl_tb.sv"
    bench_source.write_text(bench_source.read_text().replace("endmodule", ""))
    result = run_script(copy, "figures")
    assert result.returncode != 0
    assert "did not compile" in result.stderr


def test_run_sh_fails_on_a_garbled_parameter_file(copy):
    (copy / "tests/cases/model_params_tt.txt").write_text("v0_v 0.3 volts extra\nnonsense\n")
    result = run_script(copy)
    assert result.returncode != 0
    assert not figures(result.stdout)
