#!/usr/bin/env python3
import argparse
import concurrent.futures
import csv
import decimal
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import matplotlib.ticker
import schemdraw
import schemdraw.elements as elm

SCRIPT = "doc/plot_lna.py"
TYPICAL = "tt_temp_27_vdd_1.2"
SPICEINIT = "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
NGSPICE_RUNS = 3
NF_CAVEAT = (
    "referred to a 290 K source, on the kit's default MOS card (rfmode=0), which has no gate resistance "
    "beyond its contact term (rint) and its excess short-channel noise off"
)

# Schematic margins the design aims for, at every one of the 45 points
MARGINS = {
    "s11": ("max", -11.5),
    "gain": ("min", 13.5),
    "nf": ("max", 3.2),
    "supply_current": ("max", 13.8),
    "psrr_10m": ("min", 23.0),
    "psrr_500m": ("min", 23.0),
}

PORTS = {
    "in": ("input", "RF input at the pad node (X), biased inside at M1's gate-source voltage, so the source is AC coupled off chip"),
    "out": ("output", "single-ended output for a load of 250 fF, held near `vref` by the servo except in some mismatch samples, most of them at 1.32 V (doc/servo.md)"),
    "ibias": ("input", "100 uA reference current drawn from the pin by the chip's bias generator. Every figure is for exactly 100 uA. A reference 10% off was seen to miss S11 (low) and the supply current (high), and its tolerance is not characterised."),
    "vdd": ("supply", "1.2 V, 1.08 to 1.32 V"),
    "vss": ("supply", "ground and substrate"),
}

# Nodes (drain gate source bulk, or the resistor's and capacitor's own order) that the figure draws
SIGNAL_PATH = {
    "M1": ["y", "in", "vss", "vss"],
    "RF": ["y", "in", "vss"],
    "M4": ["y", "ibias", "vdd", "vdd"],
    "M2": ["c", "in", "vss", "vss"],
    "M2C": ["out", "vcas", "c", "vss"],
    "M3": ["d3", "y", "vss", "vss"],
    "M6": ["d3", "d3", "vdd", "vdd"],
    "M7": ["out", "d3", "vdd", "vdd"],
    "M5": ["out", "g5", "s5", "vdd"],
    "R5": ["vdd", "s5", "vss"],
    "RL": ["out", "vcm", "vss"],
    "CL": ["vss", "vcm", "vss", "vss"],
}
SERVO = {"MF", "MS", "MSA", "MSB", "MSLA", "MSLB", "RST", "CS", "M5D", "R5D", "MT", "RT", "CT", "C5"}
BIAS = {"MB", "CB", "MR", "RR", "CR", "MBN", "MND", "MNC", "MPC", "MC", "CPC", "CNB", "RC", "MCR", "CC"}
SERVO_NETS = {"g5", "nb", "vcm", "vref", "vdd", "vss"}
BIAS_NETS = {"ibias", "vcas", "nb", "vref", "vdd", "vss"}

GATE_DEVICES = ("M1", "M2", "M2C", "M3")

# Every figure that the noise bench prints: what it is, its unit and its decimals
SAMPLE_FIGURES = {
    "nf_db": ("NF, worst from 0.2 to 2 GHz", "dB", 3),
    "temp_c": ("temperature read back from the source resistor's noise", "C", 2),
    "cancel_100m": ("cancellation gain, the magnitude of v(y)/v(x) for a current into y, at 0.1 GHz", "", 3),
    "cancel_2g": ("cancellation gain, the magnitude of v(y)/v(x) for a current into y, at 2 GHz", "", 3),
    "idd_ma": ("supply current", "mA", 3),
    "out_error_mv": ("DC level of `out` less `vref`", "mV", 2),
    "headroom_mv": ("least Vds - Vdsat over every transistor", "mV", 2),
}
# The row whose limits are a figure's window over the samples
SAMPLE_WINDOWS = {"nf_db": "nf_mismatch", "out_error_mv": "out_dc", "headroom_mv": "headroom", "idd_ma": "supply_current"}

SECTIONS = ("ports", "circuit", "sizing", "results", "mismatch", "curves", "gate")


class DatasheetError(Exception):
    pass


# READING
def read_netlist(path):
    ports = None
    instances = {}
    inside = False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0] == ".subckt" and words[1] == "lna":
            ports = words[2:]
            inside = True
        elif words[0].startswith(".ends"):
            inside = False
        elif inside and words[0].upper().startswith("X"):
            parameters = dict(word.split("=", 1) for word in words if "=" in word)
            positional = [word for word in words[1:] if "=" not in word]
            if len(positional) < 2:
                raise DatasheetError(f"{path}:{number}: instance without nodes and model")
            instances[words[0][1:]] = {"nodes": positional[:-1], "model": positional[-1], "parameters": parameters}
    if ports is None or not instances:
        raise DatasheetError(f"{path}: no subcircuit lna with instances")
    return ports, instances


def micrometres(value, where):
    match = re.fullmatch(r"([0-9.eE+-]+)u", value)
    if not match:
        raise DatasheetError(f"{where}: {value!r} is not a length in um")
    return float(match.group(1))


