# Tests of the model fitter and the measuring bench

import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest
import skrf
from scipy.optimize import brentq

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "model", "fit.py")
MODEL = os.path.join(ROOT, "model", "seriesmatchlna.sv")
MEASURE = os.path.join(ROOT, "model", "measure_seriesmatchlna.sv")
sys.path.insert(0, os.path.join(ROOT, "model"))

import fit  # noqa: E402

CARRIER = 60e9
Z0 = 100.0
GIGA_RADIANS = 2 * np.pi * 1e9

# Rapp A_SAT (sqrt(W)) and P of the two stages in the compression tests
RAPP1 = (0.05, 1.8)
RAPP2 = (0.08, 2.5)

# Two stages of known rational functions, two pole pairs each, in units of 2 pi GHz
STAGE1_POLES = [(-6.0, 52.0), (-9.0, 69.0)]
STAGE1_TERMS = {
    "S11": (0.2, [(1.5, -2.0), (-1.0, 0.5)]),
    "S21": (-0.3, [(6.0, -14.0), (-14.0, -10.0)]),
    "S12": (0.01, [(0.05, 0.02), (-0.03, 0.04)]),
    "S22": (0.3, [(2.0, 1.0), (1.5, -2.5)]),
}
STAGE2_POLES = [(-8.0, 55.0), (-12.0, 72.0)]
STAGE2_TERMS = {
    "S11": (-0.2, [(3.0, 1.0), (1.0, -2.0)]),
    "S21": (0.4, [(14.0, 6.0), (9.0, -8.0)]),
    "S12": (0.0, [(0.04, -0.01), (0.02, 0.03)]),
    "S22": (0.1, [(-1.0, 2.0), (2.0, 0.5)]),
}


def known_fit(poles, terms):
    """RationalFit of pole pairs and residues given in units of 2 pi GHz."""
    all_poles = []
    for re, im in poles:
        all_poles += [complex(re, im) * GIGA_RADIANS, complex(re, -im) * GIGA_RADIANS]
    residues = {}
    for name, (_, pairs) in terms.items():
        residues[name] = []
        for re, im in pairs:
            residues[name] += [complex(re, im) * GIGA_RADIANS, complex(re, -im) * GIGA_RADIANS]
    return fit.RationalFit(all_poles, {name: terms[name][0] for name in terms}, residues)


def write_touchstone(path, frequency, matrices):
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=matrices, z0=Z0)
    network.write_touchstone(str(path)[:-4], form="ri")
    return str(path)


def stage_touchstone(path, stage, frequency=None):
    frequency = np.linspace(40e9, 80e9, 161) if frequency is None else frequency
    matrices = np.array([stage.matrix(value) for value in frequency])
    return write_touchstone(path, frequency, matrices)


def series_resistor(resistance):
    return np.array([[resistance, 2 * Z0], [2 * Z0, resistance]]) / (resistance + 2 * Z0)


def shunt_capacitor(capacitance, frequency):
    admittance = 2j * np.pi * frequency * capacitance * Z0
    return np.array([[-admittance, 2], [2, -admittance]]) / (2 + admittance)


def abcd_to_s(abcd):
    (a, b), (c, d) = abcd
    denominator = a + b / Z0 + c * Z0 + d
    return np.array([[(a + b / Z0 - c * Z0 - d), 2 * (a * d - b * c)],
                     [2, (-a + b / Z0 - c * Z0 + d)]]) / denominator


def rapp_output(wave, saturation, smoothness):
    return wave / (1 + (wave / saturation) ** (2 * smoothness)) ** (1 / (2 * smoothness))


def chain_output(level_dbm, stage1_gain, stage2_gain, rapp1, rapp2):
    incident = math.sqrt(1e-3 * 10 ** (level_dbm / 10))
    between = rapp_output(stage1_gain * incident, *rapp1)
    return rapp_output(stage2_gain * between, *rapp2), incident


def chain_p1db(stage1_gain, stage2_gain, rapp1, rapp2, reference_dbm=-60.0):
    def gain_db(level):
        output, incident = chain_output(level, stage1_gain, stage2_gain, rapp1, rapp2)
        return 20 * math.log10(output / incident)

    return brentq(lambda level: gain_db(reference_dbm) - gain_db(level) - 1, reference_dbm, 30)


