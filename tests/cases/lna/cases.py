#!/usr/bin/env python3
import argparse
import concurrent.futures
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
sys.path.insert(0, str(HERE))

import rawfile  # noqa: E402
import shares  # noqa: E402
from limits import LimitError, Limits  # noqa: E402

TOP = "xlna"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"^\s*error\b|\berror:|simulation\(s\) aborted|fatal", re.IGNORECASE)
M1_SHARE_LIMIT = 0.01
TARGETS_PF = [1, 3, 10, 30]
CAP_LENGTH_UM = 10.0
CAP_FINGER_UM = 10.0
REFERENCE_WIDTH_UM = 100.0
SHARE_AT_HZ = 0.4e9
RF_DEVICES = ["M1", "M2", "M2C", "M3"]

# The pmos mirror gate lines and the vss-side lines as the architecture has them
PMOS_LINES = [("CB", "ibias"), ("CPC", "pc"), ("C5", "g5")]
VCM_CAP = ("CL", "vcm")
MOS_CAPACITORS = ["CB", "CPC", "C5", "CL", "CR", "CC", "CNB"]
# Each RF device's gate, drain and source nets, its bulk on vss
RF_TERMINALS = {"M1": ("in", "y", "0"), "M2": ("in", "c", "0"), "M2C": ("vcas", "out", "c"), "M3": ("y", "d3", "0")}


class CaseError(Exception):
    pass


# POINTS
@dataclass(frozen=True)
class Point:
    corner: str
    process: str
    res: str
    cap: str
    vdd: float
    temp: float

    @property
    def label(self):
        return f"{self.corner}, {self.vdd:g} V, {self.temp:g} C"

    @property
    def folder(self):
        return f"{self.corner}_{self.vdd:g}V_{self.temp:g}C"

    def header(self, models):
        return [
            f"* {self.label}",
            f".lib {models}/cornerMOSlv.lib mos_{self.process}",
            f".lib {models}/cornerRES.lib res_{self.res}",
            f".lib {models}/cornerCAP.lib cap_{self.cap}",
            f".temp {self.temp:g}",
            f".param vdd={self.vdd:g}",
        ]


def points_of(limits):
    points = []
    for corner in limits.corners:
        for vdd in limits.grid["vdd"]:
            for temp in limits.grid["temp"]:
                points.append(
                    Point(
                        corner["name"],
                        corner["process"],
                        corner.get("res", "typ"),
                        corner.get("cap", "typ"),
                        float(vdd),
                        float(temp),
                    )
                )
    return points


def find_point(points, corner, vdd, temp):
    for point in points:
        if point.corner == corner and point.vdd == vdd and point.temp == temp:
            return point
    raise CaseError(f"no point {corner}, {vdd} V, {temp} C in the locked limits")


# NETLIST
class Netlist:
    def __init__(self, text, path):
        self.path = path
        self.lines = text.splitlines()
        starts = [k for k, l in enumerate(self.lines) if l.lower().startswith(".subckt lna ")]
        ends = [k for k, l in enumerate(self.lines) if l.lower().startswith(".ends")]
        if len(starts) != 1 or not ends or ends[-1] < starts[0]:
            raise CaseError(f"{path}: no single .subckt lna ... .ends")
        self.start, self.end = starts[0], ends[-1]
        for k in range(self.start + 1, self.end):
            if self.lines[k].startswith("+"):
                raise CaseError(f"{path}:{k + 1}: continued lines are not patched")

    def copy(self):
        return Netlist("\n".join(self.lines), self.path)

    def find(self, name):
        found = [
            k
            for k in range(self.start + 1, self.end)
            if self.lines[k].split() and self.lines[k].split()[0].lower() == "x" + name.lower()
        ]
        if len(found) != 1:
            raise CaseError(f"{self.path}: instance X{name} found {len(found)} times")
        return found[0]

    def fields(self, name):
        return self.lines[self.find(name)].split()

    def replace(self, name, line):
        self.lines[self.find(name)] = line

    def set_parameter(self, name, key, value):
        k = self.find(name)
        fields = [f for f in self.lines[k].split() if not f.lower().startswith(key + "=")]
        self.lines[k] = " ".join(fields + [f"{key}={value}"])

    def text(self):
        return "\n".join(self.lines) + "\n"


def parameter(fields, key):
    for field in fields:
        if field.lower().startswith(key + "="):
            return field.split("=", 1)[1]
    raise CaseError(f"{' '.join(fields)}: no {key}")


