import math
import subprocess

import pytest

from meas import channel_model
from meas.line_timing import read_counts, setting_counts

NOMINAL = {
    **{f"int_gain_v_per_pc_{gain}": 2.0 / 2 ** gain for gain in range(4)},
    "tft_tau_us": 2.8,
    "ft_on_fc": 0.0,
    "ft_step_fc": 0.0,
    "ft_net_fc": 0.0,
    **{f"lpf_tau_us_{code}": tau for code, tau in enumerate((0.8, 1.3, 2.8, 3.3))},
    **{f"cds_gain_{gain}": 2.0 ** gain for gain in range(4)},
    **{f"cds_reset_v_{gain}": 2.2 for gain in range(4)},
    "ramp_held_v": 0.65,
    "ramp_start_v": 0.60,
    "ramp_slope_v_per_count": 1.5625e-3,
    "cmp_offset_v": 0.0,
    "cmp_gain": 1.0,
    "cmp_delay_ns": 10.0,
    "can_base_ff": 83.0,
    "can_unit_ff": 16.1,
}

# the gate is on for 800 counts of 20 ns
TRANSFERRED = 1 - math.exp(-16.0 / 2.8)
LSB_V = 1.5625e-3


def line(charge_pc, gain=0, cdsg=0, trim=16, **settings):
    return {"charge_pc": charge_pc, "gain": gain, "cdsg": cdsg, "trim": trim, **settings}


def ideal_net(charge_pc, gain=0, cdsg=0):
    return NOMINAL[f"int_gain_v_per_pc_{gain}"] * NOMINAL[f"cds_gain_{cdsg}"] * charge_pc * TRANSFERRED / LSB_V


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    lines = [line(0.0), line(0.08), line(0.4), line(0.78), line(-0.03),
             line(0.0, gain=1), line(0.08, gain=1), line(0.0, cdsg=1), line(0.08, cdsg=1)]
    return channel_model.run_lines(NOMINAL, lines, tmp_path_factory.mktemp("nominal"))


def test_nominal_conversion(nominal):
    dark, signal, large = nominal[0], nominal[1], nominal[2]
    assert dark["code"] in (31, 32)
    assert signal["code"] - dark["code"] in (102, 103)
    assert large["code"] - dark["code"] in (510, 511)
    assert abs((large["code"] - dark["code"]) - 5 * (signal["code"] - dark["code"])) <= 5
    assert signal["vcds_v"] == pytest.approx(2.2 - 2.0 * 0.08 * TRANSFERRED, abs=0.5e-3)
    assert dark["vcds_v"] == pytest.approx(2.2, abs=0.5e-3)
    for result in (dark, signal, large):
        assert result["ovr"] == 0 and result["unr"] == 0
        assert result["gray"] == result["code"] ^ (result["code"] >> 1)


def test_range_ends(nominal):
    over, under = nominal[3], nominal[4]
    assert (over["code"], over["ovr"], over["unr"]) == (1023, 1, 0)
    assert (under["code"], under["ovr"], under["unr"]) == (0, 0, 1)


def test_gain_settings(nominal):
    halved = nominal[6]["code"] - nominal[5]["code"]
    doubled = nominal[8]["code"] - nominal[7]["code"]
    assert abs(halved - ideal_net(0.08, gain=1)) <= 1
    assert abs(doubled - ideal_net(0.08, cdsg=1)) <= 1
    assert abs(halved - ideal_net(0.08) / 2) <= 1
    assert abs(doubled - 2 * ideal_net(0.08)) <= 1


def test_net_feedthrough_moves_the_dark_code(tmp_path):
    codes = {}
    for net_fc in (-10.0, 0.0, 10.0):
        params = dict(NOMINAL, ft_net_fc=net_fc)
        codes[net_fc] = channel_model.run_lines(params, [line(0.0)], tmp_path / f"net{net_fc:g}")[0]["code"]
    # 10 fC of signal sign is 20 mV at OUT, 12.8 codes
    assert codes[10.0] - codes[0.0] in (12, 13, 14)
    assert codes[0.0] - codes[-10.0] in (12, 13, 14)


def test_comparator_gain_and_offset(tmp_path):
    lines = [line(0.0), line(0.4)]
    codes = {}
    for name, params in (("nominal", NOMINAL), ("gain", dict(NOMINAL, cmp_gain=1.1)),
                         ("offset", dict(NOMINAL, cmp_offset_v=10 * LSB_V))):
        dark, signal = channel_model.run_lines(params, lines, tmp_path / name)
        codes[name] = (dark["code"], signal["code"] - dark["code"])
    # Ca/Cb scales the net code and leaves the pedestal; an offset moves the dark code alone
    assert abs(codes["gain"][1] - 1.1 * codes["nominal"][1]) <= 1
    assert abs(codes["gain"][0] - codes["nominal"][0]) <= 1
    assert codes["offset"][0] - codes["nominal"][0] in (9, 10, 11)
    assert abs(codes["offset"][1] - codes["nominal"][1]) <= 1


