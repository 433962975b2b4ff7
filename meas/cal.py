"""Calibration line: charge per trim code, its INL and the calibration gain against a signal line.

Reads cal.txt, written by benches/cal.sp, and the integrator netlist that the run included, both
in $SIGNOFF_DIR. The charge gain is the signal line's less the dark line's, and each calibration
line is read through it against the zero line. The design charge is C(TRIM) (VPOS - VCAL), where
C(TRIM) is the MIM array at the run's corner, from the deck, plus the extracted coupling between
IN and the bottom-plate nets that the drive moves, from the netlist. That coupling adds about 3 %
to the array on the drawn integrator, and leaving it out would put it into the gain difference.
INL is taken against the code. A zero line and code 16 run again with the panel line cut off IN
give the gain that a calibration line off the panel would read."""

import os
import sys
from pathlib import Path

import numpy as np

from meas.inl import InlError, best_line, spice_number

CODES = (0, 8, 16, 24, 31)
SPAN_PC = 0.6
COLUMNS = ("line", "trim", "pixel_pc", "design_pc", "drive_v", "vcds_v", "early_v")
SAME_CHARGE = 5e-3
LINES = ("zero", "dark", "signal", "zero_off", "cal_off")

# nets that follow the drive at every code, and the bottom plates of each trim bit
DRIVE_NETS = ("drv", "drvs", "drv1", "drv2")
BIT_NET = "bt{}"
BASE_UM = (7.38, 7.38)
UNIT_UM = (3.22, 3.22)


class CalError(Exception):
    pass


def read_lines(path):
    """Rows of cal.txt by line name, and the calibration lines by trim code."""
    path = Path(path)
    if not path.is_file():
        raise CalError(f"{path} is missing")
    rows = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not rows or tuple(word.lower() for word in rows[0]) != COLUMNS:
        raise CalError(f"{path} does not start with the header {' '.join(COLUMNS)}")
    lines, cal = {}, {}
    for number, words in enumerate(rows[1:], 2):
        if len(words) != len(COLUMNS):
            raise CalError(f"{path}:{number}: {len(words)} columns, expected {len(COLUMNS)}")
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise CalError(f"{path}:{number}: not a row of numbers") from None
        if not np.all(np.isfinite(values)):
            raise CalError(f"{path}:{number}: a value is not finite")
        row = dict(zip(COLUMNS[1:], values))
        name = words[0].lower()
        if name == "cal":
            code = int(round(row["trim"]))
            if code in cal:
                raise CalError(f"{path}:{number}: code {code} appears twice")
            cal[code] = row
        elif name in LINES:
            if name in lines:
                raise CalError(f"{path}:{number}: the {name} line appears twice")
            lines[name] = row
        else:
            raise CalError(f"{path}:{number}: unknown line '{words[0]}'")
    missing = [name for name in LINES if name not in lines]
    missing += [f"cal {code}" for code in CODES if code not in cal]
    if missing:
        raise CalError(f"{path} has no {', '.join(missing)} line")
    if set(cal) != set(CODES):
        raise CalError(f"{path} holds codes {sorted(cal)}, expected {list(CODES)}")
    return lines, cal