def micrometres(text):
    if not text.endswith("u"):
        raise CaseError(f"{text}: not in um")
    return float(text[:-1])


def rail_of(kind):
    return "vdd" if kind == "pmos" else "vss"


def mos_capacitor(name, line, kind, width_um, rfmode=False, rail=None):
    rail = rail or rail_of(kind)
    fingers = max(1, round(width_um / CAP_FINGER_UM))
    text = (
        f"X{name} {rail} {line} {rail} {rail} sg13_lv_{kind} "
        f"w={width_um:.3f}u l={CAP_LENGTH_UM:g}u ng={fingers}"
    )
    return text + (" rfmode=1" if rfmode else "")


def check_capacitor(netlist, name, line, kind):
    fields = netlist.fields(name)
    rail = rail_of(kind)
    if fields[1:6] != [rail, line, rail, rail, f"sg13_lv_{kind}"]:
        raise CaseError(
            f"{netlist.path}: X{name} is not a {kind} capacitor from {line} to {rail}: "
            f"{' '.join(fields)}"
        )
    return micrometres(parameter(fields, "w")), micrometres(parameter(fields, "l"))


# RUNS
@dataclass
class Run:
    folder: Path
    deck: str
    figures: tuple
    raw: str = ""


def compose(bench, point, netlist_path, models, extra=()):
    """The bench's own lines after signoff's header, with extra control lines before .endc."""
    lines = bench.splitlines()
    body = lines[1:]
    if extra:
        ends = [k for k, l in enumerate(body) if l.strip().lower() == ".endc"]
        if not ends:
            raise CaseError("the bench has no .endc to write its raw file before")
        body = body[: ends[-1]] + list(extra) + body[ends[-1]:]
    return "\n".join(
        [lines[0]] + point.header(models) + [f".include {netlist_path}"] + body
    ) + "\n"


def raw_lines(name):
    return ["setplot noise1", "set filetype=ascii", f"write {name}"]


def figures_of(log_text, wanted, where):
    found = {}
    for line in log_text.splitlines():
        if ERROR.search(line):
            raise CaseError(f"{where}: ngspice says: {line.strip()}")
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise CaseError(f"{where}: garbled figure: {line.strip()}") from None
    missing = [name for name in wanted if name.lower() not in found]
    if missing:
        raise CaseError(f"{where}: no {', '.join(missing)} in the log")
    for name in wanted:
        if not math.isfinite(found[name.lower()]):
            raise CaseError(f"{where}: {name} is {found[name.lower()]}")
    return {name: found[name.lower()] for name in wanted}


def execute(run, spiceinit, environment):
    if run.folder.exists():
        shutil.rmtree(run.folder)
    run.folder.mkdir(parents=True)
    shutil.copy(spiceinit, run.folder / ".spiceinit")
    (run.folder / "run.sp").write_text(run.deck)
    with open(run.folder / "run.log", "w") as log:
        try:
            status = subprocess.run(
                ["ngspice", "-b", "run.sp"],
                cwd=run.folder,
                stdout=log,
                stderr=subprocess.STDOUT,
                env=environment,
                timeout=600,
            ).returncode
        except (OSError, subprocess.TimeoutExpired) as error:
            raise CaseError(f"{run.folder}: ngspice did not run: {error}") from None
    if status != 0:
        raise CaseError(f"{run.folder}: ngspice exited {status}")
    result = figures_of((run.folder / "run.log").read_text(), run.figures, run.folder)
    if run.raw:
        result["raw"] = str(run.folder / run.raw)
    return result


def execute_all(runs, settings):
    results = [None] * len(runs)
    failures = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=settings["workers"]) as pool:
        futures = {
            pool.submit(execute, run, settings["spiceinit"], settings["environment"]): k
            for k, run in enumerate(runs)
        }
        for future in concurrent.futures.as_completed(futures):
            try:
                results[futures[future]] = future.result()
            except CaseError as error:
                failures.append(str(error))
    if failures:
        raise CaseError("; ".join(sorted(failures)))
    return results


# MEASUREMENTS
def noise_from_raw(result, temp):
    """Shares and NF from the raw file, checked against what the bench printed."""
    plot = rawfile.read_ascii_raw(result["raw"])
    factors = shares.noise_factor_290(plot)
    worst = shares.worst_index(factors)
    nf_db = 10 * math.log10(factors[worst])
    if abs(nf_db - result["nf_db"]) > 1e-4:
        raise CaseError(f"{result['raw']}: NF {nf_db:.5f} dB from the raw file, {result['nf_db']:.5f} dB printed")
    if abs(result["temp_c"] - temp) > 0.01:
        raise CaseError(f"{result['raw']}: the source sits at {result['temp_c']:.3f} C, not {temp:g} C")
    frequencies = plot.vector("frequency")
    return plot, worst, frequencies


