"""Measurements written into the bench decks, on circuits with known answers."""
import math
import os
import pathlib
import re
import shutil
import subprocess

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def run_bench(bench, dut, tmp_path, temp=27.0, vdd=1.8, params=""):
    """Run a bench deck with its amplifier replaced by a known circuit."""
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    assert ".include spice/seriesmatchlna.sp" in text
    lines = text.splitlines()
    title, body = lines[0], "\n".join(lines[1:])
    body = body.replace(".include spice/seriesmatchlna.sp", f".include {CASES / dut}")
    body = body.replace("{vdd}", repr(vdd))
    body = body.replace(".control", f"{params}\n.control", 1)
    deck = f"{title}\n.temp {temp}\n{body}\n"
    (tmp_path / "run.sp").write_text(deck)
    write_probes(text, tmp_path)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, result.stdout + result.stderr


def write_probes(text, tmp_path):
    """Give every core and bias node that a bench reads a resistor to vss."""
    core = sorted(set(re.findall(r"v\(xdut\.xcore\.(\w+)\)", text)))
    bias = sorted(set(re.findall(r"v\(xdut\.xcore\.xbias\.(\w+)\)", text)))
    (tmp_path / "probed_core.sp").write_text("".join(f"rprobe_{n} {n} vss 1k\n" for n in core))
    (tmp_path / "probed_bias.sp").write_text("".join(f"rprobe_{n} {n} vss 1k\n" for n in bias))


def emitters_a_side(cell, prefix):
    """Sum of Nx over the instances of one side of a stage's input pair."""
    text = (ROOT / "spice" / f"{cell}.sp").read_text()
    return sum(int(nx) for nx in re.findall(rf"^{prefix}\d+ .* npn13G2 Nx=(\d+)", text, re.M))


def two_pole_margin(gain, first_hz, second_hz):
    """Phase margin of gain / ((1 + jf/f1)(1 + jf/f2)), found on a fine grid."""
    frequency = np.logspace(3, 11, 400001)
    loop = gain / ((1 + 1j * frequency / first_hz) * (1 + 1j * frequency / second_hz))
    index = np.argmax(np.abs(loop) < 1)
    return 180 + np.degrees(np.angle(loop[index]))


def test_tone_gain_and_power(tmp_path):
    print("tone bench on a 20 dB amplifier with a 100-ohm supply load")
    figures, log = run_bench("tone", "bench_tone_amp.sp", tmp_path)
    assert figures["gain_db"] == pytest.approx(20.0, abs=0.05), log
    expected_mw = 1.8 * 1.8 / 100.5 * 1e3
    assert figures["power_mw"] == pytest.approx(expected_mw, rel=0.01), log


def test_tone_prints_nothing_without_output(tmp_path):
    print("tone bench on an amplifier with no output must print no gain")
    figures, log = run_bench("tone", "bench_tone_dead.sp", tmp_path)
    assert "gain_db" not in figures, log
    assert "power_mw" not in figures, log


def test_noise_figure_of_a_matched_pad(tmp_path):
    print("noise bench on a matched 3 dB pad at 290 K")
    figures, log = run_bench("noise", "bench_noise_pad.sp", tmp_path, temp=16.85)
    assert figures["nf_60g_db"] == pytest.approx(10 * math.log10(10 ** 0.3), abs=0.02), log


def test_noise_figure_follows_temperature(tmp_path):
    print("noise bench on the same pad at 27 C, where its noise figure rises above its loss")
    figures, log = run_bench("noise", "bench_noise_pad.sp", tmp_path, temp=27.0)
    loss = 10 ** 0.3
    expected = 10 * math.log10(1 + (loss - 1) * 300.15 / 290)
    assert figures["nf_60g_db"] == pytest.approx(expected, abs=0.02), log


@pytest.mark.parametrize("second_1, second_2", [(100e6, 300e6), (300e6, 100e6)])
def test_loop_picks_the_worst_margin(tmp_path, second_1, second_2):
    print(f"loop bench on two loops with second poles at {second_1:.0e} and {second_2:.0e} Hz")
    params = f".param gain_1=100 second_1={second_1} gain_2=100 second_2={second_2}"
    figures, log = run_bench("loop", "bench_loop_two_pole.sp", tmp_path, params=params)
    margin_1 = two_pole_margin(100, 1e6, second_1)
    margin_2 = two_pole_margin(100, 1e6, second_2)
    assert figures["pm_vb1_deg"] == pytest.approx(margin_1, abs=1.0), log
    assert figures["pm_vb2_deg"] == pytest.approx(margin_2, abs=1.0), log
    assert figures["phase_margin_deg"] == pytest.approx(min(margin_1, margin_2), abs=1.0), log


def test_loop_without_crossover_prints_no_margin(tmp_path):
    print("loop bench on loops whose gain never reaches 0 dB must print no margin")
    params = ".param gain_1=0.5 second_1=100e6 gain_2=0.5 second_2=100e6"
    figures, log = run_bench("loop", "bench_loop_two_pole.sp", tmp_path, params=params)
    assert "phase_margin_deg" not in figures, log


def stage_currents(i1p, i1n, i2p, i2n):
    return f".param i1p={i1p} i1n={i1n} i2p={i2p} i2n={i2n}"


def test_dc_emitter_counts_follow_the_stages():
    print("dc bench emitter counts against the Q1 and Q3 instances of the stage netlists")
    text = (ROOT / "benches" / "dc.sp").read_text()
    q1 = int(re.search(r"let q1_emitters = (\d+)", text).group(1))
    q3 = int(re.search(r"let q3_emitters = (\d+)", text).group(1))
    assert q1 == emitters_a_side("lna_stage1", "xq1p") == emitters_a_side("lna_stage1", "xq1n")
    assert q3 == emitters_a_side("lna_stage2", "xq3p") == emitters_a_side("lna_stage2", "xq3n")


@pytest.mark.parametrize("first, second", [((3e-3, 3.3e-3), (4e-3, 4.6e-3)), ((4e-3, 4.6e-3), (3e-3, 3.3e-3))])
def test_dc_side_currents_and_density(tmp_path, first, second):
    print(f"dc bench on collector coils drawing {first} A (stage 1) and {second} A (stage 2)")
    text = (ROOT / "benches" / "dc.sp").read_text()
    q1 = int(re.search(r"let q1_emitters = (\d+)", text).group(1))
    q3 = int(re.search(r"let q3_emitters = (\d+)", text).group(1))
    figures, log = run_bench("dc", "bench_dc_stages.sp", tmp_path, params=stage_currents(*first, *second))
    sides = [float(value) for value in re.findall(r"^stage1_side_ma = ([-+0-9.eE]+)", log, re.M)]
    assert sides == pytest.approx([first[0] * 1e3, first[1] * 1e3], rel=1e-3), log
    expected = (sum(second) / q3) / (sum(first) / q1)
    assert figures["density_ratio"] == pytest.approx(expected, rel=1e-3), log


def test_dc_prints_no_side_figures_for_a_dead_side(tmp_path):
    print("dc bench with one stage-1 side carrying no current must print no side figures")
    figures, log = run_bench("dc", "bench_dc_stages.sp", tmp_path, params=stage_currents(0, 3e-3, 4e-3, 4e-3))
    assert "supply_ma" in figures, log
    assert "stage1_side_ma" not in figures, log
    assert "density_ratio" not in figures, log
