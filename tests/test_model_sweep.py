import csv

import numpy as np
import pytest

from meas import model_sweep
from meas.inl import InlError

CHARGES = np.array(model_sweep.CHARGES_PC)


def curve(gain, codes_per_pc, dark=32, bump=None):
    """Rows of one gain with exact codes, OVR past 1023 and UNR below 0."""
    codes = dark + codes_per_pc * CHARGES
    if bump:
        codes[bump[0]] += bump[1]
    rows = []
    for charge, code in zip(CHARGES, codes):
        over, under = code > 1023, code < 0
        rows.append({"gain": gain, "charge_pc": float(charge), "code": float(min(max(code, 0), 1023)),
                     "ovr": int(over), "unr": int(under)})
    return rows


def test_sweep_covers_the_range():
    assert len(model_sweep.CHARGES_PC) >= 41
    assert model_sweep.CHARGES_PC[0] == 0 and model_sweep.CHARGES_PC[-1] == pytest.approx(0.8)
    lines = model_sweep.sweep_lines(2)
    assert {(line["gain"], line["cdsg"], line["trim"]) for line in lines} == {(2, 0, 16)}


def test_straight_line_has_no_inl():
    figure = model_sweep.gain_inl(*zip(*((r["charge_pc"], r["code"], r["ovr"], r["unr"]) for r in curve(1, 640))))
    assert figure["inl_pct"] == pytest.approx(0, abs=1e-9)
    assert figure["codes_per_pc"] == pytest.approx(640)


def test_one_bump_gives_its_known_inl():
    # a bump on the middle point of a symmetric window leaves the slope and shifts the line by bump / N
    rows = curve(1, 640, bump=(20, 4.0))
    figure = model_sweep.inl_figures(rows, gains=(1,))[1]
    window = [r for r in rows if figure["code_low"] <= r["code"] <= figure["code_high"]]
    assert figure["points"] == len(window)
    assert figure["inl_pct"] == pytest.approx(100 * 4.0 * (1 - 1 / len(window)) / 1023, rel=0.05)


def test_range_ends_stay_out_of_the_coded_range():
    # at 1280 codes/pC the last two lines read 1023 with OVR, and the coded range ends below them
    rows = curve(0, 1280)
    assert sum(r["ovr"] for r in rows) == 2
    top = max(r["code"] for r in rows if not r["ovr"])
    figure = model_sweep.inl_figures(rows, gains=(0,))[0]
    assert figure["inl_pct"] == pytest.approx(0, abs=1e-9)
    assert figure["code_high"] == pytest.approx(32 + 0.9 * (top - 32))

    rows = curve(0, 1280, dark=-100)
    assert sum(r["unr"] for r in rows) == 4
    bottom = min(r["code"] for r in rows if not r["unr"])
    figure = model_sweep.inl_figures(rows, gains=(0,))[0]
    assert figure["inl_pct"] == pytest.approx(0, abs=1e-9)
    assert figure["code_low"] == pytest.approx(bottom + 0.1 * (-100 + 1280 * 0.8 - bottom))


@pytest.mark.parametrize("bumps", [(3.0, 1.0), (1.0, 3.0)])
def test_each_gain_keeps_its_own_inl(bumps):
    rows = curve(0, 1280, bump=(15, bumps[0])) + curve(3, 160, bump=(20, bumps[1]))
    figures = model_sweep.inl_figures(rows, gains=(0, 3))
    assert (figures[0]["inl_pct"] > figures[3]["inl_pct"]) == (bumps[0] > bumps[1])


def test_bad_sweeps_fail():
    with pytest.raises(InlError):
        model_sweep.inl_figures(curve(0, 1280), gains=(0, 1))
    saturated = curve(0, 40000)
    with pytest.raises(InlError):
        model_sweep.inl_figures(saturated, gains=(0,))
    falling = curve(0, 1280)
    falling[10]["code"], falling[11]["code"] = falling[11]["code"], falling[10]["code"]
    with pytest.raises(InlError):
        model_sweep.inl_figures(falling, gains=(0,))


def test_files(tmp_path):
    rows = curve(0, 1280) + curve(1, 640)
    model_sweep.write_csv(tmp_path / "sweep.csv", rows)
    with open(tmp_path / "sweep.csv") as handle:
        read = list(csv.DictReader(handle))
    assert list(read[0]) == ["gain", "charge_pc", "code", "ovr", "unr"]
    assert len(read) == len(rows)
    model_sweep.write_inl(tmp_path / "sweep_inl.txt", model_sweep.inl_figures(rows, gains=(0, 1)))
    assert len((tmp_path / "sweep_inl.txt").read_text().splitlines()) == 3


def test_lpf_codes_keep_their_own_inl():
    rows = [dict(row, lpf=1) for row in curve(0, 1280, bump=(15, 3.0))] + [dict(row, lpf=3) for row in curve(0, 1280)]
    figures = model_sweep.inl_figures(rows, (1, 3), key="lpf")
    assert figures[1]["inl_pct"] > 0.1 and figures[3]["inl_pct"] == pytest.approx(0, abs=1e-9)
    with pytest.raises(InlError):
        model_sweep.inl_figures(rows, (1, 2), key="lpf")
    lines = model_sweep.sweep_lines(0, lpf=3)
    assert {(line["gain"], line["lpf"]) for line in lines} == {(0, 3)}


def test_main_fails_on_a_bad_parameter_file(tmp_path, capsys):
    (tmp_path / "params.txt").write_text("tft_tau_us 2.8\n")
    assert model_sweep.main([str(tmp_path / "params.txt"), str(tmp_path)]) == 1
    assert model_sweep.main([str(tmp_path / "missing.txt"), str(tmp_path)]) == 1
    assert model_sweep.main([]) == 2