def read_values(path):
    values = {}
    with open(path, newline="") as file:
        for number, row in enumerate(csv.DictReader(file), 2):
            try:
                value = float(row["value"])
            except (KeyError, TypeError, ValueError):
                raise DatasheetError(f"{path}:{number}: no number in {row}")
            if not math.isfinite(value):
                raise DatasheetError(f"{path}:{number}: {value} is not finite")
            values.setdefault(row["row"], []).append((row["where"], value, row["unit"], row["netlist"]))
    if not values:
        raise DatasheetError(f"{path}: no values")
    return values


def read_config(path):
    with open(path, "rb") as file:
        config = tomllib.load(file)
    included = config.get("include")
    limits = {}
    if included:
        with open(included, "rb") as file:
            limits = tomllib.load(file)
    rows = limits.get("spec", []) + config.get("spec", [])
    corners = limits.get("corner", []) + config.get("corner", [])
    benches = [bench["name"] for bench in config.get("bench", [])]
    return rows, corners, benches


def point_folder(where):
    match = re.fullmatch(r"(\S+) temp=(\S+) vdd=(\S+)", where)
    if not match:
        raise DatasheetError(f"values.csv: {where!r} is not a corner point")
    return f"{match.group(1)}_temp_{match.group(2)}_vdd_{match.group(3)}"


def point_parts(where):
    sample = re.fullmatch(r"(\S+) sample (\d+)", where)
    if sample:
        return sample.group(1), f"sample {sample.group(2)}"
    match = re.fullmatch(r"(\S+) temp=(\S+) vdd=(\S+)", where)
    if not match:
        raise DatasheetError(f"values.csv: {where!r} is neither a corner point nor a sample")
    return match.group(1), f"{match.group(2)} C, {match.group(3)} V"


def sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


# CONSISTENCY
def check_inputs(report):
    stale = [path for path, digest in report["inputs"].items() if not Path(path).exists() or sha256(path) != digest]
    if stale:
        raise DatasheetError(f"the signoff run was made from other files than these: {', '.join(stale)}; rerun signoff run")


def check_sizing(devices, instances, netlist):
    names = {device["name"] for device in devices}
    missing = sorted(set(instances) - names)
    if missing:
        raise DatasheetError(f"{netlist}: {', '.join(missing)} not in the sizing")
    for device in devices:
        name = device["name"]
        if name not in instances:
            raise DatasheetError(f"{netlist}: no instance X{name} of the sizing's {name}")
        parameters = instances[name]["parameters"]
        pairs = []
        if "w_um" in device:
            pairs += [("w", device["w_um"]), ("l", device["l_um"])]
        if "width_um" in device:
            pairs.append(("w", device["width_um"]))
        if "length_um" in device and device["kind"] == "rppd":
            pairs.append(("l", device["length_um"]))
        if device["kind"] == "cmim":
            pairs += [("w", device["width_um"]), ("l", device["length_um"])]
        for key, wanted in pairs:
            if key not in parameters or abs(micrometres(parameters[key], f"{netlist}: X{name}") - wanted) > 1e-6:
                raise DatasheetError(f"{netlist}: X{name} has {key}={parameters.get(key)} against {wanted} um in the sizing")
        if "fingers" in device and int(parameters.get("ng", "0")) != device["fingers"]:
            raise DatasheetError(f"{netlist}: X{name} has ng={parameters.get('ng')} against {device['fingers']} in the sizing")


def check_topology(ports, instances, netlist):
    if ports != list(PORTS):
        raise DatasheetError(f"{netlist}: ports {' '.join(ports)} differ from the datasheet's {' '.join(PORTS)}")
    for name, nodes in SIGNAL_PATH.items():
        if name not in instances:
            raise DatasheetError(f"{netlist}: no X{name}, which the circuit figure draws")
        if instances[name]["nodes"] != nodes:
            raise DatasheetError(f"{netlist}: X{name} is on {' '.join(instances[name]['nodes'])}, the figure draws {' '.join(nodes)}")
    unplaced = sorted(set(instances) - set(SIGNAL_PATH) - SERVO - BIAS)
    if unplaced:
        raise DatasheetError(f"{netlist}: {', '.join(unplaced)} in no block of the circuit figure")
    for group, allowed, label in ((SERVO, SERVO_NETS, "servo"), (BIAS, BIAS_NETS, "bias")):
        inside = {node for name in group if name in instances for node in instances[name]["nodes"]}
        outside = {node for name in set(instances) - group for node in instances[name]["nodes"]}
        shared = inside & outside
        if not shared <= allowed:
            raise DatasheetError(f"{netlist}: the {label} block also reaches {', '.join(sorted(shared - allowed))}")


def commit_of_run():
    inputs = ["src", "designs", "benches", "signoff", "Cargo.toml", "Cargo.lock"]
    last = subprocess.run(["git", "log", "-1", "--format=%h", "--abbrev=7", "--", *inputs], capture_output=True, text=True, check=True).stdout.strip()
    status = subprocess.run(
        ["git", "status", "--porcelain", "--untracked-files=no", "--", *inputs], capture_output=True, text=True, check=True
    ).stdout.split("\n")
    if not last:
        raise DatasheetError("no commit of the design inputs in git")
    return last, [line[3:] for line in status if line.strip()]


