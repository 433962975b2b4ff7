import pytest

from meas.gain_drift import drift_pct, expand, header_at, read_figure

HEADER = "* ss\n.lib models mos_ss\n.temp -20\n.param vdd=3.0\n.param vddl=1.08\n"


def test_drift_sign_and_size():
    assert drift_pct(1306.0, 1280.0) == pytest.approx(2.03125)
    assert drift_pct(1280.0, 1306.0) == pytest.approx(-1.99081, rel=1e-4)
    assert drift_pct(1280.0, 1280.0) == 0.0


def test_drift_rejects_zero():
    with pytest.raises(ValueError):
        drift_pct(1280.0, 0.0)
    with pytest.raises(ValueError):
        drift_pct(-5.0, 1280.0)


def test_header_reference_condition():
    text = header_at(HEADER, 27, 3.3)
    assert ".temp 27\n" in text
    assert ".param vdd=3.3\n" in text
    assert ".param vddl=1.08" in text
    assert "-20" not in text


def test_header_without_temp_fails():
    with pytest.raises(ValueError):
        header_at(".param vdd=3.0\n", 27, 3.3)


def test_read_figure(tmp_path):
    path = tmp_path / "gain_step.txt"
    path.write_text("charge_gain_v_per_pc 2.004\n")
    assert read_figure(path, "charge_gain_v_per_pc") == 2.004
    path.write_text("counts_per_volt 640\n")
    with pytest.raises(ValueError):
        read_figure(path, "charge_gain_v_per_pc")
    path.write_text("charge_gain_v_per_pc -2\n")
    with pytest.raises(ValueError):
        read_figure(path, "charge_gain_v_per_pc")
    with pytest.raises(OSError):
        read_figure(tmp_path / "missing.txt", "charge_gain_v_per_pc")


def test_expand_puts_includes_in_line(tmp_path):
    (tmp_path / "models").mkdir()
    (tmp_path / "models" / "panel.spice").write_text(".subckt panel_line IN FAR\n.ends\n")
    (tmp_path / "harness.spice").write_text(".include $ROOT/models/panel.spice\nvavdd avdd 0 {vdd}\n")
    text = expand("title\n.include $ROOT/harness.spice\n.end\n", str(tmp_path))
    assert text.splitlines() == ["title", ".subckt panel_line IN FAR", ".ends", "vavdd avdd 0 {vdd}", ".end"]


def test_expand_fails_on_a_missing_include(tmp_path):
    with pytest.raises(OSError):
        expand(".include $ROOT/missing.spice\n", str(tmp_path))
