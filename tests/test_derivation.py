import json
import math
import os
import subprocess
import tomllib
from pathlib import Path

import pytest
from lcapy import Circuit, s

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "equations"
POINT_FILES = [CASES / "points.toml", CASES / "exact_match.toml"]
TOOL = Path(os.environ.get("WELLMATCH", ROOT / "target" / "release" / "wellmatch"))
BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0
TOLERANCE = 1e-6

# Every printed field is compared but these, which the circuit does not give.
NOT_COMPARED = {"name", "gate"}
NOISE_SOURCES = ["m1", "m4", "rf", "m2", "rg2", "m3", "m6", "m7", "m5", "rl"]


def stage_netlist(p, drive):
    """The stage's small-signal circuit, every noise source a named element that `drive` may excite.

    RF's and RL's noise are voltages in series with them and Rg2's is in series with M2's
    gate, while the tool uses the equivalent currents, so the two derivations differ in form.
    lcapy's controlled sources drive current into their first node, so a device that sinks
    current from a node names ground first. A capacitance of zero is left out and an
    infinite CL is a wire.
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
        "W v 0" if p["cl"] == math.inf else f"Cl v 0 {p['cl']!r}",
        f"Co out 0 {p['cout']!r}",
        f"Go 0 out out 0 {p['gout']!r}",
        f"Ga a 0 out 0 {p['servo_gain']!r}",
        "Ra a 0 1",
        f"Ca a 0 {servo_capacitance!r}",
        f"G5 0 out a 0 {p['gm5']!r}",
        f"In5 out 0 {excite('m5')}",
    ]
    return "\n".join(line for line in lines if not line.startswith("C") or float(line.split()[-1]) > 0.0)


def idealised(p):
    """The circuit for which the paper's forms in the tool are exact.

    Y is unloaded, there is no capacitance, the mirror is unity without a pole, the servo and
    M5 are off and `vcm` is shorted, so RL alone loads out.
    """
    q = dict(p)
    q.update(gds1=0.0, gds4=0.0, cx=0.0, cgd1=0.0, cy=0.0, cm=0.0, cout=0.0, gout=0.0, gm7=p["gm6"], gm5=0.0, servo_gain=0.0, cl=math.inf)
    return q


def at(expression, frequency):
    return complex(expression.subs(s, 2j * math.pi * frequency).evaluate())


def voltages(p, drive, nodes):
    circuit = Circuit(stage_netlist(p, drive))
    return [at(circuit[node].V(s), p["frequency_hz"]) for node in nodes]


def driven_at(p, node, with_cx=True):
    """The stage without its source, driven by a unit current into one node."""
    netlist = stage_netlist(p, None).split("\n")
    kept = [line for line in netlist if not line.startswith(("Vs ", "Rs ")) and (with_cx or not line.startswith("Cx "))]
    kept.append(f"It {node} 0 s 1")
    return Circuit("\n".join(kept))[node].V(s)


def cancellation_gain(p):
    """The gm2/gm3 at which M1's noise vanishes at out, from two runs: out is affine in gm2."""
    (with_m2,) = voltages(p, "m1", ["out"])
    (without_m2,) = voltages(dict(p, gm2=0.0), "m1", ["out"])
    return p["gm2"] * without_m2 / (without_m2 - with_m2) / p["gm3"]


def mirror_pole_hz(p):
    """The pole of the impedance at the mirror's gate line."""
    poles = driven_at(p, "m").poles()
    assert len(poles) == 1, f"{p['name']}: mirror node poles {poles}"
    (pole,) = poles
    return abs(complex(pole.evaluate())) / (2.0 * math.pi)


def excess_factors(p, names, source_kelvin):
    kt = BOLTZMANN * p["temperature_k"]
    (out,) = voltages(p, "source", ["out"])
    source_share = abs(out) ** 2 * 4.0 * BOLTZMANN * source_kelvin * p["rs"]
    density = {
        "m1": 4 * kt * p["nef"] * p["gm1"],
        "m4": 4 * kt * p["nef_pmos"] * p["gm4"],
        "rf": 4 * kt * p["rf"],
        "m2": 4 * kt * p["nef"] * p["gm2"],
        "rg2": 4 * kt * p["rg2"],
        "m3": 4 * kt * p["nef"] * p["gm3"],
        "m6": 4 * kt * p["nef_pmos"] * p["gm6"],
        "m7": 4 * kt * p["nef_pmos"] * p["gm7"],
        "m5": 4 * kt * p["nef_pmos"] * p["gm5"],
        "rl": 4 * kt * p["rl"],
    }
    excess = {}
    for name in names:
        if density[name] == 0.0:
            excess[name] = 0.0
            continue
        (noise_out,) = voltages(p, name, ["out"])
        excess[name] = abs(noise_out) ** 2 * density[name] / source_share
    return excess


