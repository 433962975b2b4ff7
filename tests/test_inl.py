import numpy as np
import pytest

from meas import inl

RAMP_DECK = """bulroic ramp linearity
.param cramp=4p ibias=10u tcount=20n vramp0_level=0.65 vref_cds=2.20
.param t_release=4u t_edge=3n
"""


def write_ramp(folder, vramp, deck=RAMP_DECK):
    count = np.arange(len(vramp))
    rows = ["count vramp"] + [f"{c:d} {v:.9f}" for c, v in zip(count, vramp)]
    (folder / "ramp.dat").write_text("\n".join(rows) + "\n")
    (folder / "run.sp").write_text(deck)


def write_cds(folder, charge, vcds):
    rows = ["charge vcds"] + [f"{q:g} {v:.9f}" for q, v in zip(charge, vcds)]
    (folder / "inl_cds.txt").write_text("\n".join(rows) + "\n")


def test_best_line_recovers_slope_and_bow():
    x = np.linspace(0, 10, 101)
    slope, offset, deviation = inl.best_line(x, 3 - 0.5 * x, 0, 10)
    assert slope == pytest.approx(-0.5)
    assert offset == pytest.approx(3)
    assert deviation == pytest.approx(0, abs=1e-12)

    # a parabola's worst deviation from its least-squares line over [0, 1] is 1/6 of its bow
    x = np.linspace(0, 1, 2001)
    assert inl.best_line(x, x * x, 0, 1)[2] == pytest.approx(1 / 6, rel=1e-3)


@pytest.mark.parametrize("bumps", [(0.004, -0.001), (-0.001, 0.004), (-0.004, 0.001), (0.001, -0.004)])
def test_best_line_takes_the_larger_bump_in_either_order(bumps):
    x = np.linspace(0, 100, 101)
    y = 2.0 - 0.01 * x
    y[30] += bumps[0]
    y[70] += bumps[1]
    deviation = inl.best_line(x, y, 0, 100)[2]
    assert 0.0038 < deviation < 0.0041


def test_best_line_keeps_to_its_window():
    x = np.linspace(0, 100, 101)
    y = -0.01 * x
    y[5] += 1.0
    assert inl.best_line(x, y, 10, 90)[2] == pytest.approx(0, abs=1e-12)


def test_best_line_rejects_bad_input():
    with pytest.raises(inl.InlError):
        inl.best_line([0, 1, 2], [0, 1], 0, 2)
    with pytest.raises(inl.InlError):
        inl.best_line([0, 1, 2, 3], [0, 1, np.nan, 3], 0, 3)
    with pytest.raises(inl.InlError):
        inl.best_line([0, 1, 2, 3], [0, 1, 2, 3], 2, 2)
    with pytest.raises(inl.InlError):
        inl.inl_pct([0, 1, 2, 3], [0, 1, 2, 3], 0, 3, 0)


def test_ramp_figures(tmp_path):
    count = np.arange(1024)
    ideal = 10e-6 / 32 / 4e-12 * 20e-9
    slope = 1.01 * ideal
    vramp = 0.65 - 0.049 + slope * count + 0.4e-3 * np.sin(np.pi * count / 1023)
    write_ramp(tmp_path, vramp)
    figures = inl.ramp(tmp_path)
    assert figures["slope_mv_per_count"] == pytest.approx(1e3 * slope, rel=1e-3)
    assert figures["slope_err_pct"] == pytest.approx(1.0, abs=0.05)
    assert 0.01 < figures["inl_pct"] < 0.03
    # the bow lifts the fitted line by about 0.3 mV
    assert figures["release_step_mv"] == pytest.approx(49.0, abs=0.4)
    assert figures["pedestal_mv"] == pytest.approx(49.0, abs=0.4)
    assert figures["pedestal_codes"] == pytest.approx(figures["pedestal_mv"] / figures["slope_mv_per_count"])


