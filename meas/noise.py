"""Input-referred noise of the front end from a .noise run.

The deck writes into $SIGNOFF_DIR:
- noise_spectrum.txt, wrdata of onoise_spectrum at VCDS (frequency, V/rtHz);
- noise_setup.txt, lines "name value": charge_gain (V/C at VCDS), cds_period (s),
  c1 and c2 (F) of the CDS stage.

The CDS stage takes the difference of two samples cds_period apart, so the output noise
density is weighted by |1 - exp(-j 2 pi f T)|^2 = 4 sin^2(pi f T). Above 20/T the weight is
replaced by its mean of 2, because a log sweep cannot follow the ripple there. The two
sampling instants that .noise cannot see (S1 opening across C2, SIN opening on C1) add
kT/C2 and kT/C1 (C1/C2)^2 at the output.
"""
import math
import os
import sys

import numpy as np

ELECTRON = 1.602176634e-19
BOLTZMANN = 1.380649e-23


def cds_weight(frequency, period):
    weight = 4.0 * np.sin(np.pi * frequency * period) ** 2
    return np.where(frequency * period > 20.0, 2.0, weight)


def weighted_variance(frequency, density, period):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 10 or frequency.shape != density.shape:
        raise ValueError("too few noise points")
    if np.any(np.diff(frequency) <= 0) or np.any(~np.isfinite(density)) or np.any(density < 0):
        raise ValueError("noise spectrum is not a rising, finite, positive sweep")
    integrand = density ** 2 * cds_weight(frequency, period)
    return float(np.trapezoid(integrand, frequency))


def sampled_variance(c1, c2, temp_c):
    kt = BOLTZMANN * (temp_c + 273.15)
    return kt / c2 + kt / c1 * (c1 / c2) ** 2


def read_spectrum(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < 2:
        raise ValueError(f"{path}: expected frequency and density columns")
    return data[:, 0], data[:, 1]


def read_setup(path):
    setup = {}
    with open(path) as handle:
        for row in handle:
            fields = row.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise ValueError(f"unparsed line in {path}: {row.strip()}")
            setup[fields[0]] = float(fields[1])
    for name in ("charge_gain", "cds_period", "c1", "c2"):
        if name not in setup or not setup[name] > 0:
            raise ValueError(f"{path}: no positive {name}")
    return setup


def electrons(variance_v2, charge_gain):
    return math.sqrt(variance_v2) / charge_gain / ELECTRON


def main():
    folder = os.environ["SIGNOFF_DIR"]
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    frequency, density = read_spectrum(os.path.join(folder, "noise_spectrum.txt"))
    setup = read_setup(os.path.join(folder, "noise_setup.txt"))

    continuous = weighted_variance(frequency, density, setup["cds_period"])
    sampled = sampled_variance(setup["c1"], setup["c2"], temp_c)
    gain = setup["charge_gain"]

    print(f"enc_e = {electrons(continuous + sampled, gain):.1f}")
    print(f"enc_continuous_e = {electrons(continuous, gain):.1f}")
    print(f"enc_sampled_e = {electrons(sampled, gain):.1f}")
    print(f"vcds_rms_uv = {1e6 * math.sqrt(continuous + sampled):.2f}")
    print(f"charge_gain_v_per_pc = {gain * 1e-12:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