def test_trim_leaves_the_held_result(tmp_path):
    params = dict(NOMINAL, ft_on_fc=-300.0, ft_step_fc=19.3, ft_net_fc=0.0)
    lines = [line(0.0, trim=0), line(0.0, trim=16), line(0.0, trim=31), line(0.08, trim=0), line(0.08, trim=31)]
    results = channel_model.run_lines(params, lines, tmp_path)
    for result in results[:3]:
        assert result["vcds_v"] == pytest.approx(2.2, abs=0.5e-3)
    assert results[3]["vcds_v"] == pytest.approx(results[4]["vcds_v"], abs=0.5e-3)
    assert max(r["code"] for r in results[:3]) - min(r["code"] for r in results[:3]) <= 1


# the parameter file

def write(path, params=NOMINAL, extra=""):
    rows = ["# nominal", ""] + [f"{name} {value!r}" for name, value in params.items()]
    path.write_text("\n".join(rows) + "\n" + extra)
    return path


def test_read_params_round_trip(tmp_path):
    channel_model.write_params(tmp_path / "params.txt", NOMINAL)
    assert channel_model.read_params(tmp_path / "params.txt") == NOMINAL
    assert channel_model.read_params(write(tmp_path / "commented.txt", extra="   # trailing note\n\n")) == NOMINAL
    assert len(channel_model.PARAM_NAMES) == len(set(channel_model.PARAM_NAMES)) == 28


@pytest.mark.parametrize("edit", ["missing", "repeated", "unknown", "garbled", "nan", "inf", "underscore", "extra word",
                                  "name only"])
def test_read_params_is_strict(tmp_path, edit):
    params = dict(NOMINAL)
    extra = ""
    if edit == "missing":
        del params["lpf_tau_us_2"]
    elif edit == "repeated":
        extra = "cds_gain_2 4.0\n"
    elif edit == "unknown":
        extra = "cds_gain_4 16\n"
    elif edit == "name only":
        extra = "cmp_gain\n"
    else:
        del params["cmp_delay_ns"]
        word = {"garbled": "1O", "nan": "nan", "inf": "inf", "underscore": "1_0", "extra word": "10 ns"}[edit]
        extra = f"cmp_delay_ns {word}\n"
    with pytest.raises(ValueError):
        channel_model.read_params(write(tmp_path / "params.txt", params, extra))


def test_write_params_is_strict(tmp_path):
    with pytest.raises(ValueError):
        channel_model.write_params(tmp_path / "p.txt", {k: v for k, v in NOMINAL.items() if k != "tft_tau_us"})
    with pytest.raises(ValueError):
        channel_model.write_params(tmp_path / "p.txt", dict(NOMINAL, tft_tau=2.8))
    with pytest.raises(ValueError):
        channel_model.write_params(tmp_path / "p.txt", dict(NOMINAL, tft_tau_us=math.nan))


# the model's own reader, given files that the Python side would refuse

@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return channel_model.compile_model(tmp_path_factory.mktemp("image"))


