#!/usr/bin/env python3
import os
import shutil
import signal
import subprocess
import sys
from pathlib import Path

KIT_MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
TIMEOUT_SECONDS = 600
MATCH = "Congratulations! Netlists match."
MISMATCH = "Netlists don't match"
USAGE = "usage: klvs.py GDS SCHEMATIC CELL RUN_DIR"


def fail(message):
    sys.exit(f"klvs: {message}")


def kit_form(text, name):
    """The schematic in the form the kit's deck reads, its devices and the dropped ones.

    The deck reads only M lines as transistors (an X line calls an undefined, empty subcircuit,
    and the deck's simplify purges it with every circuit left empty), so X lines of kit
    transistors become M lines, as in the kit's own CDL views.
    The deck purges every layout device whose terminals are all on one net (its RF MOS model
    mapping calls purge_devices), so such devices, the dummies, are dropped here too.
    """
    lines = [f"* {name} in the kit deck's form, written by klvs/klvs.py"]
    devices = 0
    dropped = 0
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if line.startswith("+"):
            fail(f"{name}:{number}: continuation lines are not read")
        if fields and fields[0][0] in "Xx" and len(fields) >= 6 and fields[5].lower() in KIT_MOS:
            if len(set(fields[1:5])) == 1:
                lines.append(f"* {fields[0]} dropped: every terminal on {fields[1]}")
                dropped += 1
                continue
            line = "M" + line[1:]
        if line[:1] in ("M", "m"):
            devices += 1
        lines.append(line)
    if devices == 0:
        fail(f"{name}: no kit transistor to compare")
    return "\n".join(lines) + "\n", devices, dropped


def main(args):
    if len(args) != 4:
        fail(USAGE)
    gds, schematic, cell, run_dir = Path(args[0]), Path(args[1]), args[2], Path(args[3])
    for path in (gds, schematic):
        if not path.is_file():
            fail(f"{path} is missing")
    if "PDK_ROOT" not in os.environ or "PDK" not in os.environ:
        fail("PDK_ROOT and PDK must name the kit")
    kit = Path(os.environ["PDK_ROOT"]) / os.environ["PDK"]
    deck = kit / "libs.tech" / "klayout" / "tech" / "lvs" / "run_lvs.py"
    if not deck.is_file():
        fail(f"{deck} is missing")

    # A report left from an earlier run must never be read as this run's.
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    text, devices, dropped = kit_form(schematic.read_text(), str(schematic))
    netlist = run_dir / f"{cell}.cdl"
    netlist.write_text(text)

    # RUN
    command = [
        sys.executable,
        str(deck),
        f"--layout={gds.resolve()}",
        f"--netlist={netlist.resolve()}",
        f"--run_dir={run_dir.resolve()}",
        f"--topcell={cell}",
        "--run_mode=deep",
    ]
    output = run_dir / "run_lvs.out"
    with output.open("w") as sink:
        process = subprocess.Popen(
            command, stdout=sink, stderr=subprocess.STDOUT, start_new_session=True
        )
        try:
            status = process.wait(timeout=TIMEOUT_SECONDS)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            fail(f"{cell}: run_lvs.py took over {TIMEOUT_SECONDS} s (see {output})")
    if status != 0:
        fail(f"{cell}: run_lvs.py exited with {status} (see {output})")

    # The deck names its log and report after the layout file, up to the first dot.
    stem = gds.name.split(".")[0]
    log = run_dir / f"{stem}.log"
    report = run_dir / f"{stem}.lvsdb"
    for path in (log, report):
        if not path.is_file():
            fail(f"{cell}: {path} was not written (see {output})")
    log_text = log.read_text()
    if MISMATCH in log_text or MATCH not in log_text:
        fail(f"{cell}: the netlists do not match (see {log} and {report})")
    print(f"klvs: {cell} matches with {devices} devices, {dropped} dropped as dummies ({run_dir})")


if __name__ == "__main__":
    main(sys.argv[1:])