def subckt_lines(text, name):
    """Element lines of one subcircuit, continuations joined; None if it is not defined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    body, inside = [], False
    for line in joined:
        words = line.split()
        if not words:
            continue
        key = words[0].lower()
        if key == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
        elif inside and key == ".ends":
            return body
        elif inside:
            body.append(words)
    return None


def array_coupling(netlist_text, codes):
    """Capacitance in farads from IN to the nets that the drive moves, per code.

    The deck measures the base and unit MIM of BASE_UM and UNIT_UM, so the array in the netlist
    must still be built of them.
    """
    body = subckt_lines(netlist_text, "integrator")
    if body is None:
        raise CalError("the netlist defines no subcircuit integrator")
    to_in, mims = {}, {}
    for words in body:
        ends = [word.lower() for word in words[1:3]]
        if len(words) < 4 or "in" not in ends or ends == ["in", "in"]:
            continue
        other = ends[1] if ends[0] == "in" else ends[0]
        if words[0][0].lower() == "c":
            to_in[other] = to_in.get(other, 0.0) + spice_number(words[3])
        elif words[0][0].lower() == "x" and "cap_cmim" in (word.lower() for word in words[3:]):
            options = dict(word.lower().split("=", 1) for word in words[4:] if "=" in word)
            size = tuple(round(1e6 * spice_number(options.get(key, "0")), 3) for key in ("w", "l"))
            copies = int(spice_number(options.get("m", "1")))
            mims.setdefault(other, []).extend([size] * copies)
    expected = {DRIVE_NETS[0]: [BASE_UM]}
    expected.update({BIT_NET.format(bit): [UNIT_UM] * 2 ** bit for bit in range(5)})
    for net, sizes in expected.items():
        if mims.get(net) != sizes:
            raise CalError(f"the canceller's MIM on {net} is {mims.get(net)}, not the deck's {sizes[0]} um x {len(sizes)}")
    coupling = {}
    for code in codes:
        nets = list(DRIVE_NETS) + [BIT_NET.format(bit) for bit in range(5) if code >> bit & 1]
        coupling[code] = sum(to_in.get(net, 0.0) for net in nets)
    return coupling


def included_netlist(folder):
    """Text of the files that run.sp includes, in which the integrator is looked for."""
    folder = Path(folder)
    deck = folder / "run.sp"
    if not deck.is_file():
        raise CalError(f"{deck} is missing")
    texts = []
    for line in deck.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            path = Path(words[1].strip("'\""))
            path = path if path.is_absolute() else folder / path
            if not path.is_file():
                raise CalError(f"{path}, included by run.sp, is missing")
            texts.append(path.read_text(errors="replace"))
    return "\n".join(texts)


def figures(lines, cal, coupling):
    signal, dark, zero = lines["signal"], lines["dark"], lines["zero"]
    if not signal["pixel_pc"] > 0:
        raise CalError(f"the signal line carries {signal['pixel_pc']:g} pC, not a positive charge")

    # vcds falls with signal charge
    gain = (dark["vcds_v"] - signal["vcds_v"]) / signal["pixel_pc"]
    if not gain > 0:
        raise CalError(f"VCDS does not fall with signal charge (gain {gain:g} V/pC)")

    mim = np.array([cal[code]["design_pc"] for code in CODES])
    drive = np.array([cal[code]["drive_v"] for code in CODES])
    if not mim[0] > 0 or not np.all(np.diff(mim) > 0):
        raise CalError("the design charge does not rise with the code from above zero")
    if not np.all(drive > 0):
        raise CalError("the canceller drive step is not positive")
    extra = np.array([1e12 * coupling[code] for code in CODES]) * drive
    design = mim + extra
    read = np.array([(zero["vcds_v"] - cal[code]["vcds_v"]) / gain for code in CODES])
    if not np.all(read > 0):
        raise CalError("a calibration line reads a charge against the signal's sign")

    # the signal line must carry the charge of one code
    mismatch = np.abs(read / signal["pixel_pc"] - 1)
    index = int(np.argmin(mismatch))
    if mismatch[index] > SAME_CHARGE:
        raise CalError(f"no calibration code reads the signal line's charge of {signal['pixel_pc']:g} pC")

    result = {"gain_v_per_pc": gain}
    for code, value, expected in zip(CODES, read, design):
        result[f"charge_fc_{code}"] = 1e3 * value
        result[f"design_fc_{code}"] = 1e3 * expected
    result["coupling_pct"] = 100 * extra[index] / mim[index]
    slope, _, deviation = best_line(CODES, read, CODES[0], CODES[-1])
    result["inl_pct"] = 100 * deviation / SPAN_PC
    result["step_fc"] = 1e3 * slope
    result["gain_diff_pct"] = 100 * (read[index] / design[index] - 1)

    # the same code with the panel line cut off IN
    off = lines["cal_off"]
    code = int(round(off["trim"]))
    if code not in CODES:
        raise CalError(f"the line off the panel is at code {code}, not one of {list(CODES)}")
    read_off = (lines["zero_off"]["vcds_v"] - off["vcds_v"]) / gain
    result["offline_diff_pct"] = 100 * (read_off / design[CODES.index(code)] - 1)
    result["return_step_uv"] = 1e6 * max(abs(cal[code]["vcds_v"] - cal[code]["early_v"]) for code in CODES)
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("meas.cal: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        lines, cal = read_lines(Path(folder) / "cal.txt")
        result = figures(lines, cal, array_coupling(included_netlist(folder), CODES))
    except (CalError, InlError) as error:
        print(f"meas.cal: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