def line_voltages_deck(bench, point, netlist_path, models):
    lines = bench.splitlines()
    control = [k for k, l in enumerate(lines) if l.strip().lower() == ".control"]
    if not control:
        raise CaseError("the bench has no .control")
    elements = lines[1 : control[0]]
    probes = {"ibias": "v(ibias)", "pc": "v(xlna.pc)", "g5": "v(xlna.g5)", "vcm": "v(xlna.vcm)"}
    probes.update({"in": "v(in)", "y": "v(xlna.y)", "c": "v(xlna.c)", "out": "v(out)"})
    probes.update({"vcas": "v(xlna.vcas)", "d3": "v(xlna.d3)"})
    control_lines = [".control", "op"]
    control_lines += [f"let line_{name} = {probe}" for name, probe in probes.items()]
    control_lines += ["print " + " ".join(f"line_{name}" for name in probes), ".endc", ".end"]
    deck = [f"line voltages at {point.label}"] + point.header(models)
    deck += [f".include {netlist_path}"] + elements + control_lines
    return "\n".join(deck) + "\n", tuple(f"line_{name}" for name in probes)


def capacitor_deck(point, models, capacitors, volts):
    """Each capacitor alone, its gate on a DC source at its line's level with 1 V of AC.

    C at 10 MHz is the parallel value; at 500 MHz the series C and R are given as well.
    """
    deck = [f"capacitors at {point.label}"] + point.header(models)
    control = [".control", "ac lin 50 10meg 500meg"]
    wanted = []
    for k, (key, line, kind, width_um, rfmode) in enumerate(capacitors):
        rail_volts = point.vdd if kind == "pmos" else 0.0
        deck.append(f"Vr{k} r{k} 0 dc {rail_volts:g}")
        deck.append(f"Vg{k} g{k} 0 dc {volts[line]:.6f} ac 1")
        deck.append(mos_capacitor(f"C{k}", f"g{k}", kind, width_um, rfmode, rail=f"r{k}"))
        control.append(f"let c{k} = abs(imag(vg{k}#branch))/(2*pi*real(frequency))")
        control.append(f"let z{k} = -1/vg{k}#branch")
        control.append(f"let {key}_10m = c{k}[0]")
        control.append(f"let {key}_cs500m = -1/(2*pi*real(frequency[49])*imag(z{k}[49]))")
        control.append(f"let {key}_rs500m = real(z{k}[49])")
        wanted += [f"{key}_10m", f"{key}_cs500m", f"{key}_rs500m"]
    for start in range(0, len(wanted), 8):
        control.append("print " + " ".join(wanted[start : start + 8]))
    return "\n".join(deck + control + [".endc", ".end"]) + "\n", tuple(wanted)


def gate_deck(point, models, design, volts):
    """Each RF device alone at its bias, with the kit's default card and with rfmode=1."""
    deck = [f"gate resistance at {point.label}"] + point.header(models)
    control = [".control", "ac lin 10 1g 2g", "let f_last = real(frequency[9])"]
    wanted = ["f_last"]
    levels = dict(volts, **{"0": 0.0})
    k = 0
    for device, (gate, drain, source) in RF_TERMINALS.items():
        fields = design.fields(device)
        if fields[1:5] != [drain if drain != "0" else "vss", gate, source if source != "0" else "vss", "vss"]:
            raise CaseError(f"{design.path}: X{device} is not on {gate}, {drain}, {source}: {' '.join(fields)}")
    for device, fields in gate_devices(design):
        gate, drain, source = RF_TERMINALS[device.split("_")[0]]
        sizes = [f for f in fields[6:] if f.split("=")[0].lower() in ("w", "l", "ng")]
        for mode in (0, 1):
            deck.append(f"Vg{k} g{k} 0 dc {levels[gate]:.6f} ac 1")
            deck.append(f"Vd{k} d{k} 0 dc {levels[drain]:.6f}")
            deck.append(f"Vs{k} s{k} 0 dc {levels[source]:.6f}")
            deck.append(f"X{k} d{k} g{k} s{k} 0 {fields[5]} {' '.join(sizes)} rfmode={mode}")
            control.append(f"let r{k} = real(-1/vg{k}#branch)")
            control.append(f"let rg_{device}_{mode} = r{k}[9]")
            wanted.append(f"rg_{device}_{mode}")
            k += 1
    control.append("print " + " ".join(wanted))
    return "\n".join(deck + control + [".endc", ".end"]) + "\n", tuple(wanted)