def derive(p):
    """Every figure of the loaded stage, from its circuit alone."""
    x, y, out = voltages(p, "source", ["x", "y", "out"])
    nx, ny = voltages(p, "m1", ["x", "y"])
    zin_with_cx = at(driven_at(p, "x"), p["frequency_hz"])
    excess = excess_factors(p, NOISE_SOURCES, REFERENCE_KELVIN)
    noise_factor = 1.0 + sum(excess.values())
    return {
        "frequency_hz": p["frequency_hz"],
        "vy_over_vx": y / x,
        "vny_over_vnx": ny / nx,
        "cancellation_gain": cancellation_gain(p),
        "zin": at(driven_at(p, "x", with_cx=False), p["frequency_hz"]),
        "zin_with_cx": zin_with_cx,
        "gamma": (zin_with_cx - p["rs"]) / (zin_with_cx + p["rs"]),
        "gain": out / x,
        "gain_db": 20.0 * math.log10(abs(out / x)),
        "mirror_pole_hz": mirror_pole_hz(p),
        "excess": excess,
        "noise_factor": noise_factor,
        "nf_db": 10.0 * math.log10(noise_factor),
    }


def derive_ideal(p):
    """The tool's ideal fields from the idealised circuit, with the source at the devices' temperature.

    Only M1, RF and M2 are noisy there, as in the paper's F = 1 + EF_M1 + EF_RF + EF_A. The
    input pole and eq. 13 are the paper's approximations for C_X and are compared with the
    paper's formulas written here, on top of the derived noise factor.
    """
    q = idealised(p)
    x, y, out = voltages(q, "source", ["x", "y", "out"])
    excess = excess_factors(q, ["m1", "rf", "m2"], q["temperature_k"])
    noise_factor = 1.0 + sum(excess.values())
    input_pole_hz = 1.0 / (math.pi * p["rs"] * p["cx"])
    return {
        "cancellation_gain": cancellation_gain(q),
        "vy_over_vx": y / x,
        "zin": at(driven_at(q, "x"), q["frequency_hz"]),
        "gain": out / x,
        "ef_m1": excess["m1"],
        "ef_rf": excess["rf"],
        "ef_a": excess["m2"],
        "noise_factor": noise_factor,
        "input_pole_hz": input_pole_hz,
        "noise_factor_at_f": noise_factor + p["nef"] * p["gm1"] * p["rs"] * (p["frequency_hz"] / input_pole_hz) ** 2,
    }


def complex_of(field):
    return complex(field["re"], field["im"])


def close(a, b, what):
    scale = max(abs(a), abs(b))
    assert scale == 0.0 or abs(a - b) <= TOLERANCE * scale, f"{what}: tool {a}, lcapy {b}"


@pytest.fixture(scope="module")
def points():
    pairs = []
    for path in POINT_FILES:
        with open(path, "rb") as handle:
            parameters = tomllib.load(handle)["point"]
        result = subprocess.run([str(TOOL), "equations", str(path)], capture_output=True, text=True, check=True)
        printed = {point["name"]: point for point in json.loads(result.stdout)["points"]}
        assert sorted(printed) == sorted(p["name"] for p in parameters)
        pairs += [(p, printed[p["name"]]) for p in parameters]
    assert len(pairs) >= 7
    return pairs


def test_every_point_matches_the_circuit(points):
    for p, printed in points:
        derived = derive(p)
        name = p["name"]
        compared = set(derived) - {"gamma"} | {"s11_db", "s11_exact_match", "ideal"}
        assert set(printed) == compared | (NOT_COMPARED & set(printed)), f"{name}: printed fields {sorted(printed)}"
        for key in ["vy_over_vx", "vny_over_vnx", "cancellation_gain", "zin", "zin_with_cx", "gain"]:
            close(complex_of(printed[key]), derived[key], f"{name} {key}")
        for key in ["frequency_hz", "gain_db", "mirror_pole_hz", "noise_factor", "nf_db"]:
            close(printed[key], derived[key], f"{name} {key}")
        assert set(printed["excess"]) == set(derived["excess"])
        for source, value in derived["excess"].items():
            close(printed["excess"][source], value, f"{name} excess {source}")
        # An exact match has no level in dB; lcapy's |gamma| must then be zero within the tolerance.
        if printed["s11_exact_match"]:
            assert printed["s11_db"] is None, f"{name}: {printed['s11_db']}"
            assert abs(derived["gamma"]) <= TOLERANCE, f"{name}: lcapy |gamma| {abs(derived['gamma'])}"
        else:
            assert printed["s11_exact_match"] is False
            close(printed["s11_db"], 20.0 * math.log10(abs(derived["gamma"])), f"{name} s11_db")


def test_every_point_matches_the_idealised_circuit(points):
    for p, printed in points:
        derived = derive_ideal(p)
        assert set(printed["ideal"]) == set(derived)
        for key, value in derived.items():
            close(printed["ideal"][key], value, f"{p['name']} ideal {key}")


def test_the_exact_match_is_printed(points):
    matched = [p["name"] for p, printed in points if printed["s11_exact_match"]]
    assert matched == ["exact_match"]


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
