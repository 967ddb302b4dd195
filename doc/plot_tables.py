#!/usr/bin/env python3
import argparse
import csv
import datetime
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

DEVICES = ["nmos", "pmos"]
TEMPERATURE = 27.0
DRAIN_VOLTAGE = 0.6
LOWEST_DENSITY = 1e-3
TEXT_COLUMNS = ("device", "corner", "at_edge")


# READING
def read_rows(path):
    with open(path, newline="") as file:
        lines = [line for line in file if not line.startswith("#")]
    return [{key: value if key in TEXT_COLUMNS else float(value) for key, value in row.items()} for row in csv.DictReader(lines)]


def by_length(rows):
    curves = {}
    for row in rows:
        curves.setdefault(row["l_um"], []).append(row)
    for curve in curves.values():
        curve.sort(key=lambda row: row["id_per_w_a_per_m"])
    return dict(sorted(curves.items()))


def device_curves(tables, device):
    rows = read_rows(tables / f"{device}_tt.csv")
    chosen = [
        row for row in rows
        if row["temp_c"] == TEMPERATURE and abs(row["vds_v"] - DRAIN_VOLTAGE) < 1e-6 and row["id_per_w_a_per_m"] >= LOWEST_DENSITY
    ]
    return by_length(chosen)


def chosen_noise(row, device, rfmode):
    return row["device"] == device and row["corner"] == "tt" and row["temp_c"] == TEMPERATURE and row["rfmode"] == rfmode


def noise_curves(tables, device, rfmode):
    rows = read_rows(tables / "nfmin.csv")
    return by_length([row for row in rows if chosen_noise(row, device, rfmode)])


def least_points(tables, device, rfmode):
    rows = read_rows(tables / "least_noise.csv")
    return {row["l_um"]: row for row in rows if chosen_noise(row, device, rfmode)}


# FIGURES
def new_figure(title, run_date):
    figure, axes = plt.subplots(1, 2, figsize=(12, 4.6), layout="constrained")
    figure.get_layout_engine().set(rect=(0, 0.04, 1, 0.96))
    figure.suptitle(title)
    figure.text(0.005, 0.005, f"wellmatch tables, ngspice-45, IHP SG13G2, run of {run_date}", fontsize=7, color="dimgray")
    return figure, axes


def finish(figure, axes, path):
    for axis in axes:
        axis.grid(True, which="major", alpha=0.4)
        axis.grid(True, which="minor", alpha=0.15)
    handles, labels = axes[0].get_legend_handles_labels()
    figure.legend(handles, labels, title="L (um)", loc="outside right center", fontsize=8, title_fontsize=8)
    figure.savefig(path, dpi=120)
    plt.close(figure)


def plot_gm_id(tables, output, run_date):
    figure, axes = new_figure("gm/ID against ID/W, tt, 27 C, |Vds| = 0.6 V", run_date)
    for axis, device in zip(axes, DEVICES):
        for length, curve in device_curves(tables, device).items():
            axis.plot([row["id_per_w_a_per_m"] for row in curve], [row["gm_id_per_v"] for row in curve], label=f"{length:g}")
        axis.set(xscale="log", title=device, xlabel="ID/W (uA/um)", ylabel="gm/ID (1/V)")
    finish(figure, axes, output / "tables_gm_id.png")


def plot_ft(tables, output, run_date):
    figure, axes = new_figure("fT against gm/ID, tt, 27 C, |Vds| = 0.6 V", run_date)
    for axis, device in zip(axes, DEVICES):
        for length, curve in device_curves(tables, device).items():
            axis.plot([row["gm_id_per_v"] for row in curve], [row["ft_hz"] / 1e9 for row in curve], label=f"{length:g}")
        axis.set(yscale="log", title=device, xlabel="gm/ID (1/V)", ylabel="fT (GHz)")
    finish(figure, axes, output / "tables_ft.png")


def plot_nfmin(tables, output, run_date):
    figure, axes = new_figure("NFmin at 1 GHz against ID/W, tt, 27 C, |Vds| = 0.6 V, rfmode=0 solid, rfmode=1 dashed, least noise marked", run_date)
    for axis, device in zip(axes, DEVICES):
        colours = {}
        for rfmode, style, marker in [(0.0, "-", "o"), (1.0, "--", "s")]:
            least = least_points(tables, device, rfmode)
            for length, curve in noise_curves(tables, device, rfmode).items():
                label = f"{length:g}" if rfmode == 0.0 else None
                line, = axis.plot([row["id_per_w_a_per_m"] for row in curve], [row["nfmin_db"] for row in curve], style, color=colours.get(length), label=label)
                colours[length] = line.get_color()
                if length in least:
                    point = least[length]
                    axis.plot(point["id_per_w_a_per_m"], point["nfmin_db"], marker, color=line.get_color(), markersize=7, markeredgecolor="black")
        axis.set(xscale="log", yscale="log", title=device, xlabel="ID/W (uA/um)", ylabel="NFmin (dB)")
        left, right = axis.get_xlim()
        axis.axvspan(left, 10.0, color="gray", alpha=0.12, label="below search floor")
        axis.set_xlim(left, right)
        axis.plot([], [], "o", color="white", markeredgecolor="black", label="least, rfmode=0")
        axis.plot([], [], "s", color="white", markeredgecolor="black", label="least, rfmode=1")
    finish(figure, axes, output / "tables_nfmin.png")


# MAIN
def main():
    parser = argparse.ArgumentParser(description="Plot the device tables of wellmatch tables.")
    parser.add_argument("tables", nargs="?", default="build/tables", type=Path)
    parser.add_argument("output", nargs="?", default="doc", type=Path)
    parser.add_argument("--run-date", default=datetime.date.today().isoformat(), type=lambda text: datetime.date.fromisoformat(text).isoformat())
    arguments = parser.parse_args()
    arguments.output.mkdir(parents=True, exist_ok=True)
    plot_gm_id(arguments.tables, arguments.output, arguments.run_date)
    plot_ft(arguments.tables, arguments.output, arguments.run_date)
    plot_nfmin(arguments.tables, arguments.output, arguments.run_date)


if __name__ == "__main__":
    main()
