"""Input-referred noise of the front end from the .noise runs of benches/noise.sp.

The CDS stage subtracts two samples cds_period apart, so the output density is weighted
by 4 sin^2(pi f T), replaced by its mean of 2 above 20/T where a log sweep cannot follow
the ripple. The two sampling instants that .noise cannot see add kT/C2 and
kT/C1 (C1/C2)^2 at the output.

The OTA's input noise is the sum of the contributions of every MOS device of the
integrator divided by the gain from the source in series with VREF_INT, so the line and
the later stages are left out of it. That run has every CF bank on, because VREF_INT also
drives the plates of idle banks, which at CF = 0.5 pF lowers its gain about 7 % below the
OTA's noise gain. The extracted layout names its devices by number, so
the switches and their inverters are counted as well. They are static while the line
integrates and add well under 1 % of the OTA's own noise power.
"""
import math
import os
import re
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
    if np.any(~np.isfinite(frequency)) or np.any(np.diff(frequency) <= 0) or np.any(~np.isfinite(density)) or np.any(density < 0):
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
        if name not in setup or not (math.isfinite(setup[name]) and setup[name] > 0):
            raise ValueError(f"{path}: no positive {name}")
    return setup


def read_raw(path):
    """Names and rows of an ASCII raw file with real values."""
    lines = open(path).read().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise ValueError(f"{path} is not an ASCII raw file") from None
    names = [line.split()[1] for line in lines[start:start + count]]
    words = " ".join(lines[values:]).split()
    if len(names) != count or len(words) != points * (count + 1):
        raise ValueError(f"{path}: expected {points} points of {count} values")
    rows = []
    for point in range(points):
        chunk = words[point * (count + 1):(point + 1) * (count + 1)]
        if int(chunk[0]) != point:
            raise ValueError(f"{path}: point {point} is out of place")
        rows.append([float(word) for word in chunk[1:]])
    return names, np.array(rows)


def ota_input_noise(names, rows, instance="xint"):
    """(frequency, V/rtHz) of the MOS devices of one integrator, referred to its input."""
    device = re.compile(rf"onoise_\w\.{instance}\.x\w*\.nsg13_hv_[np]mos")
    columns = [index for index, name in enumerate(names) if device.fullmatch(name)]
    if not columns:
        raise ValueError(f"no MOS device of {instance} in the noise run")
    try:
        frequency = rows[:, names.index("frequency")]
        gain = rows[:, names.index("onoise_spectrum")] / rows[:, names.index("inoise_spectrum")]
    except ValueError:
        raise ValueError("the noise run has no frequency or total spectra") from None
    output = np.sqrt(np.sum(rows[:, columns] ** 2, axis=1))
    if np.any(~np.isfinite(gain)) or np.any(gain <= 0):
        raise ValueError("the gain from VREF is not positive")
    return frequency, output / gain


def resistor_noise(names, rows, instance="xlpf"):
    """V/rtHz of the rppd resistors of one instance; the kit's resistor must be noisy."""
    resistor = re.compile(rf"onoise_\w\.{instance}\.xr\w*\.nr1")
    columns = [index for index, name in enumerate(names) if resistor.fullmatch(name)]
    if not columns:
        raise ValueError(f"no rppd resistor of {instance} in the noise run")
    total = np.sqrt(np.sum(rows[:, columns] ** 2, axis=1))
    if not np.all(total > 0):
        raise ValueError(f"the rppd resistors of {instance} make no noise")
    return total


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

    names, rows = read_raw(os.path.join(folder, "ota_noise.raw"))
    frequency, en = ota_input_noise(names, rows)
    lpf = resistor_noise(names, rows)
    print(f"* lpf resistors at VCDS, {frequency[0] / 1e3:g} kHz: {1e9 * lpf[0]:.2f} nV/rtHz")
    for at, value in zip(frequency, en):
        print(f"* ota input noise at {at / 1e3:g} kHz: {1e9 * value:.3f} nV/rtHz")
    print(f"ota_en_nv = {1e9 * en[np.argmax(frequency)]:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
