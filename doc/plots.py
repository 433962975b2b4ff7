import argparse
import csv
import io
import json
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from PIL import Image

from meas import inl, noise

CORNER_ORDER = ("tt", "ss_hot", "ss_cold", "ff_cold")
LPF_TAU_US = (0.8, 1.3, 2.8, 3.3)
SIZE_IN = (6.4, 4.0)
DPI = 100
CODES = 1023


class PlotError(Exception):
    pass


def corner_key(name):
    rank = CORNER_ORDER.index(name) if name in CORNER_ORDER else len(CORNER_ORDER)
    return rank, name


def corner_folders(run, bench, files):
    """Every corner folder of one bench, each checked to hold the files."""
    folder = run / "spec" / bench
    if not folder.is_dir():
        raise PlotError(f"{folder} is missing")
    corners = sorted((path for path in folder.iterdir() if path.is_dir()), key=lambda path: corner_key(path.name))
    if not corners:
        raise PlotError(f"{folder} holds no corner")
    for corner in corners:
        for name in files:
            if not (corner / name).is_file():
                raise PlotError(f"{corner / name} is missing")
    return corners


def configuration(run):
    report = run / "report.json"
    if report.is_file():
        return json.loads(report.read_text())["name"]
    return run.name


def netlist_note(run, corner):
    """Which cells of a bench ran as extracted layout and which as schematic."""
    cells = re.findall(r"(?im)^\.subckt\s+(\S+)", (corner / "cells.spice").read_text())
    extracted = [cell for cell in cells if (run / "netlists" / f"{cell}.spice").is_file()]
    schematic = [cell for cell in cells if (run / "netlists" / f"{cell}.schematic.spice").is_file()]
    parts = []
    if extracted:
        parts.append(f"{', '.join(extracted)} extracted")
    if schematic:
        parts.append(f"{', '.join(schematic)} schematic")
    return "; ".join(parts)


def caption(run, corners):
    names = ", ".join(corner.name for corner in corners)
    note = netlist_note(run, corners[0])
    return f"{configuration(run)} at {names}" + (f" ({note})" if note else "")


def new_figure():
    figure, axes = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    axes.grid(True, color="0.85", linewidth=0.6)
    return figure, axes


def render(figure, axes, title, note, path):
    axes.set_title(f"{title}\n{note}", fontsize=8)
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)

    # a 128-colour palette leaves the lines as drawn and the file at about a third of its size
    image = Image.open(buffer).convert("RGB").quantize(colors=128, method=Image.Quantize.MEDIANCUT, dither=Image.Dither.NONE)
    packed = io.BytesIO()
    image.save(packed, format="png", optimize=True)
    return path, packed.getvalue()