def compression_table(path, levels, stage1_gain, stage2_gain, rapp1, rapp2):
    """Write compression.csv for a chain of two Rapp stages with the given linear wave gains."""
    with open(path, "w") as handle:
        handle.write("pin_dbm,stage1_drop_db,stage2_drop_db\n")
        for level in levels:
            incident = math.sqrt(1e-3 * 10 ** (level / 10))
            linear1 = stage1_gain * incident
            between = rapp_output(linear1, *rapp1)
            linear2 = stage2_gain * between
            drop1 = 20 * math.log10(linear1 / between)
            drop2 = 20 * math.log10(linear2 / rapp_output(linear2, *rapp2))
            handle.write(f"{level:.3f},{drop1:.9f},{drop2:.9f}\n")
    return str(path)


def noise_table(path, total_db, stage1_db, frequencies=(55e9, 60e9, 65e9)):
    with open(path, "w") as handle:
        handle.write("freq_hz,nf_total_db,nf_stage1_db\n")
        for frequency in frequencies:
            handle.write(f"{frequency:.6e},{total_db:.6f},{stage1_db:.6f}\n")
    return str(path)


def run_fit(*arguments):
    result = subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True, cwd=ROOT)
    return result.returncode, result.stdout, result.stderr


def run_measure(tmp_path, parameters):
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    assert iverilog and vvp, "Icarus Verilog is not installed"
    binary = str(tmp_path / "measure.vvp")
    compile_run = subprocess.run(
        [iverilog, "-g2012", f'-DSERIESMATCHLNA_PARAMS="{parameters}"', "-o", binary, MEASURE, MODEL],
        capture_output=True, text=True)
    assert compile_run.returncode == 0, compile_run.stdout + compile_run.stderr
    run = subprocess.run([vvp, "-n", binary], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    figures = {}
    for line in run.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    assert sorted(figures) == ["model_gain_db", "model_nf_db", "model_p1db_dbm"], run.stdout
    return figures


def fit_arguments(tmp_path, stage1, stage2, compression, noise, out="params.svh"):
    return ["--stage1", stage1, "--stage2", stage2, "--compression", compression, "--noise", noise,
            "--carrier", "60e9", "--label", "typical", "--out", str(tmp_path / out)]


def good_inputs(tmp_path):
    """Touchstones, compression and noise tables of the known stages, with the chain's gains."""
    stage1, stage2 = known_fit(STAGE1_POLES, STAGE1_TERMS), known_fit(STAGE2_POLES, STAGE2_TERMS)
    first, second = stage1.matrix(CARRIER), stage2.matrix(CARRIER)
    stage1_gain = math.sqrt(fit.interstage_gain(first, second))
    stage2_gain = abs(second[1, 0])
    paths = (stage_touchstone(tmp_path / "s1.s2p", stage1), stage_touchstone(tmp_path / "s2.s2p", stage2),
             compression_table(tmp_path / "compression.csv", np.arange(-40.0, 5.0, 1.0), stage1_gain,
                               stage2_gain, RAPP1, RAPP2),
             noise_table(tmp_path / "noise.csv", 4.5, 3.0))
    return paths, first, second


def test_cascade_of_series_resistor_and_shunt_capacitor():
    print("a 30-ohm series resistor and a 40 fF shunt capacitor cascade as their ABCD product, both ways")
    resistor, capacitor = series_resistor(30.0), shunt_capacitor(40e-15, CARRIER)
    admittance = 2j * np.pi * CARRIER * 40e-15
    expected = abcd_to_s([[1 + 30.0 * admittance, 30.0], [admittance, 1]])
    reversed_expected = abcd_to_s([[1, 30.0], [admittance, 1 + 30.0 * admittance]])
    assert np.allclose(fit.cascade(resistor, capacitor), expected, rtol=0, atol=1e-12)
    assert np.allclose(fit.cascade(capacitor, resistor), reversed_expected, rtol=0, atol=1e-12)
    assert abs(expected[0, 0] - reversed_expected[0, 0]) > 0.1

    # the wave into the capacitor is the output over the capacitor's S21
    assert fit.interstage_gain(resistor, capacitor) == pytest.approx(
        abs(expected[1, 0] / capacitor[1, 0]) ** 2, rel=1e-12)


def test_cascade_in_the_model(tmp_path):
    print("the model in Icarus gives the gain, 1 dB point and noise figure of the resistor and capacitor")
    resistor, capacitor = series_resistor(30.0), shunt_capacitor(40e-15, CARRIER)
    stages = []
    for matrix in (resistor, capacitor):
        constants = {name: matrix[row, column] for name, (row, column) in fit.PARAMETERS.items()}
        stages.append(fit.RationalFit([], constants, {name: [] for name in fit.PARAMETERS}))
    rapp1, rapp2 = (0.02, 2.0), (0.03, 1.5)
    factor1, factor2 = 2.0, 4.0
    parameters = str(tmp_path / "cascade.svh")
    fit.write_parameters(parameters, "// Generated by tests/test_fit.py; do not edit", CARRIER,
                         (40e9, 80e9), stages, (rapp1, rapp2), (factor1, factor2))
    figures = run_measure(tmp_path, parameters)

    expected = fit.cascade(resistor, capacitor)
    stage1_gain = math.sqrt(fit.interstage_gain(resistor, capacitor))
    expected_nf = 10 * math.log10(factor1 + (factor2 - 1) / stage1_gain ** 2)
    print(f"  gain {figures['model_gain_db']:.4f} dB, expected {20 * math.log10(abs(expected[1, 0])):.4f}")
    assert figures["model_gain_db"] == pytest.approx(20 * math.log10(abs(expected[1, 0])), abs=1e-5)
    assert figures["model_p1db_dbm"] == pytest.approx(
        chain_p1db(stage1_gain, abs(capacitor[1, 0]), rapp1, rapp2), abs=0.01)
    assert figures["model_nf_db"] == pytest.approx(expected_nf, abs=0.05)


def test_known_rational_response_recovered(tmp_path):
    print("a 2-port of two known complex pole pairs written as Touchstone is recovered by the fit")
    stage = known_fit(STAGE1_POLES, STAGE1_TERMS)
    path = stage_touchstone(tmp_path / "known.s2p", stage)
    frequency, matrices = fit.read_touchstone(path)
    assert matrices[0, 1, 0] == pytest.approx(stage.parameter("S21", frequency[:1])[0], abs=1e-12)
    assert matrices[0, 0, 1] == pytest.approx(stage.parameter("S12", frequency[:1])[0], abs=1e-12)

    fitted = fit.fit_stage("known", frequency, matrices, CARRIER)
    assert len(fitted.poles) == 4
    order = np.argsort(fitted.poles.imag)
    expected_order = np.argsort(stage.poles.imag)
    assert np.allclose(fitted.poles[order], stage.poles[expected_order], rtol=1e-6)
    for name in fit.PARAMETERS:
        assert fitted.constants[name] == pytest.approx(STAGE1_TERMS[name][0], abs=1e-6)
        assert np.allclose(fitted.residues[name][order], stage.residues[name][expected_order],
                           rtol=1e-5, atol=1e-6 * GIGA_RADIANS)
    assert np.allclose(fitted.matrix(CARRIER), stage.matrix(CARRIER), rtol=0, atol=1e-9)


def test_known_rapp_curves_recovered(tmp_path):
    print("compression.csv of two known Rapp stages gives back their A_SAT and P")
    path = compression_table(tmp_path / "compression.csv", np.arange(-40.0, 5.0, 1.0), 3.2, 1.9,
                             RAPP1, RAPP2)
    table = fit.read_csv(path, fit.COMPRESSION_HEADER, fit.MIN_COMPRESSION_ROWS)
    (saturation1, smoothness1, rms1), (saturation2, smoothness2, rms2) = fit.fit_compression(
        table["pin_dbm"], table["stage1_drop_db"], table["stage2_drop_db"], 3.2, 1.9)
    print(f"  stage 1 {saturation1:.5f} sqrt(W), P {smoothness1:.4f}; "
          f"stage 2 {saturation2:.5f} sqrt(W), P {smoothness2:.4f}")
    assert saturation1 == pytest.approx(RAPP1[0], rel=1e-4)
    assert smoothness1 == pytest.approx(RAPP1[1], rel=1e-4)
    assert saturation2 == pytest.approx(RAPP2[0], rel=1e-4)
    assert smoothness2 == pytest.approx(RAPP2[1], rel=1e-4)
    assert rms1 < 1e-4 and rms2 < 1e-4


def test_friis_known_case():
    print("F1 = 2, G1 = 10 and F2 = 5 give a total of 2.4, and stage 2 is found back from it")
    assert fit.stage2_noise_factor(2.4, 2.0, 10.0) == pytest.approx(5.0, rel=1e-12)

    # interstage gain |S21a / (1 - S22a S11b)|^2 with the mismatch of either sign
    first = np.array([[0.1, 0.01], [2.0, 0.5]])
    assert fit.interstage_gain(first, np.array([[0.5, 0.0], [1.0, 0.0]])) == pytest.approx(
        (2 / 0.75) ** 2, rel=1e-12)
    assert fit.interstage_gain(first, np.array([[-0.5, 0.0], [1.0, 0.0]])) == pytest.approx(
        (2 / 1.25) ** 2, rel=1e-12)
    with pytest.raises(fit.FitError, match="below stage 1"):
        fit.stage2_noise_factor(1.9, 2.0, 10.0)


def test_fit_end_to_end(tmp_path):
    print("fit.py on the known stages writes a parameter file that the model measures back")
    (stage1, stage2, compression, noise), first, second = good_inputs(tmp_path)
    code, out, error = run_fit(*fit_arguments(tmp_path, stage1, stage2, compression, noise))
    assert code == 0, out + error
    parameters = tmp_path / "params.svh"
    header = parameters.read_text().splitlines()[0]
    assert header.startswith('// Generated by "python3 ')
    for word in ("--label typical", stage1, stage2, compression, noise, "at corner typical", "do not edit"):
        assert word in header

    # the noise factor of stage 2 by Friis at the fitted interstage gain
    gain = fit.interstage_gain(first, second)
    expected_factor2 = 1 + (10 ** 0.45 - 10 ** 0.3) * gain
    found = [line for line in parameters.read_text().splitlines() if "STAGE2_NOISE_FACTOR" in line]
    assert float(found[0].split("=")[1].strip(" ;")) == pytest.approx(expected_factor2, rel=1e-6)

    figures = run_measure(tmp_path, str(parameters))
    total = fit.cascade(first, second)
    assert figures["model_gain_db"] == pytest.approx(20 * math.log10(abs(total[1, 0])), abs=0.001)
    assert figures["model_nf_db"] == pytest.approx(4.5, abs=0.05)
    assert figures["model_p1db_dbm"] == pytest.approx(
        chain_p1db(math.sqrt(gain), abs(second[1, 0]), RAPP1, RAPP2), abs=0.02)


def rewrite(path, old, new):
    text = open(path).read()
    assert old in text
    with open(path, "w") as handle:
        handle.write(text.replace(old, new, 1))


@pytest.mark.parametrize("case", [
    "missing stage file", "missing noise file", "garbled Touchstone line", "non-numeric compression field",
    "short compression file", "compression header", "noise off the carrier", "Touchstone off the carrier",
    "Touchstone at 50 ohms", "fit out of tolerance"])
def test_bad_input_fails(tmp_path, case):
    print(f"fit.py must stop with a one-line reason on a {case}")
    (stage1, stage2, compression, noise), _, _ = good_inputs(tmp_path)
    expected = {
        "missing stage file": "does not exist",
        "missing noise file": "does not exist",
        "garbled Touchstone line": "line 5: 7 fields",
        "non-numeric compression field": "'0.1x' is not a number",
        "short compression file": "at least 4 are needed",
        "compression header": "header is",
        "noise off the carrier": "do not cover the carrier",
        "Touchstone off the carrier": "do not cover the carrier",
        "Touchstone at 50 ohms": "reference is 50 ohms",
        "fit out of tolerance": "no fit up to 12 pole pairs meets the tolerances",
    }[case]
    if case == "missing stage file":
        stage1 = str(tmp_path / "absent.s2p")
    elif case == "missing noise file":
        noise = str(tmp_path / "absent.csv")
    elif case == "garbled Touchstone line":
        lines = open(stage2).read().splitlines()
        lines[4] = " ".join(lines[4].split()[:7])
        open(stage2, "w").write("\n".join(lines) + "\n")
    elif case == "non-numeric compression field":
        lines = open(compression).read().splitlines()
        lines[3] = lines[3].split(",")[0] + ",0.1x," + lines[3].split(",")[2]
        open(compression, "w").write("\n".join(lines) + "\n")
    elif case == "short compression file":
        lines = open(compression).read().splitlines()
        open(compression, "w").write("\n".join(lines[:3]) + "\n")
    elif case == "compression header":
        rewrite(compression, "stage2_drop_db", "stage_2_drop_db")
    elif case == "noise off the carrier":
        noise = noise_table(tmp_path / "noise_low.csv", 4.5, 3.0, frequencies=(50e9, 55e9, 59e9))
    elif case == "Touchstone off the carrier":
        stage1 = stage_touchstone(tmp_path / "low.s2p", known_fit(STAGE1_POLES, STAGE1_TERMS),
                                  np.linspace(30e9, 59e9, 59))
    elif case == "Touchstone at 50 ohms":
        rewrite(stage1, "R 100.0", "R 50")
    elif case == "fit out of tolerance":
        frequency, matrices = fit.read_touchstone(stage1)
        generator = np.random.default_rng(5)
        matrices = matrices + 0.02 * (generator.standard_normal(matrices.shape)
                                      + 1j * generator.standard_normal(matrices.shape))
        stage1 = write_touchstone(tmp_path / "rough.s2p", frequency, matrices)

    code, out, error = run_fit(*fit_arguments(tmp_path, stage1, stage2, compression, noise))
    print(f"  {error.strip()}")
    assert code == 1, out + error
    assert len(error.strip().splitlines()) == 1 and error.startswith("fit: ")
    assert expected in error
    assert not (tmp_path / "params.svh").exists()


def test_weak_stage_takes_the_other_smoothness(tmp_path):
    print("a stage that compresses under 0.3 dB gets the other stage's P and its own A_SAT back")
    weak, strong = (0.06, 2.5), (0.08, 2.5)
    levels = np.arange(-40.0, -9.0, 1.0)
    for order, (rapp1, rapp2) in (("stage 1 weak", (weak, strong)), ("stage 2 weak", ((0.03, 2.5), (0.1, 2.5)))):
        path = compression_table(tmp_path / "compression.csv", levels, 3.2, 1.9, rapp1, rapp2)
        table = fit.read_csv(path, fit.COMPRESSION_HEADER, fit.MIN_COMPRESSION_ROWS)
        first, second = fit.fit_compression(table["pin_dbm"], table["stage1_drop_db"],
                                             table["stage2_drop_db"], 3.2, 1.9)
        print(f"  {order}: stage 1 {first[0]:.5f} sqrt(W), P {first[1]:.3f}; "
              f"stage 2 {second[0]:.5f} sqrt(W), P {second[1]:.3f}")
        assert first[0] == pytest.approx(rapp1[0], rel=1e-3)
        assert second[0] == pytest.approx(rapp2[0], rel=1e-3)
        assert first[1] == pytest.approx(2.5, rel=1e-3) and second[1] == pytest.approx(2.5, rel=1e-3)


def test_no_stage_compressing_fails(tmp_path):
    print("a sweep in which neither stage compresses by 0.3 dB must fail")
    path = compression_table(tmp_path / "compression.csv", np.arange(-40.0, -20.0, 1.0), 3.2, 1.9,
                             (0.5, 2.0), (0.8, 2.0))
    table = fit.read_csv(path, fit.COMPRESSION_HEADER, fit.MIN_COMPRESSION_ROWS)
    with pytest.raises(fit.FitError, match="neither stage compresses"):
        fit.fit_compression(table["pin_dbm"], table["stage1_drop_db"], table["stage2_drop_db"], 3.2, 1.9)
