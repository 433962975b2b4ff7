import math
import subprocess
import sys

import numpy as np
import pytest

from meas.noise import cds_weight, electrons, sampled_variance, weighted_variance


def one_pole(fc, s0, points=4000):
    frequency = np.logspace(1, 10, points)
    return frequency, s0 / np.sqrt(1 + (frequency / fc) ** 2)


def test_white_one_pole_known_answer():
    # a long CDS period averages the weight to 2, so the variance is 2 * s0^2 * pi/2 * fc
    fc, s0 = 200e3, 1e-6
    frequency, density = one_pole(fc, s0)
    variance = weighted_variance(frequency, density, 1e-3)
    assert variance == pytest.approx(2 * s0 ** 2 * math.pi / 2 * fc, rel=0.02)


def test_short_period_rejects_low_frequency():
    # noise far below 1/T is cancelled by the double sample
    frequency = np.logspace(1, 6, 3000)
    density = np.where(frequency < 1e3, 1e-6, 1e-12)
    slow = weighted_variance(frequency, density, 23e-6)
    unweighted = 1e-12 * 1e3
    assert slow < 0.02 * unweighted
    assert slow > 0.001 * unweighted


def test_weight_shape():
    period = 23e-6
    assert cds_weight(np.array([0.5 / period]), period)[0] == pytest.approx(4.0)
    assert cds_weight(np.array([1.0 / period]), period)[0] == pytest.approx(0.0, abs=1e-12)
    assert cds_weight(np.array([100 / period]), period)[0] == 2.0


def test_sampled_ktc_gain_one_and_eight():
    kt = 1.380649e-23 * 300.15
    assert sampled_variance(2e-12, 2e-12, 27) == pytest.approx(2 * kt / 2e-12)
    assert sampled_variance(2e-12, 0.25e-12, 27) == pytest.approx(kt / 0.25e-12 + kt / 2e-12 * 64)


def test_electrons_scale():
    # 1 mV rms at 2 V/pC is 0.5 fC, 3121 electrons
    assert electrons(1e-6, 2e12) == pytest.approx(3120.9, rel=1e-3)
    assert electrons(1e-6, 4e12) == pytest.approx(1560.5, rel=1e-3)


def test_garbled_spectrum_fails():
    frequency = np.logspace(2, 8, 50)
    with pytest.raises(ValueError):
        weighted_variance(frequency[::-1], np.ones(50) * 1e-8, 23e-6)
    with pytest.raises(ValueError):
        weighted_variance(frequency, np.full(50, np.nan), 23e-6)
    with pytest.raises(ValueError):
        weighted_variance(frequency[:3], np.ones(3), 23e-6)


def run(folder):
    return subprocess.run([sys.executable, "-m", "meas.noise"],
                          env={"SIGNOFF_DIR": str(folder), "SIGNOFF_TEMP": "27", "PATH": ""},
                          capture_output=True, text=True)


def test_end_to_end_and_missing_setup(tmp_path):
    frequency, density = one_pole(1e5, 20e-9)
    np.savetxt(tmp_path / "noise_spectrum.txt", np.column_stack([frequency, density]))
    result = run(tmp_path)
    assert result.returncode != 0
    (tmp_path / "noise_setup.txt").write_text("charge_gain 2e12\ncds_period 23e-6\nc1 2e-12\nc2 2e-12\n")
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    expected_v2 = 2 * (20e-9) ** 2 * math.pi / 2 * 1e5 + sampled_variance(2e-12, 2e-12, 27)
    enc = float(result.stdout.split("enc_e = ")[1].split()[0])
    assert enc == pytest.approx(electrons(expected_v2, 2e12), rel=0.03)


def test_zero_gain_fails(tmp_path):
    frequency, density = one_pole(1e5, 20e-9)
    np.savetxt(tmp_path / "noise_spectrum.txt", np.column_stack([frequency, density]))
    (tmp_path / "noise_setup.txt").write_text("charge_gain 0\ncds_period 23e-6\nc1 2e-12\nc2 2e-12\n")
    assert run(tmp_path).returncode != 0
