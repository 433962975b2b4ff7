import numpy as np
import pytest

from meas import cal

HEADER = "line trim pixel_pc design_pc drive_v vcds_v early_v"
BASE_PF = 0.0829
UNIT_PF = 0.01607
DRIVE = 1.2

ARRAY = "XB IN drv cap_cmim l=7.38u w=7.38u\n" + "".join(
    f"XU{bit}_{unit} IN bt{bit} cap_cmim l=3.22u w=3.22u\n" for bit in range(5) for unit in range(2 ** bit))

NETLIST = """* integrator and a neighbour
.subckt integrator AVDD VSS IN OUT FB VREF IB CAN CANB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VPOS VCAL
""" + ARRAY + """Cw1 IN drv 1f
Cw2 drvs IN 0.5e-15
Cw3 IN bt0 0.25f
Cw4 IN
+ bt4 4f
Cw5 IN VSS 100f
Cw6 bt4 VSS 50f
.ends
.subckt cds IN OUT
Cw7 IN drv 9f
.ends
"""

# coupling per code of NETLIST, in farads
COUPLING = {0: 1.5e-15, 8: 1.5e-15, 16: 5.5e-15, 24: 5.5e-15, 31: 5.75e-15}


def mim_pc(code):
    return (BASE_PF + code * UNIT_PF) * DRIVE


def write_run(folder, gain=2.0, cal_gain_pct=0.0, coupling=COUPLING, bumps=None, signal_code=16,
              signal_pc=None, dark=2.19, zero=2.2, steps=None, offline_pct=1.0):
    """cal.txt and run.sp as the deck writes them, for known gains and charges."""
    bumps = bumps or {}
    steps = steps or {}
    rows = [HEADER]
    for code in cal.CODES:
        charge = mim_pc(code) + 1e12 * coupling[code] * DRIVE
        charge = charge * (1 + cal_gain_pct / 100) + bumps.get(code, 0.0)
        held = zero - gain * charge
        rows.append(f"cal {code} 0 {mim_pc(code):.9g} {DRIVE} {held:.9g} {held - steps.get(code, 0.0):.9g}")
    rows.append(f"zero 31 0 0 0 {zero} {zero}")
    rows.append(f"dark 16 0 0 {DRIVE} {dark} {dark}")
    if signal_pc is None:
        signal_pc = (mim_pc(signal_code) + 1e12 * coupling[signal_code] * DRIVE) * (1 + cal_gain_pct / 100)
    held = dark - gain * signal_pc
    rows.append(f"signal 16 {signal_pc:.9g} 0 {DRIVE} {held:.9g} {held:.9g}")
    rows.append(f"zero_off 16 0 0 0 {zero + 0.001} {zero + 0.001}")
    held = zero + 0.001 - gain * (mim_pc(16) + 1e12 * coupling[16] * DRIVE) * (1 + offline_pct / 100)
    rows.append(f"cal_off 16 0 {mim_pc(16):.9g} {DRIVE} {held:.9g} {held:.9g}")
    (folder / "cal.txt").write_text("\n".join(rows) + "\n")
    (folder / "cells.spice").write_text(NETLIST)
    (folder / "run.sp").write_text("* run at tt\n.include cells.spice\n")


def run_figures(folder):
    lines, rows = cal.read_lines(folder / "cal.txt")
    return cal.figures(lines, rows, cal.array_coupling(cal.included_netlist(folder), cal.CODES))


def test_coupling_sums_the_driven_nets_of_each_code():
    coupling = cal.array_coupling(NETLIST, cal.CODES)
    for code in cal.CODES:
        assert coupling[code] == pytest.approx(COUPLING[code], rel=1e-9)


def test_coupling_of_a_netlist_without_parasitics_is_zero():
    netlist = ".subckt integrator IN OUT\n" + ARRAY + ".ends\n"
    assert cal.array_coupling(netlist, cal.CODES) == {code: 0.0 for code in cal.CODES}


@pytest.mark.parametrize("old, new", [
    ("XB IN drv cap_cmim l=7.38u w=7.38u", "XB IN drv cap_cmim l=7.4u w=7.38u"),
    ("XU4_3 IN bt4 cap_cmim l=3.22u w=3.22u", "XU4_3 IN bt3 cap_cmim l=3.22u w=3.22u"),
    ("XU0_0 IN bt0 cap_cmim l=3.22u w=3.22u", "XU0_0 IN bt0 cap_cmim l=3.22u w=3.22u m=2"),
])
def test_an_array_unlike_the_deck_fails(old, new):
    assert old in NETLIST
    with pytest.raises(cal.CalError, match="MIM on"):
        cal.array_coupling(NETLIST.replace(old, new), cal.CODES)


def test_known_charges_read_back(tmp_path):
    write_run(tmp_path, gain=2.0)
    result = run_figures(tmp_path)
    assert result["gain_v_per_pc"] == pytest.approx(2.0, rel=1e-6)
    for code in cal.CODES:
        expected = 1e3 * (mim_pc(code) + 1e12 * COUPLING[code] * DRIVE)
        assert result[f"charge_fc_{code}"] == pytest.approx(expected, rel=1e-6)
        assert result[f"design_fc_{code}"] == pytest.approx(expected, rel=1e-6)
    assert result["charge_fc_0"] == pytest.approx(101.28, abs=0.01)
    assert result["gain_diff_pct"] == pytest.approx(0, abs=1e-4)
    assert result["coupling_pct"] == pytest.approx(100 * 5.5e-15 / (1e-12 * (BASE_PF + 16 * UNIT_PF)), rel=1e-6)


