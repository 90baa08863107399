# Route ladders in ngspice

import cmath
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lines import microstrip  # noqa: E402

GENERATOR = ROOT / "lines" / "routes.py"
HEADER = "name,side,net_a,net_b,layer,width_um,length_um"
FREQUENCY = 60e9

# Heights above the Metal2 ground, thicknesses and the dielectrics above
# each layer's bottom (oxide to the top of TopMetal2, nitride, air), typed in
# from the ITF
OXIDE = 4.1
ABOVE_TOPMETAL2 = [(3.0e-6, OXIDE), (0.4e-6, 6.6), (5.0e-6, 1.0)]
TOPMETAL2 = {"height": 8.74e-6, "thickness": 3.0e-6, "cover": ABOVE_TOPMETAL2}
METAL5 = {"height": 2.60e-6, "thickness": 0.49e-6, "cover": [(9.14e-6, OXIDE)] + ABOVE_TOPMETAL2[1:]}
METAL3 = {"height": 0.54e-6, "thickness": 0.49e-6, "cover": [(11.20e-6, OXIDE)] + ABOVE_TOPMETAL2[1:]}


@pytest.fixture
def report(capsys):
    def show(message):
        with capsys.disabled():
            print(f"\n  {message}", end="", flush=True)
    return show


def itf_path():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the kit's ITF stack cannot be read"
    path = Path(root) / "ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf"
    assert path.is_file(), f"no ITF stack at {path}"
    return path


def generate(folder, rows, header=HEADER):
    table = folder / "routes.csv"
    table.write_text("\n".join([header] + rows) + "\n")
    out = folder / "lines.sp"
    result = subprocess.run([sys.executable, str(GENERATOR), "--itf", str(itf_path()), "--out", str(out), str(table)],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    return out


def covered(width, stack):
    """Z0 and eeff of the covered closed form."""
    z0, eeff, _ = microstrip.covered_closed_form(width, stack["height"], stack["thickness"], OXIDE, stack["cover"])
    return z0, eeff


def ports(netlist, side):
    match = re.search(rf"^\.subckt lna_routes_s{side} (.*)$", netlist.read_text(), re.M)
    assert match, f"no lna_routes_s{side} in {netlist}"
    return match.group(1).split()


def instance(netlist, side, prefix, tied=()):
    """Instance of one side with its nets prefixed, the given nets on ground."""
    nodes = []
    for net in ports(netlist, side):
        nodes.append("0" if net == "vss" or net in tied else f"{prefix}_{net}")
    lines = [f"x{prefix} {' '.join(nodes)} lna_routes_s{side}"]

    # Hold every free port with 1 Gohm, because ngspice needs a DC path from
    # each node and the ladders have none through their shunt branches.
    lines += [f"rhold_{prefix}_{index} {node} 0 1e9" for index, node in enumerate(nodes) if node != "0"]
    return lines


def ngspice(folder, name, netlist, body, control, figures):
    assert shutil.which("ngspice"), "ngspice is not installed"
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([f"* {name}", f".include {netlist}"] + body
                              + [".control", "set num_threads=1"] + control + [".endc", ".end", ""]))
    result = subprocess.run(["ngspice", "-b", deck.name], capture_output=True, text=True, cwd=folder)
    assert result.returncode == 0, f"ngspice failed on {deck}:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}"
    values = {}
    for figure in figures:
        match = re.search(rf"^{figure}\s*=\s*(\S+)", result.stdout, re.M)
        assert match, f"ngspice printed no {figure} for {deck}:\n{result.stdout[-2000:]}"
        values[figure] = float(match.group(1))
    return values


def input_impedances(folder, netlist, route, net_a, net_b):
    """Open- and short-circuit input impedances of one route at 60 GHz."""
    body = instance(netlist, 1, "o") + instance(netlist, 1, "s", tied=(net_b,))
    body += [f"vopen o_{net_a} 0 dc 0 ac 1", f"vshort s_{net_a} 0 dc 0 ac 1"]
    control = [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
               "let zopen = -1 / i(vopen)", "let zshort = -1 / i(vshort)"]
    figures = []
    for vector in ("zopen", "zshort"):
        for part in ("real", "imag"):
            control += [f"let {vector}_{part} = {part}({vector})", f"print {vector}_{part}"]
            figures.append(f"{vector}_{part}")
    values = ngspice(folder, f"z_{route}", netlist, body, control, figures)
    return (complex(values["zopen_real"], values["zopen_imag"]),
            complex(values["zshort_real"], values["zshort_imag"]))


def insertion_loss(folder, netlist, route, net_a, net_b, reference):
    """Loss in dB between two ports of the given impedance at 60 GHz."""
    body = instance(netlist, 1, "m", tied=())
    body += [f"vsource src 0 dc 0 ac 1", f"rsource src m_{net_a} {reference:.6g}",
             f"rload m_{net_b} 0 {reference:.6g}"]
    control = [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
               f"let loss_db = -db(2 * v(m_{net_b}))", "print loss_db"]
    return ngspice(folder, f"loss_{route}", netlist, body, control, ["loss_db"])["loss_db"]


