# Deliberate test bug: draws M2 at a quarter of its width in a built schematic of the LNA, so that
# the gain and noise rows must catch it. Every other device stays as sized, M2C included. Run
# only on a copy, as signoff's faults do; the sizing and its headroom check are not rerun, so the
# narrow device is simulated as planted.
import re
import sys


def quarter(line):
    width = re.search(r"\bw=([0-9.]+)u\b", line)
    fingers = re.search(r"\bng=([0-9]+)\b", line)
    if not width or not fingers:
        raise ValueError(f"no w=...u and ng=... in {line!r}")

    # The width is divided exactly; a finger count that four does not divide is rounded to the
    # nearest whole finger, half up.
    narrow = float(width.group(1)) / 4
    count = max(1, (int(fingers.group(1)) + 2) // 4)
    line = line[: width.start()] + f"w={narrow:.10g}u" + line[width.end() :]
    fingers = re.search(r"\bng=([0-9]+)\b", line)
    return line[: fingers.start()] + f"ng={count}" + line[fingers.end() :]


def main(path):
    try:
        with open(path) as file:
            lines = file.read().split("\n")
    except OSError as error:
        sys.exit(f"{path}: {error}")
    found = [k for k, line in enumerate(lines) if line.split()[:1] == ["XM2"]]
    if len(found) != 1:
        sys.exit(f"{path}: {len(found)} lines of XM2, one expected")
    k = found[0]
    try:
        narrow = quarter(lines[k])
    except ValueError as error:
        sys.exit(f"{path}:{k + 1}: {error}")
    print(f"{path}:{k + 1}: {lines[k]} -> {narrow}")
    lines[k] = narrow
    with open(path, "w") as file:
        file.write("\n".join(lines))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: quarter_width_m2.py NETLIST")
    main(sys.argv[1])