def read_sweep(path):
    """{GAIN setting: (charge in pC, code, ovr, unr)}, each sorted by charge."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    columns = ("gain", "charge_pc", "code", "ovr", "unr")
    rows = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or [name.strip() for name in reader.fieldnames] != list(columns):
            raise PlotError(f"{path}: the header must be {','.join(columns)}")
        for number, row in enumerate(reader, 2):
            try:
                gain, code, ovr, unr = (int(row[name]) for name in ("gain", "code", "ovr", "unr"))
                charge = float(row["charge_pc"])
            except (TypeError, ValueError):
                raise PlotError(f"{path}:{number}: not a row of numbers") from None
            if gain not in range(4) or code not in range(CODES + 1) or ovr not in (0, 1) or unr not in (0, 1):
                raise PlotError(f"{path}:{number}: GAIN 0 to 3, a code of 0 to {CODES} and flags of 0 or 1 expected")
            if not np.isfinite(charge):
                raise PlotError(f"{path}:{number}: the charge is not finite")
            rows.setdefault(gain, []).append((charge, code, ovr, unr))
    if not rows:
        raise PlotError(f"{path} holds no conversion")
    sweep = {}
    for gain, values in sorted(rows.items()):
        if len(values) < 2:
            raise PlotError(f"{path}: GAIN {gain} has a single conversion")
        sweep[gain] = tuple(np.array(column) for column in zip(*sorted(values)))
    return sweep


def plot_transfer(sweep_path, out):
    sweep = read_sweep(sweep_path)
    figure, axes = new_figure()
    for gain, (charge, code, ovr, unr) in sweep.items():
        line, = axes.plot(charge, code, linewidth=1.2, label=f"GAIN {gain} (CF {0.5 * 2 ** gain:g} pF)")
        flagged = (ovr == 1) | (unr == 1)
        axes.plot(charge[flagged], code[flagged], "o", markersize=3.5, markerfacecolor="none", color=line.get_color())
    axes.set_xlabel("charge (pC)")
    axes.set_ylabel("code (LSB)")
    axes.set_ylim(-20, CODES + 40)
    axes.legend(fontsize=7, loc="lower right", title="open circles: OVR or UNR set", title_fontsize=7)
    return render(figure, axes, "Transfer of the real-number model", f"from {sweep_path}", out / "transfer.png")


def plot_inl_cds(run, out):
    corners = corner_folders(run, "inl_cds", ("inl_cds.txt", "cells.spice"))
    figure, axes = new_figure()
    for index, corner in enumerate(corners):
        data = inl.read_rows(corner / "inl_cds.txt", ("charge", "vcds"))
        charge, vcds = data["charge"], data["vcds"]
        slope, offset, _ = inl.best_line(charge, vcds, charge.min(), charge.max())
        error = 100.0 * (vcds - (slope * charge + offset)) / inl.CDS_FULL_SCALE_V
        worst = inl.cds(corner)["inl_pct"]
        axes.plot(charge, error, "o-", markersize=3, linewidth=1, color=f"C{index}", label=f"{corner.name}, {worst:.4f} %")
    axes.axhline(0, color="0.4", linewidth=0.6)
    axes.set_xlabel("charge (pC)")
    axes.set_ylabel("INL at VCDS (% of 1.6 V)")
    axes.legend(fontsize=7, title="corner, largest |INL|", title_fontsize=7)
    return render(figure, axes, "INL at the CDS output against the best-fit line, CF 0.5 pF, x1", caption(run, corners),
                out / "inl_cds.png")


def plot_inl_ramp(run, out):
    corners = corner_folders(run, "inl_ramp", ("ramp.dat", "run.sp", "cells.spice"))
    figure, axes = new_figure()
    low, high = (fraction * inl.RAMP_COUNTS for fraction in inl.WINDOW)
    for index, corner in enumerate(corners):
        data = inl.read_rows(corner / "ramp.dat", ("count", "vramp"))
        count, vramp = data["count"], data["vramp"]
        slope, offset, _ = inl.best_line(count, vramp, low, high)
        inside = (count >= low) & (count <= high)
        span = -slope * inl.RAMP_COUNTS
        error = 100.0 * (vramp[inside] - (slope * count[inside] + offset)) / span
        worst = inl.ramp(corner)["inl_pct"]
        axes.plot(count[inside], error, linewidth=1, color=f"C{index}", label=f"{corner.name}, {worst:.4f} %")
    axes.axhline(0, color="0.4", linewidth=0.6)
    axes.set_xlabel("count (20 ns)")
    axes.set_ylabel("INL of VRAMP (% of span)")
    axes.legend(fontsize=7, title="corner, largest |INL|", title_fontsize=7)
    return render(figure, axes, "Ramp INL against the best-fit line over 10 to 90 % of its span", caption(run, corners),
                out / "inl_ramp.png")


def plot_noise(run, out):
    # the runs at the longer lpf settings have folders of their own, plotted by plot_noise_lpf
    corners = [corner for corner in corner_folders(run, "noise", ()) if corner.name in CORNER_ORDER]
    if not corners:
        raise PlotError(f"{run / 'spec' / 'noise'} holds no corner run at the 0.8 us setting")
    for corner in corners:
        for name in ("noise_spectrum.txt", "noise_setup.txt", "cells.spice"):
            if not (corner / name).is_file():
                raise PlotError(f"{corner / name} is missing")
    figure, axes = new_figure()
    periods = set()
    for index, corner in enumerate(corners):
        frequency, density = noise.read_spectrum(corner / "noise_spectrum.txt")
        period = noise.read_setup(corner / "noise_setup.txt")["cds_period"]
        periods.add(period)
        weighted = density * np.sqrt(noise.cds_weight(frequency, period))
        color = f"C{index}"
        axes.loglog(frequency, 1e9 * density, linewidth=1, color=color, label=f"{corner.name}, VCDS")
        axes.loglog(frequency, 1e9 * weighted, linewidth=0.8, linestyle="--", color=color, label=f"{corner.name}, CDS-weighted")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("noise density at VCDS (nV/rtHz)")
    axes.legend(fontsize=6.5, loc="lower left", ncol=2 if len(corners) > 2 else 1)
    spacing = ", ".join(f"{1e6 * period:g}" for period in sorted(periods))
    title = f".noise at VCDS and its CDS weighting 4 sin^2(pi f T), T = {spacing} us"
    return render(figure, axes, title, caption(run, corners), out / "noise.png")


def read_noise_lpf(path):
    """{corner: [enc_e at LPF codes 0 to 3]} from a run's values.csv (rows noise and noise_lpf)."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    found = {}
    with path.open(newline="") as handle:
        for number, row in enumerate(csv.DictReader(handle), 2):
            if row.get("row") not in ("noise", "noise_lpf"):
                continue
            where = (row.get("where") or "").split()
            code = 0
            if len(where) == 2 and where[1].startswith("lpf_code="):
                code = int(float(where[1].split("=", 1)[1]))
            elif len(where) != 1:
                raise PlotError(f"{path}:{number}: unread place {row.get('where')!r}")
            try:
                value = float(row["value"])
            except (TypeError, ValueError):
                raise PlotError(f"{path}:{number}: not a number") from None
            if not np.isfinite(value) or code not in range(4):
                raise PlotError(f"{path}:{number}: a finite figure at LPF code 0 to 3 expected")
            found.setdefault(where[0], {})[code] = value
    noise_by_corner = {}
    for corner, values in found.items():
        if sorted(values) != [0, 1, 2, 3]:
            raise PlotError(f"{path}: {corner} lacks LPF codes {sorted(set(range(4)) - set(values))}")
        noise_by_corner[corner] = [values[code] for code in range(4)]
    if not noise_by_corner:
        raise PlotError(f"{path} holds no noise row")
    return dict(sorted(noise_by_corner.items(), key=lambda item: corner_key(item[0])))


