#!/usr/bin/env python3
import argparse
import concurrent.futures
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
BENCHES = ["op", "ac", "noise", "ypath"]
FIGURES = ["nf_db", "s11_db", "gain_db", "idd_ma", "headroom_mv", "out_error_mv", "y_gain_400m", "y_gain_2g", "gy_ms"]

# The gain from in to y, which the Y path carries to out, and the conductance at y that cuts it
# from its ideal 1 - gm1 RF.
YPATH = """lna y path: gain from in to y at 0.4 and 2 GHz, and the conductance at y
Vdd vdd 0 {vdd}
Ibias ibias 0 dc 100u
Vsource source 0 dc 0 ac 1
Rsource source block 50
Cblock block in 1
Cpad in 0 50f
Cload out 0 250f
xlna in out ibias vdd 0 lna
.control
op
let gy_ms = 1000*(@n.xlna.xm1.nsg13_lv_nmos[gds] + @n.xlna.xm4.nsg13_lv_pmos[gds])
let gm1_ms = 1000*@n.xlna.xm1.nsg13_lv_nmos[gm]
print gy_ms gm1_ms
ac lin 5 400meg 2g
let y_gain = mag(v(xlna.y)/v(in))
let y_gain_400m = y_gain[0]
let y_gain_2g = y_gain[4]
print y_gain_400m y_gain_2g
.endc
.end
"""

# POINTS: corner, MOS, passives, vdd, temp
POINTS = [
    ("ss_fast_passives", "ss", "bcs", 1.08, 85),
    ("ss", "ss", "typ", 1.08, 85),
    ("ff_slow_passives", "ff", "wcs", 1.08, 85),
    ("ff_slow_passives", "ff", "wcs", 1.32, 85),
    ("ss", "ss", "typ", 1.08, -40),
    ("ff", "ff", "typ", 1.32, -40),
]

# VARIANTS: changes to device lines of the sized netlist, by instance
M4_DENSITY_12 = {
    "XM4": {"w": "260u", "ng": "52"},
    "XMB": {"w": "8.381u", "ng": "1"},
    "XMR": {"w": "2u"},
    "XMBN": {"w": "1u"},
}
VARIANTS = [
    ("sized design", {}),
    ("R5 15 ohm, R5D 750 ohm", {"XR5": {"l": "0.885u"}, "XR5D": {"l": "5.5u"}}),
    ("R5 20 ohm, R5D 1000 ohm", {"XR5": {"l": "1.27u"}, "XR5D": {"l": "7.42u"}}),
    (
        "M5 600/0.35 um, R5 30 ohm, M5D 12 um, R5D 1500 ohm",
        {"XM5": {"w": "600u", "ng": "120"}, "XR5": {"l": "2.04u"}, "XM5D": {"w": "12u", "ng": "4"}, "XR5D": {"l": "11.27u"}},
    ),
    ("M4 at 12 A/m (MB, MR, MBN scaled with it)", M4_DENSITY_12),
    ("M4 at 12 A/m, RF 350 ohm, M3 55.4 um", {**M4_DENSITY_12, "XRF": {"l": "2.423u"}, "XM3": {"w": "55.36u", "ng": "16"}}),
    ("M4 at 12 A/m, RF 400 ohm, M3 48.4 um", {**M4_DENSITY_12, "XRF": {"l": "2.808u"}, "XM3": {"w": "48.44u", "ng": "14"}}),
    ("RF 400 ohm, M3 48.4 um", {"XRF": {"l": "2.808u"}, "XM3": {"w": "48.44u", "ng": "14"}}),
    ("RL 200 ohm", {"XRL": {"l": "1.269u"}}),
]


# NETLIST
def patched(netlist, changes):
    lines = netlist.splitlines()
    for instance, params in changes.items():
        index = next((i for i, line in enumerate(lines) if line.split()[:1] == [instance]), None)
        if index is None:
            raise SystemExit(f"attempts: {instance} is not in the netlist")
        for key, value in params.items():
            line, count = re.subn(rf"\b{key}=\S+", f"{key}={value}", lines[index])
            if count != 1:
                raise SystemExit(f"attempts: {instance} has no single {key}=")
            lines[index] = line
    return "\n".join(lines) + "\n"


# RUNS
def header(point, models):
    _, mos, passives, vdd, temp = point
    return (
        f"* {point[0]}, {vdd} V, {temp} C\n"
        f".lib {models}/cornerMOSlv.lib mos_{mos}\n"
        f".lib {models}/cornerRES.lib res_{passives}\n"
        f".lib {models}/cornerCAP.lib cap_{passives}\n"
        f".temp {temp}\n.param vdd={vdd}\n.include cells.spice\n"
    )


def run(folder, point, bench, netlist, models, spiceinit):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / "cells.spice").write_text(netlist)
    text = YPATH if bench == "ypath" else (ROOT / "benches" / f"{bench}.sp").read_text().replace("$ROOT", str(ROOT))
    lines = text.splitlines()
    deck = lines[0] + "\n" + header(point, models) + "\n".join(lines[1:]) + "\n"
    (folder / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*error", line, re.I)]
    if result.returncode != 0 or errors:
        raise SystemExit(f"attempts: ngspice failed in {folder}: {errors[:2]}")
    figures = {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+) = (\S+)$", log, re.M)}
    least = re.search(r"^headroom set by (\w+)", log, re.M)
    if least:
        figures["least"] = least.group(1)
    return figures


def main():
    parser = argparse.ArgumentParser(description="reruns the recorded sizing attempts on the schematic")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "attempts")
    parser.add_argument("--workers", type=int, default=4)
    args = parser.parse_args()

    pdk = Path(os.environ["PDK_ROOT"]) / os.environ["PDK"]
    models = pdk / "libs.tech" / "ngspice" / "models"
    spiceinit = pdk / "libs.tech" / "ngspice" / ".spiceinit"
    netlist = args.netlist.read_text()

    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(args.workers) as pool:
        for v, (_, changes) in enumerate(VARIANTS):
            text = patched(netlist, changes)
            for p, point in enumerate(POINTS):
                for bench in BENCHES:
                    folder = args.out / f"v{v}" / f"p{p}" / bench
                    jobs[v, p, bench] = pool.submit(run, folder, point, bench, text, models, spiceinit)
    results = {key: job.result() for key, job in jobs.items()}

    # TABLE
    print("| Variant | Point | NF (dB) | S11 (dB) | Gain (dB) | Idd (mA) | Headroom (mV) | out - vref (mV) | y/in at 0.4, 2 GHz | g at y (mS) |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for v, (name, _) in enumerate(VARIANTS):
        for p, point in enumerate(POINTS):
            merged = {}
            for bench in BENCHES:
                merged.update(results[v, p, bench])
            missing = [f for f in FIGURES if f not in merged]
            if missing:
                raise SystemExit(f"attempts: {name} at {point[0]} printed no {missing}")
            where = f"{point[0]}, {point[3]} V, {point[4]} C"
            print(
                f"| {name if p == 0 else ''} | {where} | {merged['nf_db']:.2f} | {merged['s11_db']:.2f} | "
                f"{merged['gain_db']:.2f} | {merged['idd_ma']:.2f} | {merged['headroom_mv']:.1f} ({merged.get('least', '?')}) | "
                f"{merged['out_error_mv']:.1f} | {merged['y_gain_400m']:.2f}, {merged['y_gain_2g']:.2f} | {merged['gy_ms']:.2f} |"
            )


if __name__ == "__main__":
    sys.exit(main())