def gate_devices(design):
    """The RF devices as netlisted, and M2's fingers alone and in ten to show how the gate resistance scales."""
    devices = [(device, design.fields(device)) for device in RF_TERMINALS]
    fields = design.fields("M2")
    width = micrometres(parameter(fields, "w"))
    fingers = int(parameter(fields, "ng"))
    length = parameter(fields, "l")
    for count in (1, 10):
        sized = fields[:6] + [f"w={width / fingers * count:.4f}u", f"l={length}", f"ng={count}"]
        devices.append((f"M2_{count}", sized))
    return devices


# CASES
def decoupling_variants(design, widths):
    variants = [("as netlisted", design.copy())]
    for rail_kind, rail in (("pmos", "vdd"), ("nmos", "vss")):
        for target in TARGETS_PF:
            netlist = design.copy()
            for name, line in PMOS_LINES:
                netlist.replace(name, mos_capacitor(name, line, rail_kind, widths[(line, rail_kind, target)]))
            variants.append((f"{target} pF on each pmos gate line, to {rail}", netlist))
    for name, line in PMOS_LINES:
        netlist = variants_base(design, widths)
        netlist.replace(name, mos_capacitor(name, line, "pmos", widths[(line, "pmos", 1)]))
        variants.append((f"10 pF to vdd, but 1 pF on {line} (X{name})", netlist))
    for name, line in PMOS_LINES:
        netlist = variants_base(design, widths)
        netlist.replace(name, mos_capacitor(name, line, "nmos", widths[(line, "nmos", 10)]))
        variants.append((f"10 pF to vdd, but {line} (X{name}) to vss", netlist))
    netlist = design.copy()
    cl, line = VCM_CAP
    netlist.replace(cl, mos_capacitor(cl, line, "pmos", widths[(line, "pmos", "CL")]))
    variants.append(("as netlisted, but vcm (XCL) to vdd", netlist))
    netlist = design.copy()
    for name in MOS_CAPACITORS:
        netlist.set_parameter(name, "rfmode", 1)
    variants.append(("as netlisted, rfmode=1 on every MOS capacitor", netlist))
    return variants


def variants_base(design, widths):
    netlist = design.copy()
    for name, line in PMOS_LINES:
        netlist.replace(name, mos_capacitor(name, line, "pmos", widths[(line, "pmos", 10)]))
    return netlist


def rfmode_variants(design):
    sets = [
        ("default model (rfmode=0)", []),
        ("rfmode=1 on M1", ["M1"]),
        ("rfmode=1 on M2 and M2C", ["M2", "M2C"]),
        ("rfmode=1 on M1, M2 and M2C", ["M1", "M2", "M2C"]),
        ("rfmode=1 on M1, M2, M2C and M3", ["M1", "M2", "M2C", "M3"]),
    ]
    variants = []
    for label, devices in sets:
        netlist = design.copy()
        for device in devices:
            netlist.set_parameter(device, "rfmode", 1)
        variants.append((label, netlist))
    return variants


def m1_under_limit(values):
    return max(values) < M1_SHARE_LIMIT


def slug(text):
    return re.sub(r"[^a-z0-9]+", "_", text.lower()).strip("_")


# DOCUMENT
def fill(doc_text, name, body):
    begin = f"<!-- generated: {name} -->"
    end = f"<!-- end generated: {name} -->"
    if doc_text.count(begin) != 1 or doc_text.count(end) != 1:
        raise CaseError(f"the document needs one '{begin}' and one '{end}'")
    head, rest = doc_text.split(begin)
    _, tail = rest.split(end)
    return head + begin + "\n" + body.rstrip("\n") + "\n" + end + tail


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def percent(value):
    return f"{100 * value:.2f}%"


