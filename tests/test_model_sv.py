# Tests of the real-number model through its self-checking bench

import os
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "model", "seriesmatchlna.sv")
BENCH = os.path.join(ROOT, "model", "tb_seriesmatchlna.sv")
KNOWN = os.path.join(ROOT, "tests", "cases", "model_known_params.svh")


def run_bench(tmp_path, parameters):
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    assert iverilog and vvp, "Icarus Verilog is not installed"
    binary = str(tmp_path / "tb_seriesmatchlna.vvp")
    compile_run = subprocess.run(
        [iverilog, "-g2012", f'-DSERIESMATCHLNA_PARAMS="{parameters}"', "-o", binary, BENCH, MODEL],
        capture_output=True, text=True)
    assert compile_run.returncode == 0, compile_run.stdout + compile_run.stderr
    run = subprocess.run([vvp, "-n", binary], capture_output=True, text=True)
    return run.returncode, run.stdout + run.stderr


def test_bench_passes_on_known_numbers(tmp_path):
    print("the self-checking bench passes on tests/cases/model_known_params.svh")
    code, log = run_bench(tmp_path, KNOWN)
    print(log)
    assert code == 0, log
    assert "FAIL" not in log
    assert log.strip().splitlines()[-1] == "tb_seriesmatchlna: PASS"


@pytest.mark.parametrize("old, new, check", [
    ("localparam real STAGE2_NOISE_FACTOR = 6.0;", "localparam real STAGE2_NOISE_FACTOR = 3.0;",
     "FAIL output noise density"),
    ("set_residue(1, S21, 0, 188495559215.3876, -62831853071.79587);",
     "set_residue(1, S21, 0, 188495559215.3876, 62831853071.79587);", "FAIL small tone output"),
    ("localparam real STAGE1_SATURATION = 0.04;", "localparam real STAGE1_SATURATION = 0.08;",
     "FAIL input 1 dB point"),
])
def test_bench_fails_on_a_wrong_number(tmp_path, old, new, check):
    print(f"the bench must fail when the parameter file says {new.strip(';')}")
    text = open(KNOWN).read()
    assert old in text
    planted = tmp_path / "planted_params.svh"
    planted.write_text(text.replace(old, new))
    code, log = run_bench(tmp_path, str(planted))
    print(log)
    assert code != 0
    assert check in log
    assert "tb_seriesmatchlna: PASS" not in log