def test_ladder_matches_covered_closed_form(tmp_path, report):
    # Z0 from sqrt(Zopen Zshort) and eeff from the phase of gamma l =
    # atanh(sqrt(Zshort / Zopen)), each within 2 % of the covered closed form
    lines = [
        ("narrow", "TopMetal2", 2, TOPMETAL2),
        ("wide", "TopMetal2", 30, TOPMETAL2),
    ]
    length = 100e-6
    for name, layer, width, stack in lines:
        folder = tmp_path / name
        folder.mkdir()
        netlist = generate(folder, [f"{name},1,a_{name},b_{name},{layer},{width},{length * 1e6:g}"])
        z0, eeff = covered(width * 1e-6, stack)
        zopen, zshort = input_impedances(folder, netlist, name, f"a_{name}", f"b_{name}")
        ladder = abs(cmath.sqrt(zopen * zshort))
        phase = cmath.atanh(cmath.sqrt(zshort / zopen)).imag
        ladder_eeff = (phase * microstrip.LIGHT / (2 * math.pi * FREQUENCY * length)) ** 2
        report(f"{layer} {width} um x 100 um ({name}): ladder z0 {ladder:.2f} ohm, covered closed form {z0:.2f} ohm "
               f"({(ladder / z0 - 1) * 100:+.2f} %); ladder eeff {ladder_eeff:.3f}, closed form {eeff:.3f} "
               f"({(ladder_eeff / eeff - 1) * 100:+.2f} %)")
        assert ladder == pytest.approx(z0, rel=0.02)
        assert ladder_eeff == pytest.approx(eeff, rel=0.02)


def test_ladder_lossless_impedance_on_thin_metals(tmp_path, report):
    # Thin metals have R near wL at 60 GHz, so their lossy impedance is not
    # the closed form. Compare the loss-free part sqrt(L/C) of the extracted
    # line instead, from gamma l = atanh(sqrt(Zshort / Zopen)).
    lines = [
        ("m5", "Metal5", 1, METAL5),
        ("m3", "Metal3", 0.5, METAL3),
        ("tm2", "TopMetal2", 10, TOPMETAL2),
    ]
    for name, layer, width, stack in lines:
        folder = tmp_path / name
        folder.mkdir()
        netlist = generate(folder, [f"{name},1,a_{name},b_{name},{layer},{width},100"])
        z0, _ = covered(width * 1e-6, stack)
        zopen, zshort = input_impedances(folder, netlist, name, f"a_{name}", f"b_{name}")
        impedance = cmath.sqrt(zopen * zshort)
        propagation = cmath.atanh(cmath.sqrt(zshort / zopen))
        series = impedance * propagation
        shunt = propagation / impedance
        lossless = math.sqrt(series.imag / shunt.imag)
        report(f"{layer} {width} um: R/wL {series.real / series.imag:.2f}, loss-free sqrt(L/C) {lossless:.2f} ohm, "
               f"closed form {z0:.2f} ohm ({(lossless / z0 - 1) * 100:+.2f} %)")
        assert lossless == pytest.approx(z0, rel=0.02)


def test_doubling_section_length_doubles_loss(tmp_path, report):
    z0, _ = covered(10e-6, TOPMETAL2)
    losses = {}
    for length in (20, 40):
        folder = tmp_path / f"l{length}"
        folder.mkdir()
        netlist = generate(folder, [f"line_{length},1,a,b,TopMetal2,10,{length}"])
        assert len(re.findall(r"^Lser_", netlist.read_text(), re.M)) == 1
        losses[length] = insertion_loss(folder, netlist, f"line_{length}", "a", "b", z0)
        report(f"TopMetal2 10 um x {length} um, one section, {z0:.2f} ohm ports: loss {losses[length] * 1000:.3f} mdB")
    ratio = losses[40] / losses[20]
    report(f"loss ratio 40 um / 20 um: {ratio:.4f}")
    assert losses[20] > 0
    assert ratio == pytest.approx(2.0, rel=0.03)


def test_attenuation_of_50_ohm_topmetal2(tmp_path, report):
    # Reference point: a 50 ohm back-end line loses 0.50 dB/mm at 60 GHz in the
    # table "Back-end devices characteristics summary" of "Passive Integration
    # and Packaging for mm-wave applications" (slides "Perceived state of the
    # art"). Another technology, so only the order of magnitude must agree.
    reference = 0.50
    low, high = 1e-6, 100e-6
    for _ in range(60):
        middle = (low + high) / 2
        if covered(middle, TOPMETAL2)[0] > 50:
            low = middle
        else:
            high = middle
    width_um = round(middle * 1e6, 2)
    z0, _ = covered(width_um * 1e-6, TOPMETAL2)

    netlist = generate(tmp_path, [f"fifty,1,a,b,TopMetal2,{width_um},1000"])
    loss = insertion_loss(tmp_path, netlist, "fifty", "a", "b", z0)
    report(f"TopMetal2 {width_um} um ({z0:.2f} ohm) x 1 mm at 60 GHz: {loss:.3f} dB/mm, reference {reference} dB/mm")
    assert loss == pytest.approx(reference, rel=0.3)