def source_state(netlist_path):
    digest = hashlib.sha256(Path(netlist_path).read_bytes()).hexdigest()[:12]
    try:
        commit = subprocess.run(
            ["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True
        ).stdout.strip()
        dirty = subprocess.run(
            ["git", "status", "--porcelain", "--", "tests/cases/lna", "benches", "src", "designs"],
            cwd=ROOT,
            capture_output=True,
            text=True,
            check=True,
        ).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise CaseError(f"git: {error}") from None
    return commit + (" with uncommitted changes" if dirty else ""), digest


# MAIN
def main(arguments):
    parser = argparse.ArgumentParser(description="the LNA's decoupling, rfmode and noise-share cases")
    parser.add_argument("--netlist", default="build/spice/lna.spice")
    parser.add_argument("--limits", default="signoff/lna.limits.toml")
    parser.add_argument("--out", default="build/cases")
    parser.add_argument("--doc", default="doc/lna_cases.md")
    parser.add_argument("--workers", type=int, default=3)
    options = parser.parse_args(arguments)
    os.chdir(ROOT)

    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    models = kit / "libs.tech/ngspice/models"
    spiceinit = kit / "libs.tech/ngspice/.spiceinit"
    if not spiceinit.is_file() or not (models / "cornerMOSlv.lib").is_file():
        raise CaseError(f"{kit}: the kit's ngspice models or .spiceinit are missing")
    if shutil.which("ngspice") is None:
        raise CaseError("ngspice is not on the PATH")
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.parent))
    environment.update(OMP_WAIT_POLICY="PASSIVE", OMP_NUM_THREADS="1")
    settings = {"workers": max(1, options.workers), "spiceinit": spiceinit, "environment": environment}

    limits = Limits(options.limits)
    points = points_of(limits)
    netlist_path = Path(options.netlist).resolve()
    try:
        design = Netlist(netlist_path.read_text(), options.netlist)
    except OSError as error:
        raise CaseError(f"{options.netlist}: {error}") from None
    # signoff puts the project's root in place of $ROOT, which the noise bench includes from
    benches = {name: (ROOT / "benches" / f"{name}.sp").read_text().replace("$ROOT", str(ROOT)) for name in ("noise", "psrr", "ac")}
    doc_text = Path(options.doc).read_text()
    out = Path(options.out).resolve()
    if out.exists():
        shutil.rmtree(out)
    widths_design = {name: check_capacitor(design, name, line, "pmos") for name, line in PMOS_LINES}
    widths_design["CL"] = check_capacitor(design, VCM_CAP[0], VCM_CAP[1], "nmos")

    def write_netlist(netlist, folder):
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / "lna.spice"
        path.write_text(netlist.text())
        return path

    # NOISE AT EVERY POINT
    runs = [
        Run(out / "points" / p.folder, compose(benches["noise"], p, netlist_path, models), ("temp_c", "nf_db"))
        for p in points
    ]
    nf_at = {p: r["nf_db"] for p, r in zip(points, execute_all(runs, settings))}
    ordered = list(nf_at)
    worst = ordered[shares.worst_index([nf_at[p] for p in ordered])]
    typical = find_point(points, "tt", 1.2, 27.0)
    pair = [worst, typical]

    # CAPACITORS
    volts = {}
    runs = []
    for p in pair:
        deck, wanted = line_voltages_deck(benches["noise"], p, netlist_path, models)
        runs.append(Run(out / "lines" / p.folder, deck, wanted))
    for p, result in zip(pair, execute_all(runs, settings)):
        volts[p] = {key[len("line_"):]: value for key, value in result.items()}

    references = []
    for name, line in PMOS_LINES:
        references.append((f"design_{name}", line, "pmos", widths_design[name][0], False))
    references.append(("design_CL", "vcm", "nmos", widths_design["CL"][0], False))
    for line in ("ibias", "pc", "g5", "vcm"):
        for kind in ("pmos", "nmos"):
            references.append((f"ref_{kind}_{line}", line, kind, REFERENCE_WIDTH_UM, False))
    deck, wanted = capacitor_deck(typical, models, references, volts[typical])
    reference = execute_all([Run(out / "capacitors" / "reference", deck, wanted)], settings)[0]

    widths = {}
    for line in ("ibias", "pc", "g5"):
        for kind in ("pmos", "nmos"):
            per_um = reference[f"ref_{kind}_{line}_10m"] / REFERENCE_WIDTH_UM
            for target in TARGETS_PF:
                widths[(line, kind, target)] = target * 1e-12 / per_um
    per_um = reference["ref_pmos_vcm_10m"] / REFERENCE_WIDTH_UM
    widths[("vcm", "pmos", "CL")] = reference["design_CL_10m"] / per_um

    sized = list(references[:4])
    sized += [(f"design_{name}_rf", line, "pmos", widths_design[name][0], True) for name, line in PMOS_LINES]
    sized.append(("design_CL_rf", "vcm", "nmos", widths_design["CL"][0], True))
    for (line, kind, target), width in sorted(widths.items(), key=lambda item: width_order(item[0])):
        sized.append((f"{kind}_{line}_{target}", line, kind, width, False))
    runs = []
    for p in pair:
        deck, wanted = capacitor_deck(p, models, sized, volts[p])
        runs.append(Run(out / "capacitors" / p.folder, deck, wanted))
    capacitance = dict(zip(pair, execute_all(runs, settings)))

    # DECOUPLING
    variants = decoupling_variants(design, widths)
    runs = []
    for label, netlist in variants:
        path = write_netlist(netlist, out / "decoupling" / slug(label))
        for p in pair:
            base = out / "decoupling" / slug(label) / p.folder
            extra = raw_lines("noise.raw")
            runs.append(Run(base / "noise", compose(benches["noise"], p, path, models, extra), ("temp_c", "nf_db"), "noise.raw"))
            runs.append(Run(base / "psrr", compose(benches["psrr"], p, path, models), ("psrr_10m_db", "psrr_500m_db")))
    results = execute_all(runs, settings)
    decoupling = []
    for k, (label, _) in enumerate(variants):
        row = {"variant": label}
        for j, p in enumerate(pair):
            noise, psrr = results[4 * k + 2 * j], results[4 * k + 2 * j + 1]
            plot, worst_at, frequencies = noise_from_raw(noise, p.temp)
            row[p.folder] = {"nf_db": noise["nf_db"], "nf_hz": frequencies[worst_at], **psrr}
        decoupling.append(row)

    # RFMODE
    variants = rfmode_variants(design)
    runs = []
    for label, netlist in variants:
        path = write_netlist(netlist, out / "rfmode" / slug(label))
        for p in pair:
            base = out / "rfmode" / slug(label) / p.folder
            extra = raw_lines("noise.raw")
            runs.append(Run(base / "noise", compose(benches["noise"], p, path, models, extra), ("temp_c", "nf_db"), "noise.raw"))
            runs.append(Run(base / "ac", compose(benches["ac"], p, path, models), ("s11_db", "gain_db")))
    results = execute_all(runs, settings)
    rfmode = []
    design_noise = None
    for k, (label, _) in enumerate(variants):
        row = {"variant": label}
        for j, p in enumerate(pair):
            noise, ac = results[4 * k + 2 * j], results[4 * k + 2 * j + 1]
            plot, worst_at, frequencies = noise_from_raw(noise, p.temp)
            gate = 0.0
            for device in RF_DEVICES:
                gate += shares.generator_shares(plot, worst_at, device).get("rgate", 0.0)
            row[p.folder] = {
                "nf_db": noise["nf_db"],
                "nf_hz": frequencies[worst_at],
                "s11_db": ac["s11_db"],
                "gain_db": ac["gain_db"],
                "gate_share": gate,
            }
            if k == 0 and p == worst:
                design_noise = (plot, worst_at, frequencies)
        rfmode.append(row)

    deck, wanted = gate_deck(worst, models, design, volts[worst])
    gate_resistance = execute_all([Run(out / "rfmode" / "gate" / worst.folder, deck, wanted)], settings)[0]
    if abs(gate_resistance["f_last"] - 2e9) > 1:
        raise CaseError("the gate-resistance run did not end at 2 GHz")

    # SHARES
    plot, worst_at, frequencies = design_noise
    near = shares.nearest_index(frequencies, SHARE_AT_HZ)
    at_worst = shares.device_shares(plot, worst_at, TOP)
    at_near = shares.device_shares(plot, near, TOP)
    m1 = at_worst.get("M1", 0.0), at_near.get("M1", 0.0)

    report = {
        "netlist": options.netlist,
        "points": {p.label: nf_at[p] for p in points},
        "worst": worst.label,
        "typical": typical.label,
        "line_volts": {p.label: volts[p] for p in pair},
        "widths_um": {f"{line} {kind} {target}": w for (line, kind, target), w in widths.items()},
        "capacitance_f": {p.label: capacitance[p] for p in pair},
        "decoupling": decoupling,
        "rfmode": rfmode,
        "gate_resistance_ohm": gate_resistance,
        "shares": {
            "worst_hz": frequencies[worst_at],
            "near_hz": frequencies[near],
            "at_worst": at_worst,
            "at_near": at_near,
        },
    }
    (out / "results.json").write_text(json.dumps(report, indent=1, sort_keys=True) + "\n")

    commit, digest = source_state(options.netlist)
    stamp = (
        f"_Generated by `make cases` (tests/cases/lna/cases.py) at commit {commit} "
        f"from {options.netlist} (sha256 {digest}); edits here are overwritten._\n\n"
    )
    doc_text = fill(doc_text, "points", stamp + points_table(points, nf_at, worst, limits))
    doc_text = fill(doc_text, "capacitors", stamp + capacitor_tables(pair, volts, widths, widths_design, capacitance))
    doc_text = fill(doc_text, "decoupling", stamp + decoupling_table(decoupling, pair, limits))
    doc_text = fill(doc_text, "rfmode", stamp + rfmode_table(rfmode, pair, gate_resistance, worst))
    doc_text = fill(doc_text, "shares", stamp + shares_table(worst, frequencies, worst_at, near, at_worst, at_near, m1))
    Path(options.doc).write_text(doc_text)
    print(f"cases: worst NF {nf_at[worst]:.3f} dB at {worst.label}; M1 {percent(m1[0])} and {percent(m1[1])}")
    print(f"cases: wrote {options.doc} and {out / 'results.json'}")


