"""Integral nonlinearity against the best-fit line, for the ramp and for the CDS output.

    python3 -m meas.inl ramp    reads ramp.dat (count, vramp) and the deck run.sp in $SIGNOFF_DIR
    python3 -m meas.inl cds     reads inl_cds.txt (charge in pC, VCDS) in $SIGNOFF_DIR

The line is fitted by least squares over 10 to 90 % of the range, and the INL is the largest
deviation from it inside that window, in % of the full scale: the ramp's span over 1023 counts,
or 1.6 V at the CDS output. The ramp rises, and it also gets its slope against IBIAS / (32 Cramp)
and its start, taken from the fitted line at count 0, against VRAMP0. The comparator decides at one
level, so the step below VRAMP0 at the release is the pedestal.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

RAMP_COUNTS = 1023
RAMP_DIVIDER = 32
CDS_FULL_SCALE_V = 1.6
CDS_CHARGES = 9
WINDOW = (0.1, 0.9)

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", re.I)


class InlError(Exception):
    pass


def best_line(x, y, low, high):
    """Slope, offset and largest absolute deviation of the least-squares line over low <= x <= high."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise InlError(f"x and y must be 1-D and of one length, not {x.shape} and {y.shape}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise InlError("x or y holds values that are not finite")
    if not low < high:
        raise InlError(f"the fit window {low:g} to {high:g} is empty")
    inside = (x >= low) & (x <= high)
    if np.count_nonzero(inside) < 3:
        raise InlError(f"fewer than 3 points lie in the fit window {low:g} to {high:g}")
    xs, ys = x[inside], y[inside]
    slope, offset = np.polyfit(xs, ys, 1)
    deviation = ys - (slope * xs + offset)
    return float(slope), float(offset), float(np.max(np.abs(deviation)))


def inl_pct(x, y, low, high, full_scale):
    """Largest deviation from the best-fit line over the window, in % of full_scale."""
    if not full_scale > 0:
        raise InlError(f"full scale must be positive, not {full_scale}")
    return 100.0 * best_line(x, y, low, high)[2] / full_scale


def spice_number(word):
    match = NUMBER.fullmatch(word.strip())
    if not match:
        raise InlError(f"'{word}' is not a number")
    scale = SUFFIXES[match[2].lower()] if match[2] else 1.0
    return float(match[1]) * scale


def read_params(path, names):
    """Values of the named .param lines of a deck; the last definition wins."""
    path = Path(path)
    if not path.is_file():
        raise InlError(f"{path} is missing")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        if not line.lower().startswith(".param"):
            continue
        for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line[len(".param"):]):
            if name.lower() in names:
                found[name.lower()] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise InlError(f"{path} sets no .param {', '.join(missing)}")
    return {name: spice_number(found[name]) for name in names}


def read_rows(path, columns):
    """Rows of numbers, with an optional header line of names first."""
    path = Path(path)
    if not path.is_file():
        raise InlError(f"{path} is missing")
    header, rows = None, []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            if header is None and not rows:
                header = [word.lower() for word in words]
                continue
            raise InlError(f"{path}:{number}: not a row of numbers") from None
        if len(values) != len(header or values) or rows and len(values) != len(rows[0]):
            raise InlError(f"{path}:{number}: {len(values)} columns, unlike the rows before")
        rows.append(values)
    if not rows:
        raise InlError(f"{path} holds no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise InlError(f"{path} holds values that are not finite")
    if header is None:
        if data.shape[1] != len(columns):
            raise InlError(f"{path}: {data.shape[1]} columns, expected {len(columns)}")
        return {name: data[:, index] for index, name in enumerate(columns)}
    missing = [name for name in columns if name not in header]
    if missing:
        raise InlError(f"{path} has no column {', '.join(missing)}")
    return {name: data[:, header.index(name)] for name in columns}


def ramp(folder):
    folder = Path(folder)
    data = read_rows(folder / "ramp.dat", ("count", "vramp"))
    params = read_params(folder / "run.sp", ("cramp", "ibias", "tcount", "vramp0_level"))
    count, vramp = data["count"], data["vramp"]
    if len(count) != RAMP_COUNTS + 1 or not np.allclose(count, np.arange(RAMP_COUNTS + 1), atol=1e-6):
        raise InlError(f"ramp.dat must hold counts 0 to {RAMP_COUNTS}, one a row")
    slope, start, deviation = best_line(count, vramp, WINDOW[0] * RAMP_COUNTS, WINDOW[1] * RAMP_COUNTS)
    if not slope > 0:
        raise InlError(f"the ramp does not rise (slope {slope:g} V per count)")
    span = slope * RAMP_COUNTS
    ideal = params["ibias"] / RAMP_DIVIDER / params["cramp"] * params["tcount"]
    step = params["vramp0_level"] - start
    return {
        "inl_pct": 100.0 * deviation / span,
        "slope_mv_per_count": 1e3 * slope,
        "slope_err_pct": 100.0 * (slope / ideal - 1.0),
        "release_step_mv": 1e3 * step,
        "pedestal_mv": 1e3 * step,
        "pedestal_codes": step / slope,
    }


def cds(folder):
    data = read_rows(Path(folder) / "inl_cds.txt", ("charge", "vcds"))
    charge, vcds = data["charge"], data["vcds"]
    if len(charge) != CDS_CHARGES:
        raise InlError(f"inl_cds.txt holds {len(charge)} charges, expected {CDS_CHARGES}")
    slope, _, deviation = best_line(charge, vcds, charge.min(), charge.max())
    if not slope < 0:
        raise InlError(f"VCDS does not fall with charge (slope {slope:g} V/pC)")
    return {
        "inl_pct": 100.0 * deviation / CDS_FULL_SCALE_V,
        "gain_v_per_pc": abs(slope),
    }


def main(argv):
    modes = {"ramp": ramp, "cds": cds}
    if len(argv) != 1 or argv[0] not in modes:
        print("usage: python3 -m meas.inl ramp|cds", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("meas.inl: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        figures = modes[argv[0]](folder)
    except InlError as error:
        print(f"meas.inl {argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