def test_ramp_scales_with_the_span(tmp_path):
    count = np.arange(1024)
    bow = 0.4e-3 * np.sin(np.pi * count / 1023)
    write_ramp(tmp_path, 0.6 + 1.5625e-3 * count + bow)
    full = inl.ramp(tmp_path)["inl_pct"]
    write_ramp(tmp_path, 0.6 + 0.78125e-3 * count + bow)
    half = inl.ramp(tmp_path)["inl_pct"]
    assert half == pytest.approx(2 * full, rel=1e-3)


def test_ramp_rejects_a_falling_ramp(tmp_path):
    write_ramp(tmp_path, 2.25 - 1.5625e-3 * np.arange(1024))
    with pytest.raises(inl.InlError):
        inl.ramp(tmp_path)


def test_ramp_rejects_missing_and_garbled_input(tmp_path):
    with pytest.raises(inl.InlError):
        inl.ramp(tmp_path)
    write_ramp(tmp_path, 0.6 + 1.5625e-3 * np.arange(1000))
    with pytest.raises(inl.InlError):
        inl.ramp(tmp_path)
    write_ramp(tmp_path, 0.6 + 1.5625e-3 * np.arange(1024), deck="bulroic ramp\n.param cramp=4p\n")
    with pytest.raises(inl.InlError):
        inl.ramp(tmp_path)
    write_ramp(tmp_path, 0.6 + 1.5625e-3 * np.arange(1024))
    (tmp_path / "ramp.dat").write_text("count vramp\n0 0.6\n1 oops\n")
    with pytest.raises(inl.InlError):
        inl.ramp(tmp_path)


def test_cds_figures(tmp_path):
    charge = 0.08 * np.arange(1, 10)
    vcds = 2.2 - 2.0 * charge
    vcds[4] -= 0.002
    write_cds(tmp_path, charge, vcds)
    figures = inl.cds(tmp_path)
    assert figures["gain_v_per_pc"] == pytest.approx(2.0, rel=2e-3)
    # 2 mV on one of nine points leaves 8/9 of it against the line
    assert figures["inl_pct"] == pytest.approx(100 * 0.002 * 8 / 9 / 1.6, rel=1e-3)


def test_cds_rejects_a_rising_output(tmp_path):
    charge = 0.08 * np.arange(1, 10)
    write_cds(tmp_path, charge, 0.6 + 2.0 * charge)
    with pytest.raises(inl.InlError):
        inl.cds(tmp_path)


def test_cds_rejects_missing_and_short_input(tmp_path):
    with pytest.raises(inl.InlError):
        inl.cds(tmp_path)
    charge = 0.08 * np.arange(1, 9)
    write_cds(tmp_path, charge, 2.2 - 2.0 * charge)
    with pytest.raises(inl.InlError):
        inl.cds(tmp_path)
    (tmp_path / "inl_cds.txt").write_text("charge vcds\n0.08 2.04\n0.16\n")
    with pytest.raises(inl.InlError):
        inl.cds(tmp_path)