# WORST POINTS
def worst(entries, sense):
    pick = max if sense == "max" else min
    return pick(entries, key=lambda entry: entry[1])


def judged(row, value):
    misses = []
    if "max" in row and value > row["max"]:
        misses.append("misses limit")
    if "min" in row and value < row["min"]:
        misses.append("misses limit")
    margin = MARGINS.get(row["name"])
    if margin and not misses:
        sense, bound = margin
        if (sense == "max" and value > bound) or (sense == "min" and value < bound):
            misses.append("misses margin")
    return misses


# RE-RUN OF THE SIGNOFF DECKS
CURVE_LINES = {
    "ac": [
        "let s11_curve = db(s11)",
        "let gain_curve = db(v(out)/v(in))",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata curves.txt s11_curve gain_curve",
        "op",
        "print " + " ".join(f"@n.xlna.x{name.lower()}.nsg13_lv_nmos[rg]" for name in GATE_DEVICES),
    ],
    "noise": [
        "setplot noise1",
        "let nf_curve = 10*log10(f290)",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata curves.txt nf_curve",
    ],
}
PRINTED = {"ac": ("s11_db", "gain_db"), "noise": ("nf_db",)}
# Control blocks of each run deck: the bench's own, then the headroom lines that signoff inlines
CONTROL_BLOCKS = {"ac": 1, "noise": 2}


def rerun(bench, folder, scratch, pdk_root):
    source = Path(folder)
    target = scratch / bench / source.name
    if target.exists():
        shutil.rmtree(target)
    target.mkdir(parents=True)
    shutil.copy(source / "cells.spice", target / "cells.spice")
    shutil.copy(pdk_root / SPICEINIT, target / ".spiceinit")
    lines = (source / "run.sp").read_text().splitlines()
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(ends) != CONTROL_BLOCKS[bench]:
        raise DatasheetError(f"{source}/run.sp: {len(ends)} .endc lines, {CONTROL_BLOCKS[bench]} expected")
    lines[ends[0]:ends[0]] = CURVE_LINES[bench]
    (target / "run.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=target, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (target / "run.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
        raise DatasheetError(f"{target}/run.log: ngspice failed (exit {result.returncode})")
    printed = {}
    for name in PRINTED[bench]:
        match = re.search(rf"^{name} = (\S+)", log, re.MULTILINE)
        if not match:
            raise DatasheetError(f"{target}/run.log: no {name}")
        printed[name] = match.group(1)
    if bench == "ac":
        for name in GATE_DEVICES:
            match = re.search(rf"^@n\.xlna\.x{name.lower()}\.nsg13_lv_nmos\[rg\] = (\S+)", log, re.MULTILINE)
            if not match:
                raise DatasheetError(f"{target}/run.log: no gate resistance of {name}")
            printed[f"rg_{name}"] = match.group(1)
    return target, read_curves(target / "curves.txt"), printed


def read_curves(path):
    if not path.exists():
        raise DatasheetError(f"{path}: not written")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(names):
            raise DatasheetError(f"{path}:{number}: {len(words)} columns, {len(names)} expected")
        for name, word in zip(names, words):
            columns[name].append(float(word))
    if not columns.get("frequency"):
        raise DatasheetError(f"{path}: no frequency column")
    return columns


# MISMATCH SAMPLES
FIGURE_LINE = re.compile(r"(\w+) = (\S+)")
DEVICE_LINE = re.compile(r"headroom set by (\S+)")


def read_sample_log(path):
    """Every figure the run printed, and the device that sets its headroom."""
    if not path.is_file():
        raise DatasheetError(f"{path}: no log")
    figures, devices = {}, []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        match = FIGURE_LINE.fullmatch(line.strip())
        if match:
            name, text = match.groups()
            try:
                value = float(text)
            except ValueError:
                raise DatasheetError(f"{path}:{number}: {name} = {text} is not a number")
            if not math.isfinite(value):
                raise DatasheetError(f"{path}:{number}: {name} = {text} is not finite")
            if name in figures:
                raise DatasheetError(f"{path}:{number}: {name} printed twice")
            figures[name] = value
        device = DEVICE_LINE.fullmatch(line.strip())
        if device:
            devices.append(device.group(1).upper())
    if not figures:
        raise DatasheetError(f"{path}: no figures")
    if "headroom_mv" in figures and len(devices) != 1:
        raise DatasheetError(f"{path}: {len(devices)} devices named for the headroom, one expected")
    return figures, devices[0] if devices else None


def mismatch_row(rows):
    sampled = [row for row in rows if "samples" in row]
    if len(sampled) != 1:
        raise DatasheetError(f"{len(sampled)} rows with samples, one expected")
    return sampled[0]


def read_samples(row, values, folder):
    """The logs of the row's samples, in sample order, each checked against signoff's value."""
    entries = values.get(row["name"])
    if not entries:
        raise DatasheetError(f"values.csv: no {row['name']} values")
    if len(entries) != row["samples"]:
        raise DatasheetError(f"values.csv: {len(entries)} {row['name']} values for {row['samples']} samples")
    figure_name = row["figure"].split(".")[1]
    samples = []
    for where, value, _, _ in entries:
        match = re.fullmatch(r"(\S+) sample (\d+)", where)
        if not match:
            raise DatasheetError(f"values.csv: {where!r} is not a sample")
        path = folder / f"{match.group(1)}_sample_{match.group(2)}" / "run.log"
        figures, device = read_sample_log(path)
        if figure_name not in figures:
            raise DatasheetError(f"{path}: no {figure_name}")
        if abs(figures[figure_name] - value) > 1e-6 * max(1.0, abs(value)):
            raise DatasheetError(f"{path}: {figure_name} = {figures[figure_name]} against {value} in values.csv")
        samples.append({"sample": int(match.group(2)), "path": path, "figures": figures, "device": device})
    samples.sort(key=lambda sample: sample["sample"])
    names = set(samples[0]["figures"])
    for sample in samples[1:]:
        if set(sample["figures"]) != names:
            raise DatasheetError(f"{sample['path']}: prints {', '.join(sorted(set(sample['figures']) ^ names))} unlike {samples[0]['path']}")
    unknown = sorted(names - set(SAMPLE_FIGURES))
    if unknown:
        raise DatasheetError(f"{samples[0]['path']}: {', '.join(unknown)} not described in {SCRIPT}")
    return samples


def window_of(rows, name):
    """The window of a figure over the samples: (min, max), either None, or None without one."""
    if name not in SAMPLE_WINDOWS:
        return None
    found = [row for row in rows if row["name"] == SAMPLE_WINDOWS[name]]
    if len(found) != 1 or found[0]["figure"].split(".")[1] != name:
        raise DatasheetError(f"no row {SAMPLE_WINDOWS[name]} of the figure {name} for its window")
    return found[0].get("min"), found[0].get("max")


def outside(window, value):
    low, high = window
    return (low is not None and value < low) or (high is not None and value > high)


def worst_samples(samples, name, window):
    """The worst sample for a one-sided window, the nearest each edge of a two-sided one, and
    the least and greatest where there is no window."""
    by_value = sorted(samples, key=lambda sample: sample["figures"][name])
    if window is None or (window[0] is not None and window[1] is not None):
        return [("least", by_value[0]), ("greatest", by_value[-1])]
    if window[1] is not None:
        return [("greatest", by_value[-1])]
    return [("least", by_value[0])]


def spread(samples, name):
    data = [sample["figures"][name] for sample in samples]
    if len(data) < 2:
        raise DatasheetError(f"{name}: {len(data)} samples, a spread needs two")
    mean = sum(data) / len(data)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in data) / (len(data) - 1))
    return mean, sigma


