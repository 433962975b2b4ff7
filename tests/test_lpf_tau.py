import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# An ideal one-pole stand-in for the lpf cell. The settings take 0.8, 1.3, 2.8 and 3.3 us into
# 3 pF, scaled by a corner factor, and the trim takes (base + code) / (base + 4) of that.
STAND_IN = """
.param vdd=3.3
.subckt cap_cmim top bottom w=1u l=1u
c1 top bottom {1.5e-3 * w * l}
.ends
.subckt lpf avdd vss in out vref rst rstb lpf0 lpf0b lpf1 lpf1b lpft0 lpft0b lpft1 lpft1b lpft2 lpft2b
+ scale=1 base=8
.param half={1.65}
bstring in out i = (v(in) - v(out)) / ({scale} * (0.8 + (v(lpf0) > {half} ? 0.5 : 0) + (v(lpf1) > {half} ? 2.0 : 0))
+ / 3e-12 * 1e-6 * ({base} + (v(lpft2) > {half} ? 4 : 0) + (v(lpft1) > {half} ? 2 : 0) + (v(lpft0) > {half} ? 1 : 0))
+ / ({base} + 4))
cout out vss 1.003p
.ends
"""

SETTING_US = [0.8, 1.3, 2.8, 3.3]


def run_bench(tmp_path, setting=0, scale=1.0, base=8, stand_in=True):
    assert shutil.which("ngspice"), "ngspice is needed for this test"
    body = (ROOT / "benches" / "lpf_tau.sp").read_text()
    title, rest = body.split("\n", 1)
    cells = STAND_IN.replace("scale=1 base=8", f"scale={scale} base={base}") if stand_in else ""
    rest = rest.replace(".param lpf_code=0", f".param lpf_code={setting}")
    (tmp_path / "bench.sp").write_text(f"{title}\n{cells}\n{rest}")
    done = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    log = done.stdout + done.stderr
    figures = {name: float(value) for name, value in re.findall(r"^(\w+)\s+=\s+(\S+)$", log, re.MULTILINE)}
    return figures, log.count("No. of Data Rows")


def expected_tau(setting, scale, code, base=8):
    return SETTING_US[setting] * scale * (base + code) / (base + 4)


@pytest.mark.parametrize("scale, code, runs", [(1.0, 4, 3), (1.2, 2, 4), (0.8, 7, 3)])
def test_code_of_a_known_corner(tmp_path, scale, code, runs):
    figures, transients = run_bench(tmp_path, setting=0, scale=scale)
    assert figures["lpft_code"] == code
    assert figures["tau_nominal_us"] == pytest.approx(0.8 * scale, rel=5e-3)
    assert figures["tau_us"] == pytest.approx(0.8, rel=5e-3)
    # the search runs, then the asked setting at its code and at the nominal code
    assert transients == runs + 2


@pytest.mark.parametrize("setting", [1, 3])
def test_every_setting_takes_the_code_of_the_0p8_setting(tmp_path, setting):
    figures, _ = run_bench(tmp_path, setting=setting, scale=1.2)
    assert figures["lpft_code"] == 2
    assert figures["tau_nominal_us"] == pytest.approx(0.96, rel=5e-3)
    assert figures["tau_us"] == pytest.approx(expected_tau(setting, 1.2, 2), rel=5e-3)
    assert figures["tau_untrimmed_us"] == pytest.approx(expected_tau(setting, 1.2, 4), rel=5e-3)


@pytest.mark.parametrize("offset", [1.03, 0.97])
def test_nearest_code_from_above_and_below(tmp_path, offset):
    figures, _ = run_bench(tmp_path, scale=1.2 * offset)
    assert figures["lpft_code"] == 2
    assert figures["tau_us"] == pytest.approx(0.8 * offset, rel=5e-3)


def test_search_walks_past_a_wrong_guess(tmp_path):
    # half steps: the guess from twelfths lands on 3, and the nearest code is 2
    figures, transients = run_bench(tmp_path, scale=1.1, base=20)
    assert figures["lpft_code"] == 2
    assert figures["tau_us"] == pytest.approx(expected_tau(0, 1.1, 2, base=20), rel=5e-3)
    assert transients == 6


def test_out_of_range_stops_at_the_end_code(tmp_path):
    figures, _ = run_bench(tmp_path, scale=0.6)
    assert figures["lpft_code"] == 7
    assert figures["tau_us"] == pytest.approx(0.6, rel=5e-3)


def test_no_crossing_prints_no_figure(tmp_path):
    figures, _ = run_bench(tmp_path, scale=1e3)
    assert "tau_us" not in figures
    assert "tau_untrimmed_us" not in figures
    assert "lpft_code" not in figures


def test_missing_cell_prints_no_figure(tmp_path):
    figures, _ = run_bench(tmp_path, stand_in=False)
    assert "tau_us" not in figures
    assert "tau_untrimmed_us" not in figures
