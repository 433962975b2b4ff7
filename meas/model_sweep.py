"""Transfer curve of the real-number model at every gain and at every LPF code, and its INL.

    python3 -m meas.model_sweep PARAMS [FOLDER]

PARAMS is a model parameter file. FOLDER (build/model unless given) receives sweep.csv and
sweep_inl.txt for the gains at LPF code 00, and sweep_lpf.csv and sweep_lpf_inl.txt for the LPF
codes at GAIN 0. The INL is the largest deviation of code against charge from the best-fit line
over 10 to 90 % of each gain's coded range, in % of the 1023-code full scale. Lines that read
OVR or UNR lie outside the coded range and are left out of the fit.
"""

import csv
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from meas import channel_model
from meas.inl import InlError, best_line

CHARGES_PC = tuple(round(0.02 * step, 6) for step in range(41))
GAINS = (0, 1, 2, 3)
LPF_CODES = (0, 1, 2, 3)
CDSG = 0
TRIM = 16
FULL_SCALE_CODES = 1023
WINDOW = (0.1, 0.9)
COLUMNS = ("gain", "charge_pc", "code", "ovr", "unr")
LPF_COLUMNS = ("lpf", "charge_pc", "code", "ovr", "unr")


def sweep_lines(gain, charges=CHARGES_PC, lpf=0):
    return [{"charge_pc": charge, "gain": gain, "cdsg": CDSG, "trim": TRIM, "lpf": lpf} for charge in charges]


def gain_inl(charges, codes, ovr, unr):
    """INL in % of full scale over 10 to 90 % of the coded range, with the fit's extent."""
    charges, codes = np.asarray(charges, dtype=float), np.asarray(codes, dtype=float)
    coded = ~(np.asarray(ovr, dtype=bool) | np.asarray(unr, dtype=bool))
    if np.count_nonzero(coded) < 3:
        raise InlError(f"only {np.count_nonzero(coded)} lines lie inside the coded range")
    charges, codes = charges[coded], codes[coded]
    if np.any(np.diff(codes[np.argsort(charges)]) < 0):
        raise InlError("the code falls with charge")
    low, high = codes.min(), codes.max()
    bottom, top = low + WINDOW[0] * (high - low), low + WINDOW[1] * (high - low)
    inside = (codes >= bottom) & (codes <= top)
    if np.count_nonzero(inside) < 3:
        raise InlError(f"fewer than 3 lines read between codes {bottom:g} and {top:g}")
    slope, _, deviation = best_line(charges, codes, charges[inside].min(), charges[inside].max())
    if not slope > 0:
        raise InlError(f"the code does not rise with charge (slope {slope:g} codes/pC)")
    return {
        "inl_pct": 100.0 * deviation / FULL_SCALE_CODES,
        "points": int(np.count_nonzero(inside)),
        "code_low": float(bottom),
        "code_high": float(top),
        "codes_per_pc": float(slope),
    }


def inl_figures(rows, gains=GAINS, key="gain"):
    """INL of each gain (or of each value of key) from rows of sweep.csv, as dicts with the COLUMNS keys."""
    figures = {}
    for gain in gains:
        mine = [row for row in rows if row[key] == gain]
        if not mine:
            raise InlError(f"the sweep holds no line at {key} {gain}")
        figures[gain] = gain_inl(*([row[key] for row in mine] for key in ("charge_pc", "code", "ovr", "unr")))
    return figures


def write_csv(path, rows, columns=COLUMNS):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: row[key] for key in columns})


def write_inl(path, figures, key="gain"):
    rows = [f"{key} inl_pct_fs fit_points code_low code_high codes_per_pc"]
    for gain, figure in figures.items():
        rows.append(f"{gain} {figure['inl_pct']:.4f} {figure['points']} {figure['code_low']:.1f} "
                    f"{figure['code_high']:.1f} {figure['codes_per_pc']:.2f}")
    Path(path).write_text("\n".join(rows) + "\n")


def sweep(params_path, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    params = channel_model.read_params(params_path)

    # one simulation a gain or LPF code, side by side; the gain-0 curve is the one of LPF code 00
    def run(setting):
        gain, lpf = setting
        lines = sweep_lines(gain, lpf=lpf)
        results = channel_model.run_lines(params, lines, folder / "sweep" / f"gain{gain}_lpf{lpf}")
        return [{"gain": gain, "lpf": lpf, "charge_pc": line["charge_pc"], "code": result["code"],
                 "ovr": result["ovr"], "unr": result["unr"]} for line, result in zip(lines, results)]

    settings = [(gain, 0) for gain in GAINS] + [(0, lpf) for lpf in LPF_CODES if lpf]
    with ThreadPoolExecutor(max_workers=len(GAINS)) as pool:
        rows = [row for rows in pool.map(run, settings) for row in rows]
    gain_rows = [row for row in rows if row["lpf"] == 0]
    lpf_rows = [row for row in rows if row["gain"] == 0]
    write_csv(folder / "sweep.csv", gain_rows)
    write_csv(folder / "sweep_lpf.csv", lpf_rows, LPF_COLUMNS)
    figures = inl_figures(gain_rows)
    lpf_figures = inl_figures(lpf_rows, LPF_CODES, key="lpf")
    write_inl(folder / "sweep_inl.txt", figures)
    write_inl(folder / "sweep_lpf_inl.txt", lpf_figures, key="lpf")
    return figures, lpf_figures


def main(argv):
    if len(argv) not in (1, 2):
        print("usage: python3 -m meas.model_sweep PARAMS [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) == 2 else "build/model"
    try:
        figures, lpf_figures = sweep(argv[0], folder)
    except (InlError, ValueError, RuntimeError, OSError) as error:
        print(f"meas.model_sweep: {error}", file=sys.stderr)
        return 1
    for gain, figure in figures.items():
        print(f"inl_gain{gain}_pct = {figure['inl_pct']:.4f}")
    for lpf, figure in lpf_figures.items():
        print(f"inl_lpf{lpf}_pct = {figure['inl_pct']:.4f} at {figure['codes_per_pc']:.2f} codes/pC")
    print(f"inl_max_pct = {max(figure['inl_pct'] for figure in figures.values()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