# TABLES
def points_table(points, nf_at, worst, limits):
    row_nf = limits.row("noise.nf_db")
    columns = sorted({(p.vdd, p.temp) for p in points})
    header = ["Corner"] + [f"{vdd:g} V, {temp:g} C" for vdd, temp in columns]
    rows = []
    for corner in dict.fromkeys(p.corner for p in points):
        cells = [corner]
        for vdd, temp in columns:
            p = find_point(points, corner, vdd, temp)
            text = f"{nf_at[p]:.2f}"
            if p == worst:
                text = f"**{text}**"
            cells.append(text + ("" if row_nf.met(nf_at[p]) else " (over)"))
        rows.append(cells)
    return (
        f"NF in dB from `benches/noise.sp` at every point. The worst is {nf_at[worst]:.3f} dB "
        f"at {worst.label} (in bold).\n\n" + table(header, rows)
    )


def capacitor_tables(pair, volts, widths, widths_design, capacitance):
    worst, typical = pair
    header = ["Line", "Return", "Target", "W x L (um)", f"C at {typical.label}", "fF/um2", f"C at {worst.label}"]
    rows = []
    for name, line in PMOS_LINES:
        w, l = widths_design[name]
        key = f"design_{name}_10m"
        rows.append([f"`{line}` (X{name})", "vdd", "as netlisted", f"{w:g} x {l:g}", pf(capacitance[typical][key]),
                     density(capacitance[typical][key], w * l), pf(capacitance[worst][key])])
    w, l = widths_design["CL"]
    key = "design_CL_10m"
    rows.append(["`vcm` (XCL)", "vss", "as netlisted", f"{w:g} x {l:g}", pf(capacitance[typical][key]),
                 density(capacitance[typical][key], w * l), pf(capacitance[worst][key])])
    for (line, kind, target), width in sorted(widths.items(), key=lambda item: width_order(item[0])):
        key = f"{kind}_{line}_{target}_10m"
        label = f"{target} pF" if target != "CL" else "XCL's value"
        rows.append([f"`{line}`", rail_of(kind), label, f"{width:.2f} x {CAP_LENGTH_UM:g}", pf(capacitance[typical][key]),
                     density(capacitance[typical][key], width * CAP_LENGTH_UM), pf(capacitance[worst][key])])
    levels = ", ".join(f"`{line}` {volts[typical][line]:.3f} V" for line in ("ibias", "pc", "g5", "vcm"))
    rf_header = ["Capacitor", "C at 10 MHz", "Series C, R at 500 MHz, default card", "Series C, R at 500 MHz, rfmode=1"]
    rf_rows = []
    for name in [n for n, _ in PMOS_LINES] + ["CL"]:
        figures = capacitance[typical]
        rf_rows.append([f"X{name}", pf(figures[f"design_{name}_10m"]),
                        f"{pf(figures[f'design_{name}_cs500m'])}, {figures[f'design_{name}_rs500m']:.2f} ohm",
                        f"{pf(figures[f'design_{name}_rf_cs500m'])}, {figures[f'design_{name}_rf_rs500m']:.1f} ohm"])
    return (
        f"Line levels at {typical.label}: {levels}.\n\n" + table(header, rows)
        + f"\n\nThe capacitors as netlisted at {typical.label}, with the kit's default card and with rfmode=1:\n\n"
        + table(rf_header, rf_rows)
    )