def window_text(window, unit):
    low, high = window
    parts = []
    if low is not None:
        parts.append(f"at least {low:g}")
    if high is not None:
        parts.append(f"at most {high:g}")
    return " and ".join(parts) + (f" {unit}" if unit else "")


def mismatch_table(samples, rows):
    lines = [
        "| Figure | Printed as | Unit | Mean | Sigma | Worst (sample) | Window | Samples outside |",
        "|---|---|---|---|---|---|---|---|",
    ]
    leaving = []
    names = [name for name in SAMPLE_FIGURES if name in samples[0]["figures"]]
    for name in names:
        description, unit, digits = SAMPLE_FIGURES[name]
        window = window_of(rows, name)
        mean, sigma = spread(samples, name)
        worst_cells = []
        for word, sample in worst_samples(samples, name, window):
            device = f" on {sample['device'].removeprefix('X')}" if name == "headroom_mv" else ""
            worst_cells.append(f"{word} {sample['figures'][name]:.{digits}f}{device} (sample {sample['sample']})")
        if window is None:
            window_cell, outside_cell = "none", ""
        else:
            window_cell = window_text(window, unit)
            out = [sample for sample in samples if outside(window, sample["figures"][name])]
            outside_cell = ", ".join(str(sample["sample"]) for sample in out) if out else "none"
            for sample in out:
                leaving.append((sample["sample"], name, sample["figures"][name], window, unit, digits))
        lines.append(
            f"| {description} | `{name}` | {unit} | {mean:.{digits}f} | {sigma:.{digits + 1}f} | "
            + "<br>".join(worst_cells)
            + f" | {window_cell} | {outside_cell} |"
        )
    return lines, sorted(leaving)


# CIRCUIT FIGURE
def size_label(name, instance):
    parameters = instance["parameters"]
    width = parameters["w"].rstrip("u")
    length = parameters["l"].rstrip("u")
    if instance["model"] == "rppd":
        return f"{name}\n{width} x {length} um"
    return f"{name}\n{width}/{length} um\nng={parameters['ng']}"