@pytest.mark.parametrize("extra", ["", "cds_gain_2 4.0\n", "cds_gain_4 16\n", "cmp_delay_ns 1O\n", "cmp_delay_ns nan\n"])
def test_model_reader_stops_on_a_bad_file(image, tmp_path, extra):
    params = dict(NOMINAL)
    if "cmp_delay_ns" in extra or not extra:
        del params["cmp_delay_ns"]
    write(tmp_path / "params.txt", params, extra)
    (tmp_path / "lines.txt").write_text("0 0 0 16 0 0\n")
    done = subprocess.run(["vvp", "-n", str(image), "+params=params.txt", "+lines=lines.txt"],
                          cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode != 0
    assert "FATAL" in done.stdout + done.stderr
    assert "result 0" not in done.stdout


def test_model_reader_takes_a_good_file(image, tmp_path):
    write(tmp_path / "params.txt")
    (tmp_path / "lines.txt").write_text("0.08 0 0 16 0 0\n")
    done = subprocess.run(["vvp", "-n", str(image), "+params=params.txt", "+lines=lines.txt"],
                          cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0
    assert channel_model.parse_results(done.stdout, 1)[0]["code"] in (133, 134)


# result parsing

GOOD = """result 0 0000110000 1 0 0 2.200000000
result 1 0011000101 1 0 0 2.040527794
lines 2
"""


def test_parse_results():
    dark, signal = channel_model.parse_results(GOOD, 2)
    assert (dark["code"], dark["gray"], signal["code"]) == (32, 48, 134)
    assert signal["vcds_v"] == pytest.approx(2.0405278)


@pytest.mark.parametrize("text", [GOOD.replace("0011000101", "00110x0101"), GOOD.replace("1 0 0 2.04", "1 z 0 2.04"),
                                  GOOD.replace("result 1 ", "result 2 "), GOOD.replace("lines 2\n", ""),
                                  GOOD.replace("result 1 0011000101 1", "result 1 0011000101 0"),
                                  GOOD.replace("2.040527794", "nan"), GOOD + "unknown control inputs 3\n",
                                  "FATAL: model: parameter tft_tau_us is missing\n", ""])
def test_parse_results_rejects_a_broken_run(text):
    with pytest.raises(RuntimeError):
        channel_model.parse_results(text, 2)


def test_run_lines_rejects_bad_lines(tmp_path):
    with pytest.raises(ValueError):
        channel_model.run_lines(NOMINAL, [], tmp_path)
    with pytest.raises(ValueError):
        channel_model.run_lines(NOMINAL, [{"charge_pc": 0.08, "gain": 4, "cdsg": 0, "trim": 16}], tmp_path)
    with pytest.raises(ValueError):
        channel_model.run_lines(NOMINAL, [{"charge_pc": 0.08, "gain": 0, "cdsg": 0}], tmp_path)


@pytest.mark.parametrize("settings", [{"lpf": 4}, {"lpf": -1}, {"cal": 2}, {"cal": True}, {"lpf": 1.0}, {"tau": 1}])
def test_run_lines_rejects_bad_settings(tmp_path, settings):
    with pytest.raises(ValueError):
        channel_model.run_lines(NOMINAL, [line(0.08, **settings)], tmp_path)


def test_model_reader_stops_on_a_short_line(image, tmp_path):
    write(tmp_path / "params.txt")
    (tmp_path / "lines.txt").write_text("0.08 0 0 16\n")
    done = subprocess.run(["vvp", "-n", str(image), "+params=params.txt", "+lines=lines.txt"],
                          cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode != 0
    assert "result 0" not in done.stdout


# calibration lines and LPF codes

def calibration_codes(trim):
    """Net code of a settled calibration line at CF 0.5 pF and x1: C(TRIM) (VPOS - VCAL) through 2 V/pC."""
    charge_pc = 1e-3 * (NOMINAL["can_base_ff"] + trim * NOMINAL["can_unit_ff"]) * 1.2
    return NOMINAL["int_gain_v_per_pc_0"] * charge_pc / LSB_V


@pytest.fixture(scope="module")
def calibration(tmp_path_factory):
    lines = [line(0.0), line(0.0, trim=0, cal=1), line(0.0, trim=16, cal=1), line(0.0, trim=31, cal=1),
             line(0.4, trim=16, cal=1), line(0.08, lpf=3), line(0.08), line(0.0, trim=16, cal=1, lpf=2)]
    return channel_model.run_lines(NOMINAL, lines, tmp_path_factory.mktemp("calibration"))


def test_calibration_charge_per_code(calibration):
    dark = calibration[0]["code"]
    # 127.5, 523.2 and 880.0 codes over the dark line
    for index, trim in ((1, 0), (2, 16), (3, 31)):
        assert abs(calibration[index]["code"] - dark - calibration_codes(trim)) <= 1
    assert calibration[2]["vcds_v"] == pytest.approx(2.2 - LSB_V * calibration_codes(16), abs=0.5e-3)
    for result in calibration:
        assert result["ovr"] == 0 and result["unr"] == 0


def test_calibration_leaves_the_pixel_on_the_panel(calibration):
    assert calibration[4]["code"] == calibration[2]["code"]


def test_settled_lpf_codes_read_alike(calibration):
    assert calibration[5]["code"] == calibration[6]["code"]
    assert calibration[7]["code"] == calibration[2]["code"]


def test_calibration_line_settles_with_its_lpf_code(tmp_path):
    # a 23 us pole at code 11 leaves exp(-(SIN_END_3 - S1_END) 20 ns / 23 us) of the step unsettled
    counts = read_counts()
    settled = 1 - math.exp(-(setting_counts(counts, 3)[0] - counts["S1_END"]) * 20e-3 / 23.0)
    params = dict(NOMINAL, lpf_tau_us_3=23.0)
    dark, slow, fast = channel_model.run_lines(
        params, [line(0.0), line(0.0, trim=16, cal=1, lpf=3), line(0.0, trim=16, cal=1)], tmp_path)
    assert abs(slow["code"] - dark["code"] - settled * calibration_codes(16)) <= 1
    assert abs(fast["code"] - dark["code"] - calibration_codes(16)) <= 1


def test_run_lines_fails_without_the_cell_models(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuntimeError):
        channel_model.run_lines(NOMINAL, [line(0.08)], tmp_path)