def width_order(key):
    line, kind, target = key
    return (["ibias", "pc", "g5", "vcm"].index(line), kind != "pmos", target if target != "CL" else 0)


def pf(farads):
    return f"{farads * 1e12:.2f} pF"


def density(farads, area_um2):
    return f"{farads * 1e15 / area_um2:.2f}"


def decoupling_table(decoupling, pair, limits):
    nf_row = limits.row("noise.nf_db")
    low_row, high_row = limits.row("psrr.psrr_10m_db"), limits.row("psrr.psrr_500m_db")
    header = ["Variant"]
    for p in pair:
        header += [f"NF, {p.label}", "PSRR 10 MHz", "PSRR 500 MHz"]
    header += [f"Worst NF at, {pair[0].corner}", "Past a limit"]
    rows = []
    for row in decoupling:
        cells = [row["variant"]]
        missed = []
        for p in pair:
            figures = row[p.folder]
            cells += [f"{figures['nf_db']:.2f} dB", f"{figures['psrr_10m_db']:.1f} dB", f"{figures['psrr_500m_db']:.1f} dB"]
            for figure, judge, name in (("nf_db", nf_row, "NF"), ("psrr_10m_db", low_row, "PSRR 10 MHz"),
                                        ("psrr_500m_db", high_row, "PSRR 500 MHz")):
                if not judge.met(figures[figure]):
                    missed.append(f"{name} at {p.corner}")
        cells.append(f"{row[pair[0].folder]['nf_hz'] / 1e9:.2f} GHz")
        cells.append(", ".join(missed) if missed else "none")
        rows.append(cells)
    return table(header, rows)