def draw_circuit(instances, path, netlist):
    schemdraw.config(fontsize=9, unit=2)
    drawing = schemdraw.Drawing(show=False)
    add = drawing.add

    def wire(*points):
        for start, end in zip(points, points[1:]):
            add(elm.Line().at(start).to(end))

    def dot(point):
        add(elm.Dot().at(point))

    def label(point, text, align="left"):
        add(elm.Label().at(point).label(text, halign=align, fontsize=8))

    vdd, ground_level = 12.0, 0.0

    # INPUT, M1, RF AND M4
    add(elm.Dot(open=True).at((-1.5, 0.75)).label("in (X)", loc="left"))
    m1 = add(elm.NFet(reverse=True).theta(0).at((4, ground_level)).anchor("source"))
    wire((-1.5, 0.75), m1.gate)
    add(elm.Ground().theta(0).at(m1.source))
    add(elm.Resistor().at((0.8, 3.75)).to((0.8, 0.75)))
    label((0.5, 2.25), size_label("RF", instances["RF"]), "right")
    dot((0.8, 0.75))
    m4 = add(elm.PFet().theta(0).at((4, vdd)).anchor("source"))
    wire(m4.drain, (4, 3.75), m1.drain)
    wire((0.8, 3.75), (4, 3.75))
    dot((4, 3.75))
    label((4.2, 4.1), "y")
    wire(m4.gate, (6.0, 11.25))
    label((6.1, 11.25), "ibias")
    label((4.3, 0.5), size_label("M1", instances["M1"]))
    label((3.0, 10.6), size_label("M4", instances["M4"]), "right")

    # M3 AND THE M6, M7 MIRROR
    m3 = add(elm.NFet(reverse=True).theta(0).at((9, ground_level)).anchor("source"))
    add(elm.Ground().theta(0).at(m3.source))
    wire((4, 3.75), (7.3, 3.75), (7.3, 0.75), m3.gate)
    m6 = add(elm.PFet().theta(0).at((9, vdd)).anchor("source"))
    wire(m3.drain, m6.drain)
    wire(m6.gate, (10.9, 11.25), (10.9, 9.3), (9, 9.3))
    dot((9, 9.3))
    dot((10.9, 11.25))
    label((9.2, 8.8), "d3")
    m7 = add(elm.PFet(reverse=True).theta(0).at((13, vdd)).anchor("source"))
    wire((10.9, 11.25), m7.gate)
    label((9.3, 0.5), size_label("M3", instances["M3"]))
    label((8.8, 13.0), size_label("M6", instances["M6"]), "right")
    label((13.2, 13.0), size_label("M7", instances["M7"]))

    # M5 WITH R5
    add(elm.Resistor().at((16, vdd)).to((16, 10.5)))
    label((16.3, 11.6), size_label("R5", instances["R5"]))
    m5 = add(elm.PFet().theta(0).at((16, 10.5)).anchor("source"))
    label((15.8, 10.5), "s5", "right")
    label((15.7, 9.0), size_label("M5", instances["M5"]), "right")

    # OUT, M2 AND M2C
    m2 = add(elm.NFet(reverse=True).theta(0).at((19, ground_level)).anchor("source"))
    add(elm.Ground().theta(0).at(m2.source))
    m2c = add(elm.NFet(reverse=True).theta(0).at((19, 2.25)).anchor("source"))
    wire(m2.drain, m2c.source)
    label((19.2, 1.9), "c")
    wire(m2c.gate, (16.8, m2c.gate[1]))
    label((16.7, m2c.gate[1]), "vcas", "right")
    label((19.3, 0.6), size_label("M2", instances["M2"]))
    label((19.3, 3.3), size_label("M2C", instances["M2C"]))
    wire(m7.drain, (13, 6), (23, 6))
    wire(m5.drain, (16, 6))
    wire(m2c.drain, (19, 6))
    for x in (16, 19, 21):
        dot((x, 6))
    add(elm.Dot(open=True).at((23, 6)).label("out", loc="right"))

    # X TO M2'S GATE, UNDER THE SOURCES
    wire((-0.8, 0.75), (-0.8, -1.6), (17.2, -1.6), (17.2, 0.75), m2.gate)
    dot((-0.8, 0.75))

    # RL, CL AND THE BLOCKS
    add(elm.Resistor().at((21, 6)).to((21, 3.5)))
    label((21.3, 4.9), size_label("RL", instances["RL"]))
    add(elm.Capacitor().at((21, 3.5)).to((21, 1.5)))
    add(elm.Ground().theta(0).at((21, 1.5)))
    label((21.4, 2.1), size_label("CL", instances["CL"]))
    dot((21, 3.5))
    label((20.8, 3.9), "vcm", "right")
    servo_names = ", ".join(sorted(SERVO & set(instances)))
    bias_names = ", ".join(sorted(BIAS & set(instances)))
    wire(m5.gate, (26.0, m5.gate[1]), (26.0, 8.8))
    label((25.0, 10.1), "g5")
    wire((21, 3.5), (24.0, 3.5), (24.0, 7.0))
    add(elm.Rect(corner1=(23.2, 7.0), corner2=(31.0, 8.8)).theta(0).at((0, 0)))
    label((23.4, 7.9), "servo: vcm and vref in, g5 out\n" + wrap(servo_names, 40))
    add(elm.Rect(corner1=(23.2, 10.8), corner2=(31.0, 12.8)).theta(0).at((0, 0)))
    label((23.4, 11.8), "bias from ibias: ibias, vcas, vref out\n" + wrap(bias_names, 40))

    # RAILS
    wire((4, vdd), (16, vdd))
    label((16.3, vdd + 0.2), "vdd")

    figure = drawing.draw(show=False)
    figure.fig.set_size_inches(13, 7.5)
    figure.fig.text(
        0.01,
        0.01,
        f"drawn by {SCRIPT} from {netlist}; names and sizes (W/L, ng) are the netlist's",
        fontsize=7,
        color="0.35",
    )
    figure.fig.savefig(path, dpi=110, bbox_inches="tight")
    plt.close(figure.fig)