def plot_noise_lpf(run, out):
    noise_by_corner = read_noise_lpf(run / "spec" / "values.csv")
    figure, axes = new_figure()
    for corner, values in noise_by_corner.items():
        axes.plot(LPF_TAU_US, values, "o-", linewidth=1.2, markersize=4, label=corner)
    axes.axhline(2500, color="0.4", linewidth=0.8, linestyle="--")
    axes.set_xlabel("LPF time constant setting (us)")
    axes.set_ylabel("input-referred noise (e- rms)")
    axes.set_ylim(0, 2800)
    axes.legend(fontsize=7, loc="lower left")
    return render(figure, axes, "Noise against the LPF setting, Cdet = 50 pF (dashed: 2500 e- limit)",
                  f"{configuration(run)}, noise rows", out / "noise_lpf.png")


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m doc.plots", description="datasheet plots")
    parser.add_argument("--run", type=Path, default=Path("build/signoff/bulroic"), help="signoff run folder")
    parser.add_argument("--sweep", type=Path, default=Path("build/model/sweep.csv"), help="model sweep")
    parser.add_argument("--out", type=Path, default=Path("doc"), help="folder for the PNGs")
    options = parser.parse_args(argv)
    if not options.out.is_dir():
        print(f"plots: {options.out} is no folder", file=sys.stderr)
        return 1

    # every plot is drawn before any is written, so a missing input leaves the folder as it was
    try:
        plots = [plot_transfer(options.sweep, options.out), plot_inl_cds(options.run, options.out),
                 plot_inl_ramp(options.run, options.out), plot_noise(options.run, options.out),
                 plot_noise_lpf(options.run, options.out)]
        for path, png in plots:
            path.write_bytes(png)
    except (PlotError, inl.InlError, ValueError, OSError, KeyError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    for path, png in plots:
        print(f"{path} {len(png)} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