def test_no_dc_path_to_ground(tmp_path, report):
    rows = ["tm2,1,a1,b1,TopMetal2,10,120", "m5,1,a2,b2,Metal5,2,60", "gnd,1,a3,vss,TopMetal2,8,90"]
    netlist = generate(tmp_path, rows)

    # series resistance with the far end grounded, leakage with it open
    body = instance(netlist, 1, "d", tied=("b1", "b2"))
    body += ["vtm2 d_a1 0 dc 1", "vm5 d_a2 0 dc 1", "vgnd d_a3 0 dc 1"]
    control = ["op", "let r_tm2 = -1 / i(vtm2)", "let r_m5 = -1 / i(vm5)", "let r_gnd = -1 / i(vgnd)",
               "print r_tm2", "print r_m5", "print r_gnd"]
    values = ngspice(tmp_path, "dc_short", netlist, body, control, ["r_tm2", "r_m5", "r_gnd"])
    expected = {"r_tm2": 0.011 * 120 / 10, "r_m5": 0.088 * 60 / 2, "r_gnd": 0.011 * 90 / 8}
    for figure, resistance in expected.items():
        report(f"{figure}: DC {values[figure]:.4f} ohm, RPSQ l / w {resistance:.4f} ohm")
        assert values[figure] == pytest.approx(resistance, rel=1e-3)

    body = instance(netlist, 1, "f")
    body += ["vtm2 f_a1 0 dc 1", "vm5 f_a2 0 dc 1"]
    control = ["op", "let leak_tm2 = abs(i(vtm2))", "let leak_m5 = abs(i(vm5))", "print leak_tm2", "print leak_m5"]
    values = ngspice(tmp_path, "dc_open", netlist, body, control, ["leak_tm2", "leak_m5"])
    for figure, current in values.items():
        # the holds at both ends of the route draw exactly 2 nA
        report(f"{figure}: {current:.6g} A with the far end open, of which the two 1 Gohm holds draw 2 nA")
        assert current == pytest.approx(2e-9, abs=1e-12)


def test_via_stacks_add_their_resistance_at_dc(tmp_path, report):
    rows = ["stk,1,a1,b1,TopMetal2,6,40,Metal5,TopMetal1"]
    netlist = generate(tmp_path, rows, header=HEADER + ",layer_a,layer_b")

    # strip RPSQ l / w, then 36 TopVia1 and 9 TopVia2 at the Metal5 end and 9 TopVia2 at the TopMetal1 end
    expected = 0.011 * 40 / 6 + (2.2 / 36 + 1.1 / 9) + 1.1 / 9
    body = instance(netlist, 1, "d", tied=("b1",)) + ["vstk d_a1 0 dc 1"]
    control = ["op", "let r_stk = -1 / i(vstk)", "print r_stk"]
    value = ngspice(tmp_path, "dc_stack", netlist, body, control, ["r_stk"])["r_stk"]
    report(f"TopMetal2 6 um x 40 um between Metal5 and TopMetal1 pins: DC {value:.5f} ohm, "
           f"strip and via stacks summed {expected:.5f} ohm")
    assert value == pytest.approx(expected, rel=1e-3)



def test_wires_keep_the_ports_and_short_each_route(tmp_path, report):
    report("ideal wires: the same ports as the lines, one 1 mohm resistor a route")
    rows = ["w1,1,a1,b1,TopMetal2,10,100", "w2,1,b1,c1,Metal3,2,40"]
    lines = generate(tmp_path, rows)
    table = tmp_path / "routes.csv"
    wires = tmp_path / "wires.sp"
    result = subprocess.run([sys.executable, str(GENERATOR), "--itf", str(itf_path()), "--wires", "--out", str(wires),
                             str(table)], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    assert ports(wires, 1) == ports(lines, 1)
    resistors = re.findall(r"^Rwire_(\S+) (\S+) (\S+) 1m$", wires.read_text(), re.M)
    assert resistors == [("w1", "a1", "b1"), ("w2", "b1", "c1")]

    # check the loss of a wire against that of its line
    assert insertion_loss(tmp_path, wires, "w1", "a1", "b1", 50.0) == pytest.approx(0.0, abs=1e-3)
    assert insertion_loss(tmp_path, lines, "w1", "a1", "b1", 50.0) > 0.05