@pytest.mark.parametrize("pct", [1.0, -1.0, 0.3])
def test_gain_difference_keeps_its_sign(tmp_path, pct):
    write_run(tmp_path, cal_gain_pct=pct)
    assert run_figures(tmp_path)["gain_diff_pct"] == pytest.approx(pct, abs=1e-4)


@pytest.mark.parametrize("pct", [1.0, -0.5])
def test_line_off_the_panel_reads_its_own_gain(tmp_path, pct):
    write_run(tmp_path, cal_gain_pct=0.2, offline_pct=pct)
    result = run_figures(tmp_path)
    assert result["offline_diff_pct"] == pytest.approx(pct, abs=1e-4)
    assert result["gain_diff_pct"] == pytest.approx(0.2, abs=1e-4)


def test_gain_difference_is_taken_at_the_code_of_the_signal_charge(tmp_path):
    write_run(tmp_path, bumps={16: 0.004}, signal_code=8)
    assert run_figures(tmp_path)["gain_diff_pct"] == pytest.approx(0, abs=1e-4)
    write_run(tmp_path, bumps={8: 0.004}, signal_code=16)
    assert run_figures(tmp_path)["gain_diff_pct"] == pytest.approx(0, abs=1e-4)


@pytest.mark.parametrize("bump", [0.006, -0.006])
def test_inl_of_one_bumped_code(tmp_path, bump):
    # a bump at code 16 keeps 1 - 1/5 - (16 - 15.8)^2 / 608.8 of itself against the fitted line
    coupling = {code: 0.0 for code in cal.CODES}
    write_run(tmp_path, coupling=coupling, bumps={16: bump}, signal_code=8)
    expected = 100 * abs(bump) * (1 - 0.2 - 0.04 / 608.8) / cal.SPAN_PC
    assert run_figures(tmp_path)["inl_pct"] == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("bumps", [{8: 0.003, 24: -0.001}, {8: -0.001, 24: 0.003}])
def test_inl_takes_the_larger_bump_in_either_order(tmp_path, bumps):
    coupling = {code: 0.0 for code in cal.CODES}
    write_run(tmp_path, coupling=coupling, bumps=bumps, signal_code=16)
    assert 0.35 < run_figures(tmp_path)["inl_pct"] < 0.5


@pytest.mark.parametrize("steps", [{0: 2e-4, 31: -5e-4}, {0: -5e-4, 31: 2e-4}])
def test_return_step_takes_the_larger_in_either_order(tmp_path, steps):
    write_run(tmp_path, steps=steps)
    assert run_figures(tmp_path)["return_step_uv"] == pytest.approx(500, rel=1e-3)


def test_signal_of_the_wrong_sign_fails(tmp_path):
    write_run(tmp_path, gain=-2.0)
    with pytest.raises(cal.CalError, match="does not fall"):
        run_figures(tmp_path)


def test_calibration_of_the_wrong_sign_fails(tmp_path):
    write_run(tmp_path)
    text = (tmp_path / "cal.txt").read_text().replace("zero 31 0 0 0 2.2 2.2", "zero 31 0 0 0 0.5 0.5")
    (tmp_path / "cal.txt").write_text(text)
    with pytest.raises(cal.CalError, match="against the signal's sign"):
        run_figures(tmp_path)


def test_signal_charge_of_no_code_fails(tmp_path):
    write_run(tmp_path, signal_pc=0.3)
    with pytest.raises(cal.CalError, match="no calibration code"):
        run_figures(tmp_path)


@pytest.mark.parametrize("edit", [
    lambda text: "",
    lambda text: text.replace(HEADER, "line trim vcds_v"),
    lambda text: text.replace("zero 31", "none 31"),
    lambda text: text.replace("cal 24 ", "cal 16 "),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("dark")),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("zero_off")),
    lambda text: text.replace("cal_off 16", "cal_off 15"),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("cal 8 ")),
    lambda text: text.replace(" 2.19 2.19", " 2.19 nan"),
    lambda text: text.replace(" 2.19 2.19", " 2.19 x"),
    lambda text: text.replace(" 2.19 2.19", " 2.19"),
])
def test_garbled_table_fails(tmp_path, edit):
    write_run(tmp_path)
    path = tmp_path / "cal.txt"
    path.write_text(edit(path.read_text()))
    with pytest.raises(cal.CalError):
        run_figures(tmp_path)


def test_missing_files_fail(tmp_path):
    with pytest.raises(cal.CalError):
        cal.read_lines(tmp_path / "cal.txt")
    with pytest.raises(cal.CalError):
        cal.included_netlist(tmp_path)
    (tmp_path / "run.sp").write_text(".include cells.spice\n")
    with pytest.raises(cal.CalError, match="missing"):
        cal.included_netlist(tmp_path)
    with pytest.raises(cal.CalError, match="no subcircuit integrator"):
        cal.array_coupling(".subckt cds IN OUT\n.ends\n", cal.CODES)


def test_main_prints_figures_and_fails_on_garbage(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_run(tmp_path, cal_gain_pct=1.0)
    assert cal.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["gain_diff_pct"]) == pytest.approx(1.0, abs=1e-3)
    (tmp_path / "cal.txt").write_text(HEADER + "\n")
    assert cal.main() == 1
    monkeypatch.delenv("SIGNOFF_DIR")
    assert cal.main() == 1
