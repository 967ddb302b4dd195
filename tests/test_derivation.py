import json
import math
import os
import subprocess
import tomllib
from pathlib import Path

import pytest
from lcapy import Circuit, s

ROOT = Path(__file__).resolve().parent.parent
POINTS = ROOT / "tests" / "cases" / "equations" / "points.toml"
TOOL = Path(os.environ.get("WELLMATCH", ROOT / "target" / "release" / "wellmatch"))
BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0
TOLERANCE = 1e-6


def stage_netlist(p, drive):
    """The stage's small-signal circuit, every noise source a named element that `drive` may excite.

    RF's and RL's noise are voltages in series with them and Rg2's is in series with M2's
    gate, while the tool uses the equivalent currents, so the two derivations differ in form.
    lcapy's controlled sources drive current into their first node, so a device that sinks
    current from a node names ground first.
    """
    excite = lambda name: "s 1" if name == drive else "0"
    servo_capacitance = 1.0 / (2.0 * math.pi * p["servo_pole_hz"])
    lines = [
        f"Vs 1 0 {excite('source')}",
        f"Rs 1 x {p['rs']!r}",
        f"Cx x 0 {p['cx']!r}",
        f"Cgd1 x y {p['cgd1']!r}",
        f"Rf y f {p['rf']!r}",
        f"Vrf f x {excite('rf')}",
        f"G1 0 y x 0 {p['gm1']!r}",
        f"Gy 0 y y 0 {p['gds1'] + p['gds4']!r}",
        f"Cy y 0 {p['cy']!r}",
        f"In1 y 0 {excite('m1')}",
        f"In4 y 0 {excite('m4')}",
        f"G3 0 m y 0 {p['gm3']!r}",
        f"In3 m 0 {excite('m3')}",
        f"G6 0 m m 0 {p['gm6']!r}",
        f"In6 m 0 {excite('m6')}",
        f"Cm m 0 {p['cm']!r}",
        f"G7 0 out m 0 {p['gm7']!r}",
        f"In7 out 0 {excite('m7')}",
        f"Vrg g2 x {excite('rg2')}",
        f"G2 0 out g2 0 {p['gm2']!r}",
        f"In2 out 0 {excite('m2')}",
        f"Rl out r {p['rl']!r}",
        f"Vrl r v {excite('rl')}",
        f"Cl v 0 {p['cl']!r}",
        f"Co out 0 {p['cout']!r}",
        f"Ga a 0 out 0 {p['servo_gain']!r}",
        "Ra a 0 1",
        f"Ca a 0 {servo_capacitance!r}",
        f"G5 0 out a 0 {p['gm5']!r}",
        f"In5 out 0 {excite('m5')}",
    ]
    return "\n".join(line for line in lines if not line.split()[0].startswith("C") or float(line.split()[-1]) > 0.0)


def at(expression, frequency):
    return complex(expression.subs(s, 2j * math.pi * frequency).evaluate())


def voltages(p, drive, nodes):
    circuit = Circuit(stage_netlist(p, drive))
    return [at(circuit[node].V(s), p["frequency_hz"]) for node in nodes]


def input_impedance(p, with_cx):
    netlist = stage_netlist(p, None).split("\n")
    kept = [line for line in netlist if not line.startswith(("Vs ", "Rs ")) and (with_cx or not line.startswith("Cx "))]
    kept.append("It x 0 s 1")
    return at(Circuit("\n".join(kept))["x"].V(s), p["frequency_hz"])


def derive(p):
    """Every quantity the tool prints, from the circuit alone."""
    kt = BOLTZMANN * p["temperature_k"]
    x, y, out = voltages(p, "source", ["x", "y", "out"])
    nx, ny = voltages(p, "m1", ["x", "y"])
    source_share = abs(out) ** 2 * 4.0 * BOLTZMANN * REFERENCE_KELVIN * p["rs"]
    density = {
        "m1": 4 * kt * p["nef"] * p["gm1"],
        "m4": 4 * kt * p["nef"] * p["gm4"],
        "rf": 4 * kt * p["rf"],
        "m2": 4 * kt * p["nef"] * p["gm2"],
        "rg2": 4 * kt * p["rg2"],
        "m3": 4 * kt * p["nef"] * p["gm3"],
        "m6": 4 * kt * p["nef"] * p["gm6"],
        "m7": 4 * kt * p["nef"] * p["gm7"],
        "m5": 4 * kt * p["nef"] * p["gm5"],
        "rl": 4 * kt * p["rl"],
    }
    excess = {}
    for name, psd in density.items():
        if psd == 0.0:
            excess[name] = 0.0
            continue
        (noise_out,) = voltages(p, name, ["out"])
        excess[name] = abs(noise_out) ** 2 * psd / source_share
    return {
        "vy_over_vx": y / x,
        "vny_over_vnx": ny / nx,
        "zin": input_impedance(p, False),
        "zin_with_cx": input_impedance(p, True),
        "gain": out / x,
        "excess": excess,
        "noise_factor": 1.0 + sum(excess.values()),
    }


def complex_of(field):
    return complex(field["re"], field["im"])


def close(a, b, what):
    scale = max(abs(a), abs(b))
    assert scale == 0.0 or abs(a - b) <= TOLERANCE * scale, f"{what}: tool {a}, lcapy {b}"


@pytest.fixture(scope="module")
def points():
    with open(POINTS, "rb") as handle:
        parameters = tomllib.load(handle)["point"]
    result = subprocess.run([str(TOOL), "equations", str(POINTS)], capture_output=True, text=True, check=True)
    printed = {point["name"]: point for point in json.loads(result.stdout)["points"]}
    assert len(parameters) >= 5
    return [(p, printed[p["name"]]) for p in parameters]


def test_every_point_matches_the_circuit(points):
    for p, printed in points:
        derived = derive(p)
        for key in ["vy_over_vx", "vny_over_vnx", "zin", "zin_with_cx", "gain"]:
            close(complex_of(printed[key]), derived[key], f"{p['name']} {key}")
        close(complex_of(printed["cancellation_gain"]), derived["vny_over_vnx"], f"{p['name']} cancellation gain")
        assert set(printed["excess"]) == set(derived["excess"])
        for name, value in derived["excess"].items():
            close(printed["excess"][name], value, f"{p['name']} excess {name}")
        close(printed["noise_factor"], derived["noise_factor"], f"{p['name']} noise factor")


def test_one_point_tells_loaded_from_unloaded(points):
    for p, printed in points:
        if p["name"] != "loaded":
            continue
        unloaded_gain = abs(printed["ideal"]["gain"])
        loaded_gain = abs(complex_of(printed["gain"]))
        unloaded_zin = printed["ideal"]["zin"]
        loaded_zin = abs(complex_of(printed["zin"]))
        assert abs(loaded_gain / unloaded_gain - 1.0) > 0.10
        assert abs(loaded_zin / unloaded_zin - 1.0) > 0.10
        return
    pytest.fail("no point is named loaded")


def test_the_ideal_point_has_the_papers_forms(points):
    for p, printed in points:
        if p["name"] != "ideal":
            continue
        derived = derive(p)
        close(derived["excess"]["rf"], p["rs"] / p["rf"], "EF_RF at cancellation")
        close(derived["vny_over_vnx"], 1.0 + p["rf"] / p["rs"], "vnY/vnX")
        close(derived["zin"], 1.0 / p["gm1"], "Zin")
        close(printed["ideal"]["ef_rf"], p["rs"] / p["rf"], "the tool's EF_RF")
        return
    pytest.fail("no point is named ideal")
