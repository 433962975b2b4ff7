"""Codes of the whole-chain conversion bench.

The deck writes conversion.txt into $SIGNOFF_DIR, one line per converted line:

    line NAME TRIP_US VALID OVR UNR D9 D8 ... D0

with the logic outputs as voltages taken once VALID is asserted. DOUT is Gray coded.
"""
import os
import sys

from meas.gray import bits_to_int, gray_to_binary, logic_level


def read_lines(path, supply):
    lines = {}
    with open(path) as handle:
        for row in handle:
            fields = row.split()
            if not fields:
                continue
            if fields[0] != "line" or len(fields) != 16:
                raise ValueError(f"unparsed line in {path}: {row.strip()}")
            name = fields[1]
            trip_us = float(fields[2])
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
    return lines


def main():
    folder = os.environ["SIGNOFF_DIR"]
    supply = float(os.environ["SIGNOFF_VDDL"])
    lines = read_lines(os.path.join(folder, "conversion.txt"), supply)
    for name in ("dark", "signal"):
        if name not in lines:
            raise ValueError(f"no {name} line in conversion.txt")
    dark, signal = lines["dark"], lines["signal"]
    print(f"dark_code = {dark['code']}")
    print(f"signal_code = {signal['code']}")
    print(f"net_code = {signal['code'] - dark['code']}")
    print(f"dark_trip_us = {dark['trip_us']:.4f}")
    print(f"signal_trip_us = {signal['trip_us']:.4f}")
    print(f"net_trip_ns = {1000 * (signal['trip_us'] - dark['trip_us']):.2f}")
    print(f"range_flags = {dark['ovr'] + dark['unr'] + signal['ovr'] + signal['unr']}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError) as error:
        print(f"conversion: {error}", file=sys.stderr)
        sys.exit(1)