def wrap(text, width):
    lines, line = [], ""
    for word in text.split(" "):
        if line and len(line) + len(word) + 1 > width:
            lines.append(line)
            line = word
        else:
            line = f"{line} {word}".strip()
    lines.append(line)
    return "\n".join(lines)


# CURVE FIGURES
def plot_curves(path, curves, column, ylabel, limit, margin, bound_words):
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for name, data in curves:
        axes.semilogx([f / 1e9 for f in data["frequency"]], data[column], label=name)
    axes.axhline(limit, color="red", linestyle="--", linewidth=1, label=f"limit, {bound_words} {limit:g} dB")
    axes.axhline(margin, color="darkorange", linestyle=":", linewidth=1.2, label=f"margin, {bound_words} {margin:g} dB")
    axes.set_xticks([0.1, 0.2, 0.5, 1.0, 2.0])
    axes.xaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axes.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel(ylabel)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


# TABLES
def number(value, unit):
    digits = 1 if unit == "mV" else 2
    return f"{value:.{digits}f}"


def ports_table(ports):
    lines = ["| Port | Direction | Description |", "|---|---|---|"]
    for port in ports:
        direction, description = PORTS[port]
        lines.append(f"| `{port}` | {direction} | {description} |")
    return lines


def sizing_table(devices, instances):
    lines = [
        "| Device | Kind | W (um) | L (um) | Fingers | Finger width (um) | Resistance (ohm) | Capacitance (pF) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    from_netlist = []
    for device in devices:
        kind = device["kind"]
        width = device.get("w_um", device.get("width_um"))
        length = device.get("l_um", device.get("length_um"))
        if length is None and kind == "rppd":
            length = micrometres(instances[device["name"]]["parameters"]["l"], device["name"])
            from_netlist.append(device["name"])
            length_text = f"{length:g} (netlist)"
        else:
            length_text = "" if length is None else f"{length:g}"
        cells = [
            device["name"],
            kind,
            "" if width is None else f"{width:g}",
            length_text,
            str(device.get("fingers", "")),
            "" if "finger_width_um" not in device else f"{device['finger_width_um']:g}",
            "" if "ohm" not in device else f"{device['ohm']:.1f}",
            "" if "value_pf" not in device else f"{device['value_pf']:g}",
        ]
        lines.append("| " + " | ".join(cells) + " |")
    return lines, from_netlist


def results_table(rows, corners, benches, values):
    names = [corner["name"] for corner in corners]
    lines = [
        "| Row | Limit | Margin | " + " | ".join(names) + " | Worst of all |",
        "|---|---|---|" + "---|" * len(names) + "---|",
    ]
    findings = []
    for row in rows:
        limit = " and ".join(
            text for text in (f"at least {row['min']:g}" if "min" in row else "", f"at most {row['max']:g}" if "max" in row else "") if text
        )
        unit = row.get("unit", "")
        margin = MARGINS.get(row["name"])
        margin_text = "" if not margin else f"{'at most' if margin[0] == 'max' else 'at least'} {margin[1]:g}"
        title = f"{row['name']}{' (stretch)' if row.get('stretch') else ''}, `{row['figure']}`, {unit}"
        entries = values.get(row["name"])
        if not entries:
            bench = row["figure"].split(".")[0]
            reason = f"no `{bench}` bench yet" if bench not in benches and bench != "lna" else "no layout yet"
            lines.append(f"| {title} | {limit} | {margin_text} | " + " | ".join(["not measured"] * len(names)) + f" | {reason} |")
            continue
        senses = [sense for sense in ("min", "max") if sense in row]
        cells = []
        for corner in names:
            at_corner = [entry for entry in entries if point_parts(entry[0])[0] == corner]
            if not at_corner:
                cells.append("not run")
                continue
            cells.append("<br>".join(cell_text(row, worst(at_corner, sense), unit) for sense in senses))
        overall = []
        for sense in senses:
            entry = worst(entries, sense)
            overall.append(cell_text(row, entry, unit, with_corner=True))
            for miss in judged(row, entry[1]):
                findings.append((row["name"], miss, entry))
        lines.append(f"| {title} | {limit} | {margin_text} | " + " | ".join(cells) + " | " + "<br>".join(overall) + " |")
    return lines, findings


def cell_text(row, entry, unit, with_corner=False):
    corner, place = point_parts(entry[0])
    where = f"{corner}, {place}" if with_corner else place
    text = f"{number(entry[1], unit)} ({where})"
    misses = judged(row, entry[1])
    if misses:
        text = f"**{text}, {' and '.join(misses).upper()}**"
    return text


# DOCUMENT
def replace_sections(document, generated):
    text = document.read_text()
    for name in SECTIONS:
        begin = f"<!-- generated: {name} begin -->"
        end = f"<!-- generated: {name} end -->"
        if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
            raise DatasheetError(f"{document}: markers of the generated section {name!r} missing or out of order")
        head, rest = text.split(begin)
        _, tail = rest.split(end)
        text = head + begin + "\n" + "\n".join(generated[name]) + "\n" + end + tail
    document.write_text(text)


def generated_note(sources):
    return [f"*Generated by `{SCRIPT}` from {sources}. Edit the script or rerun `make datasheet`, not this part.*", ""]


def main():
    parser = argparse.ArgumentParser(description="writes the LNA datasheet's figures and tables")
    parser.add_argument("--config", default="signoff/lna.toml")
    parser.add_argument("--signoff", default="build/signoff/lna")
    parser.add_argument("--netlist", default="build/spice/lna.spice")
    parser.add_argument("--sizing", default="build/lna/sizing.toml")
    parser.add_argument("--scratch", default="build/datasheet")
    parser.add_argument("--document", default="doc/lna.md")
    arguments = parser.parse_args()

    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    os.environ["PDK"] = "ihp-sg13g2"
    os.environ["PDK_ROOT"] = str(pdk_root)
    os.environ["OMP_WAIT_POLICY"] = "PASSIVE"
    document = Path(arguments.document)
    figures = document.parent
    signoff = Path(arguments.signoff)
    spec = signoff / "spec"
    scratch = Path(arguments.scratch)

    # INPUTS
    report = json.loads((signoff / "report.json").read_text())
    check_inputs(report)
    ports, instances = read_netlist(Path(arguments.netlist))
    with open(arguments.sizing, "rb") as file:
        sizing = tomllib.load(file)
    devices = sizing.get("device", [])
    if not devices:
        raise DatasheetError(f"{arguments.sizing}: no [[device]]")
    check_sizing(devices, instances, arguments.netlist)
    check_topology(ports, instances, arguments.netlist)
    values = read_values(spec / "values.csv")
    rows, corners, benches = read_config(arguments.config)
    head, changed = commit_of_run()
    run = f"`signoff run {arguments.config}` at commit {head}"
    if changed:
        run += f" with uncommitted changes to {', '.join(changed)}"

    # RE-RUNS
    chosen = {"s11": "max", "gain": "min", "nf": "max"}
    worst_points = {}
    for name, sense in chosen.items():
        if name not in values:
            raise DatasheetError(f"{spec}/values.csv: no {name} values")
        worst_points[name] = worst(values[name], sense)
    decks = {("ac", TYPICAL), ("noise", TYPICAL)}
    decks |= {("ac", point_folder(worst_points[name][0])) for name in ("s11", "gain")}
    decks.add(("noise", point_folder(worst_points["nf"][0])))
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=NGSPICE_RUNS) as pool:
        futures = {pool.submit(rerun, bench, spec / bench / folder, scratch, pdk_root): (bench, folder) for bench, folder in sorted(decks)}
        for future, key in futures.items():
            results[key] = future.result()

    # RE-RUNS AGAINST THE SIGNOFF VALUES
    by_row = {"s11_db": "s11", "gain_db": "gain", "nf_db": "nf"}
    for (bench, folder), (target, curves, printed) in results.items():
        for figure_name, text in printed.items():
            if figure_name.startswith("rg_"):
                continue
            value = float(text)
            last_place = 10.0 ** decimal.Decimal(text).as_tuple().exponent
            recorded = [entry[1] for entry in values[by_row[figure_name]] if point_folder(entry[0]) == folder]
            if len(recorded) != 1 or abs(recorded[0] - value) > last_place:
                raise DatasheetError(f"{target}: {figure_name} = {value} against {recorded} in values.csv")

    # FIGURES
    draw_circuit(instances, figures / "lna_circuit.png", arguments.netlist)
    curve_plots = [
        ("s11", "ac", "s11_curve", "S11 (dB)", "lna_s11.png"),
        ("gain", "ac", "gain_curve", "gain, out over in (dB)", "lna_gain.png"),
        ("nf", "noise", "nf_curve", "NF, 290 K source (dB)", "lna_nf.png"),
    ]
    captions = []
    limits = {row["name"]: row for row in rows}
    for name, bench, column, ylabel, file_name in curve_plots:
        worst_folder = point_folder(worst_points[name][0])
        folders = [TYPICAL] if worst_folder == TYPICAL else [TYPICAL, worst_folder]
        curves = [(folder.replace("_temp_", ", ").replace("_vdd_", " C, ") + " V", results[(bench, folder)][1]) for folder in folders]
        row = limits[name]
        sense = "max" if "max" in row else "min"
        plot_curves(figures / file_name, curves, column, ylabel, row[sense], MARGINS[name][1], "at most" if sense == "max" else "at least")
        sources = " and ".join(f"`{spec}/{bench}/{folder}`" for folder in folders)
        captions.append((name, file_name, bench, sources, worst_points[name]))

    # SECTIONS
    generated = {}
    generated["ports"] = generated_note(f"the ports of `{arguments.netlist}`") + ports_table(ports)
    generated["circuit"] = generated_note(f"`{arguments.netlist}`") + [
        "![The LNA's signal path, with the servo and bias blocks as boxes](lna_circuit.png)",
        "",
        f"The circuit was drawn by `{SCRIPT}` from `{arguments.netlist}`. Instance names and sizes (W/L in um and the finger count `ng`, "
        "or width by length for a resistor) are read from the netlist, and the script stops when a drawn device is missing or sits on other nodes there. "
        "The servo and bias blocks list their instances, and `ibias`, `vcas`, `vref`, `vcm` and `g5` are the only nets they share with the signal path.",
    ]
    sizing_lines, from_netlist = sizing_table(devices, instances)
    generated["sizing"] = generated_note(f"`{arguments.sizing}`") + sizing_lines
    if from_netlist:
        generated["sizing"] += [
            "",
            f"The sizing gives no length for {', '.join(from_netlist)}, so the length in these rows is read from `{arguments.netlist}`. "
            "A MOS capacitor with a blank capacitance has only its gate area in the sizing.",
        ]
    results_lines, findings = results_table(rows, corners, benches, values)
    generated["results"] = generated_note(f"`{spec}/values.csv` and `{arguments.config}`") + [
        f"Every value comes from {run} (signoff {report['version']}, verdict {report['verdict']}), on the schematic netlist. "
        f"Commit {head} is the last that changed the tool, the design file, the benches or the signoff configuration. "
        "Each corner's column gives its worst value over the supplies and temperatures that the row is run at, with the point in parentheses, "
        f"and a two-sided row gives its least and greatest value. Every NF is {NF_CAVEAT}.",
        "",
    ] + results_lines + [""]
    if findings:
        generated["results"] += ["Worst figures that miss their margin or their limit:", ""]
        for name, miss, entry in findings:
            caveat = f", {NF_CAVEAT}" if name.startswith("nf") else ""
            generated["results"].append(f"- `{name}` {miss}: {entry[1]:.3f} at {entry[0]}{caveat}")
    else:
        generated["results"].append("No worst figure misses its margin or its limit.")
    sampled = mismatch_row(rows)
    bench = sampled["figure"].split(".")[0]
    samples = read_samples(sampled, values, spec / bench)
    mismatch_lines, leaving = mismatch_table(samples, rows)
    first, last = samples[0]["path"].parent, samples[-1]["path"].parent
    generated["mismatch"] = generated_note(f"the `{bench}` run logs of the `{sampled['name']}` samples and `{arguments.config}`") + [
        f"Every value comes from the {len(samples)} fixed-seed mismatch samples of the `{sampled['name']}` row in {run}, "
        f"one `{bench}` run per sample, whose logs are `{first}/run.log` to `{last}/run.log`. "
        "Sigma is the standard deviation over the samples (divided by their count less one). "
        "A figure's window is the row of the same figure in the configuration, and a two-sided window gives the samples nearest each edge. "
        f"The headroom names the device that sets it. NF is {NF_CAVEAT}.",
        "",
    ] + mismatch_lines + [""]
    if leaving:
        generated["mismatch"] += ["Samples that leave a window:", ""]
        for number_of_sample, name, value, window, unit, digits in leaving:
            generated["mismatch"].append(f"- sample {number_of_sample}: `{name}` = {value:.{digits}f} {unit}, outside {window_text(window, unit)}")
    else:
        generated["mismatch"].append("No sample leaves a window.")
    curve_lines = generated_note("the `ac` and `noise` run decks of the signoff run, rerun with `wrdata`")
    for name, file_name, bench, sources, entry in captions:
        corner, place = point_parts(entry[0])
        worst_text = f"{entry[1]:.2f} dB at {corner}, {place}"
        note = f" NF is {NF_CAVEAT}, computed exactly as `benches/noise.sp` does it." if name == "nf" else ""
        curve_lines += [
            f"![{name} against frequency]({file_name})",
            "",
            f"{ {'s11': 'S11', 'gain': 'Gain', 'nf': 'NF'}[name]} against frequency at tt, 1.2 V, 27 C and at the worst point of the row ({worst_text}). "
            f"Plotted by `{SCRIPT}` from the `{bench}` run decks of {run}, copied from {sources} and rerun with a `wrdata` of the curve; "
            f"the rerun's printed figure equals the signoff value.{note}",
            "",
        ]
    generated["curves"] = curve_lines[:-1]
    gate_target, _, gate_printed = results[("ac", TYPICAL)]
    generated["gate"] = generated_note(f"the operating point of the rerun `ac` deck in `{gate_target}`") + [
        "| Device | Gate resistance `rg` at tt, 1.2 V, 27 C (ohm) |",
        "|---|---|",
    ] + [f"| {name} | {float(gate_printed['rg_' + name]):.3f} |" for name in GATE_DEVICES]
    replace_sections(document, generated)
    print(f"wrote {document}, {figures}/lna_circuit.png, lna_s11.png, lna_gain.png and lna_nf.png")


if __name__ == "__main__":
    try:
        main()
    except (DatasheetError, OSError, KeyError, ValueError, tomllib.TOMLDecodeError, subprocess.CalledProcessError) as error:
        sys.exit(f"{SCRIPT}: {error}")