def rfmode_table(rfmode, pair, gate_resistance, worst):
    header = ["Model", "Point", "NF", "at", "S11", "Gain", "Gate-resistance noise of M1, M2, M2C, M3"]
    rows = []
    for row in rfmode:
        for p in pair:
            figures = row[p.folder]
            rows.append([row["variant"], p.label, f"{figures['nf_db']:.3f} dB", f"{figures['nf_hz'] / 1e9:.2f} GHz",
                         f"{figures['s11_db']:.2f} dB", f"{figures['gain_db']:.2f} dB", percent(figures["gate_share"])])
    gate_rows = []
    for device in list(RF_TERMINALS) + ["M2_1", "M2_10"]:
        name = {"M2_1": "one finger of XM2", "M2_10": "ten fingers of XM2"}.get(device, f"X{device}")
        gate_rows.append([name, f"{gate_resistance[f'rg_{device}_0']:.2f} ohm", f"{gate_resistance[f'rg_{device}_1']:.2f} ohm"])
    return (
        table(header, rows)
        + f"\n\nThe real part of each device's gate input impedance at 2 GHz, alone at its bias at {worst.label}, "
        "with its drain and source on ideal sources:\n\n"
        + table(["Device", "Default card", "rfmode=1"], gate_rows)
    )


def shares_table(worst, frequencies, worst_at, near, at_worst, at_near, m1):
    devices = sorted(at_worst, key=lambda d: -at_worst[d])
    rows = []
    rest_worst = rest_near = 0.0
    for device in devices:
        if max(at_worst[device], at_near[device]) >= 0.001 or device == "M1":
            rows.append([device, percent(at_worst[device]), percent(at_near[device])])
        else:
            rest_worst += at_worst[device]
            rest_near += at_near[device]
    rows.append(["every other device, under 0.1% each", percent(rest_worst), percent(rest_near)])
    rows.append(["sum", percent(sum(at_worst.values())), percent(sum(at_near.values()))])
    header = ["Device", f"Share at {frequencies[worst_at] / 1e9:.3f} GHz (worst NF)",
              f"Share at {frequencies[near] / 1e9:.3f} GHz"]
    verdict = "under" if m1_under_limit(m1) else "NOT under"
    return (
        f"Shares of the total output noise power at {worst.label}, each device summed over its generators once.\n\n"
        + table(header, rows)
        + f"\n\nM1's share is {percent(m1[0])} at the worst frequency and {percent(m1[1])} near 0.4 GHz, "
        f"so it is {verdict} 1% at both."
    )


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (CaseError, LimitError, rawfile.RawError, shares.ShareError, OSError) as error:
        print(f"cases: {error}", file=sys.stderr)
        sys.exit(1)