def test_main_needs_its_folder(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert inl.main(["cds"]) != 0
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert inl.main(["cds"]) != 0
    assert inl.main(["slope"]) != 0
    charge = 0.08 * np.arange(1, 10)
    write_cds(tmp_path, charge, 2.2 - 2.0 * charge)
    assert inl.main(["cds"]) == 0
    assert "gain_v_per_pc = 2" in capsys.readouterr().out


@pytest.mark.parametrize("word, value", [("4p", 4e-12), ("10u", 10e-6), ("20n", 20e-9), ("1meg", 1e6), ("1MEG", 1e6),
                                         ("1m", 1e-3), ("1M", 1e-3), ("2.25", 2.25), ("1e-3", 1e-3), ("10uA", 10e-6),
                                         ("3.3k", 3300.0), (".5f", 0.5e-15)])
def test_spice_suffixes(word, value):
    # spice reads m and M alike as milli, and only meg as mega
    assert inl.spice_number(word) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("word", ["{vdd}", "p4", "", "1.2.3"])
def test_spice_number_rejects_garble(word):
    with pytest.raises(inl.InlError):
        inl.spice_number(word)


def test_last_param_wins(tmp_path):
    (tmp_path / "run.sp").write_text("title\n.param cramp=4p ibias=10u\n.PARAM cramp=3.5p\n* .param ibias=1u\n")
    assert inl.read_params(tmp_path / "run.sp", ("cramp", "ibias")) == pytest.approx({"cramp": 3.5e-12, "ibias": 10e-6})


def test_ramp_window_is_ten_to_ninety_percent_of_the_counts(tmp_path):
    count = np.arange(1024)
    vramp = 0.6 + 1.5625e-3 * count
    vramp[50] += 0.1
    vramp[970] -= 0.1
    write_ramp(tmp_path, vramp)
    assert inl.ramp(tmp_path)["inl_pct"] == pytest.approx(0, abs=1e-6)

    # 1.6 mV at mid-range stands nearly whole against a line through 818 points
    vramp[500] += 1.6e-3
    write_ramp(tmp_path, vramp)
    span = 1.5625e-3 * 1023
    assert inl.ramp(tmp_path)["inl_pct"] == pytest.approx(100 * 1.6e-3 * (1 - 1 / 818) / span, rel=2e-3)


def test_columns_follow_the_header(tmp_path):
    count = np.arange(1024)
    vramp = 0.6 + 1.5625e-3 * count
    rows = ["vramp count"] + [f"{v:.9f} {c:d}" for c, v in zip(count, vramp)]
    (tmp_path / "ramp.dat").write_text("\n".join(rows) + "\n")
    (tmp_path / "run.sp").write_text(RAMP_DECK)
    assert inl.ramp(tmp_path)["slope_mv_per_count"] == pytest.approx(1.5625, rel=1e-6)

    rows = [f"{c:d} {v:.9f}" for c, v in zip(count, vramp)]
    (tmp_path / "ramp.dat").write_text("\n".join(rows) + "\n")
    assert inl.ramp(tmp_path)["slope_mv_per_count"] == pytest.approx(1.5625, rel=1e-6)


@pytest.mark.parametrize("text", ["count volts\n0 2.25\n1 2.24\n2 2.23\n", "0 2.25 1\n1 2.24 1\n2 2.23 1\n",
                                  "count vramp\n0 2.25\n1 2.24 7\n", "count vramp\n0 2.25\n1 inf\n2 2.23\n", "\n\n"])
def test_garbled_rows_fail(tmp_path, text):
    (tmp_path / "ramp.dat").write_text(text)
    with pytest.raises(inl.InlError):
        inl.read_rows(tmp_path / "ramp.dat", ("count", "vramp"))


def test_cds_inl_is_against_the_full_scale_not_the_gain(tmp_path):
    # the same 2 mV bump reads the same % of 1.6 V at x1 and x2
    charge = 0.08 * np.arange(1, 10)
    bump = np.zeros(9)
    bump[4] = 0.002
    figures = []
    for gain in (2.0, 4.0):
        write_cds(tmp_path, charge, 2.2 - gain * charge - bump)
        figures.append(inl.cds(tmp_path))
    assert figures[1]["gain_v_per_pc"] == pytest.approx(2 * figures[0]["gain_v_per_pc"], rel=1e-3)
    assert figures[1]["inl_pct"] == pytest.approx(figures[0]["inl_pct"], rel=1e-6)


def test_main_ramp(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert inl.main(["ramp"]) != 0
    write_ramp(tmp_path, 0.6 + 1.5625e-3 * np.arange(1024))
    assert inl.main(["ramp"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["slope_mv_per_count"]) == pytest.approx(1.5625)
    assert float(printed["slope_err_pct"]) == pytest.approx(0.0, abs=1e-3)
    assert float(printed["pedestal_codes"]) == pytest.approx(32.0, rel=1e-4)
