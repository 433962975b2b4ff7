"""Codes of the whole-chain benches.

A deck writes conversion.txt into $SIGNOFF_DIR (benches/read_lines.spice), one row for each
converted line in its order:

    line INDEX TRIP_US VALID OVR UNR D9 D8 ... D0

TRIP_US is COMP's rise from the line's ramp release, or none where COMP did not rise before
VALID (a line past the end of the range). The logic outputs are voltages taken just after VALID.
DOUT is Gray coded.
"""
import math
import os
import sys

from meas.gray import bits_to_int, gray_to_binary, logic_level

LINES = {
    "conversion": ("dark", "signal"),
    "range": ("dark", "over", "bright"),
    "line": ("signal",),
}


def read_lines(path, supply, names):
    """The lines of conversion.txt by name, each exactly once and in order."""
    lines = {}
    with open(path) as handle:
        for row in handle:
            fields = row.split()
            if not fields:
                continue
            if fields[0] != "line" or len(fields) != 16:
                raise ValueError(f"unparsed line in {path}: {row.strip()}")
            if fields[1] != str(len(lines) + 1) or len(lines) >= len(names):
                raise ValueError(f"line {fields[1]} out of order or beyond the {len(names)} expected in {path}")
            name = names[len(lines)]
            trip_us = None
            if fields[2] != "none":
                trip_us = float(fields[2])
                if not math.isfinite(trip_us) or trip_us <= 0:
                    raise ValueError(f"line {name}: the trip time is {fields[2]}")
            valid, ovr, unr = (logic_level(float(v), supply) for v in fields[3:6])
            if not valid:
                raise ValueError(f"line {name}: VALID was not asserted")
            bits = [logic_level(float(v), supply) for v in fields[6:16]]
            lines[name] = {
                "code": gray_to_binary(bits_to_int(bits)),
                "trip_us": trip_us,
                "ovr": ovr,
                "unr": unr,
            }
    if len(lines) != len(names):
        raise ValueError(f"{path} has {len(lines)} lines, not {len(names)} ({', '.join(names)})")
    return lines


def trip(figures, name, line):
    if line["trip_us"] is not None:
        figures.append((name, round(line["trip_us"], 4)))


def conversion_figures(lines):
    dark, signal = lines["dark"], lines["signal"]
    figures = [
        ("dark_code", dark["code"]),
        ("signal_code", signal["code"]),
        ("net_code", signal["code"] - dark["code"]),
        ("signal_ovr", signal["ovr"]),
        ("signal_unr", signal["unr"]),
        ("dark_flags", dark["ovr"] + dark["unr"]),
    ]
    trip(figures, "dark_trip_us", dark)
    trip(figures, "signal_trip_us", signal)
    if dark["trip_us"] is not None and signal["trip_us"] is not None:
        figures.append(("net_trip_ns", round(1000 * (signal["trip_us"] - dark["trip_us"]), 2)))
    return figures


def range_figures(lines):
    dark, over, bright = (lines[name] for name in LINES["range"])
    figures = [
        ("dark_code", dark["code"]),
        ("over_code", over["code"]),
        ("over_flag", over["ovr"]),
        ("bright_net_code", bright["code"] - dark["code"]),
        ("stray_flags", dark["ovr"] + dark["unr"] + over["unr"] + bright["ovr"] + bright["unr"]),
    ]
    trip(figures, "bright_trip_us", bright)
    return figures


def line_figures(lines):
    signal = lines["signal"]
    figures = [("code", signal["code"]), ("ovr_flag", signal["ovr"]), ("unr_flag", signal["unr"])]
    trip(figures, "trip_us", signal)
    return figures


FIGURES = {"conversion": conversion_figures, "range": range_figures, "line": line_figures}


def main(argv):
    bench = argv[1] if len(argv) > 1 else "conversion"
    if bench not in LINES or len(argv) > 2:
        raise ValueError(f"usage: python3 -m meas.conversion [{'|'.join(LINES)}]")
    folder = os.environ["SIGNOFF_DIR"]
    supply = float(os.environ["SIGNOFF_VDDL"])
    lines = read_lines(os.path.join(folder, "conversion.txt"), supply, LINES[bench])
    for name, value in FIGURES[bench](lines):
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (OSError, KeyError, ValueError) as error:
        print(f"conversion: {error}", file=sys.stderr)
        sys.exit(1)
