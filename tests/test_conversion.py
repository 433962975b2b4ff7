import subprocess
import sys

import pytest

from meas.conversion import LINES, read_lines
from meas.gray import binary_to_gray, bits_to_int, gray_to_binary, logic_level


def test_gray_round_trip():
    for value in range(1024):
        assert gray_to_binary(binary_to_gray(value)) == value


def test_gray_known_values():
    # neighbours differ in one bit, and 1023 is 1000000000 in Gray
    assert binary_to_gray(102) == 0b0001010101
    assert binary_to_gray(1023) == 0b1000000000
    assert gray_to_binary(0b1000000000) == 1023
    assert gray_to_binary(0b0000000011) == 2


def test_bits_msb_first():
    assert bits_to_int([1, 0, 0, 0, 0, 0, 0, 0, 0, 0]) == 512
    assert bits_to_int([0, 0, 0, 0, 0, 0, 0, 0, 0, 1]) == 1
    with pytest.raises(ValueError):
        bits_to_int([0, 2])


def test_logic_level_rejects_midrail():
    assert logic_level(1.19, 1.2) == 1
    assert logic_level(0.01, 1.2) == 0
    with pytest.raises(ValueError):
        logic_level(0.6, 1.2)


def line(index, code, trip, valid=1.2, ovr=0.0, unr=0.0):
    gray = binary_to_gray(code)
    bits = " ".join("1.2" if gray >> (9 - i) & 1 else "0" for i in range(10))
    return f"line {index} {trip} {valid} {ovr} {unr} {bits}\n"


def run_post(folder, *args, check=True):
    result = subprocess.run(
        [sys.executable, "-m", "meas.conversion", *args],
        env={"SIGNOFF_DIR": str(folder), "SIGNOFF_VDDL": "1.2", "PATH": ""},
        capture_output=True, text=True, check=check)
    if not check:
        return result
    return {name: float(value) for name, value in
            (row.split(" = ") for row in result.stdout.splitlines())}


def test_net_code_signal_less_dark(tmp_path):
    # trip times count from each line's own ramp release
    (tmp_path / "conversion.txt").write_text(line(1, 33, 0.66) + line(2, 135, 2.7))
    figures = run_post(tmp_path)
    assert figures["dark_code"] == 33
    assert figures["signal_code"] == 135
    assert figures["net_code"] == 102
    assert figures["net_trip_ns"] == pytest.approx(2040.0)
    assert figures["dark_flags"] == 0 and figures["signal_ovr"] == 0 and figures["signal_unr"] == 0


def test_any_charge_prints_code_and_flags(tmp_path):
    # a line past full scale has no trip, so it prints no trip time
    (tmp_path / "conversion.txt").write_text(line(1, 33, 0.66) + line(2, 1023, "none", ovr=1.2))
    figures = run_post(tmp_path)
    assert figures["signal_code"] == 1023 and figures["signal_ovr"] == 1
    assert "signal_trip_us" not in figures and "net_trip_ns" not in figures
    assert figures["dark_trip_us"] == pytest.approx(0.66)


def test_one_line_of_any_charge(tmp_path):
    (tmp_path / "conversion.txt").write_text(line(1, 0, 0.02, unr=1.2))
    figures = run_post(tmp_path, "line")
    assert figures == {"code": 0, "ovr_flag": 0, "unr_flag": 1, "trip_us": pytest.approx(0.02)}
    (tmp_path / "conversion.txt").write_text(line(1, 1023, "none", ovr=1.2))
    figures = run_post(tmp_path, "line")
    assert figures == {"code": 1023, "ovr_flag": 1, "unr_flag": 0}


def test_range_lines(tmp_path):
    (tmp_path / "conversion.txt").write_text(line(1, 32, 0.65) + line(2, 1023, "none", ovr=1.2) + line(3, 131, 2.6))
    figures = run_post(tmp_path, "range")
    assert figures["over_code"] == 1023 and figures["over_flag"] == 1
    assert figures["bright_net_code"] == 99
    assert figures["stray_flags"] == 0


def test_range_flag_on_wrong_line_counts(tmp_path):
    (tmp_path / "conversion.txt").write_text(line(1, 0, 0.02, unr=1.2) + line(2, 1023, "none") + line(3, 131, 2.6))
    figures = run_post(tmp_path, "range")
    assert figures["over_flag"] == 0
    assert figures["stray_flags"] == 1


def test_range_needs_every_line(tmp_path):
    (tmp_path / "conversion.txt").write_text(line(1, 32, 0.65) + line(2, 131, 2.6))
    assert run_post(tmp_path, "range", check=False).returncode != 0


def test_lines_out_of_order_fail(tmp_path):
    path = tmp_path / "conversion.txt"
    path.write_text(line(2, 135, 2.7) + line(1, 40, 0.66))
    with pytest.raises(ValueError):
        read_lines(path, 1.2, LINES["conversion"])


def test_more_lines_than_expected_fail(tmp_path):
    path = tmp_path / "conversion.txt"
    path.write_text(line(1, 40, 0.66) + line(2, 135, 2.7) + line(3, 135, 2.7))
    with pytest.raises(ValueError):
        read_lines(path, 1.2, LINES["conversion"])


def test_missing_valid_fails(tmp_path):
    path = tmp_path / "conversion.txt"
    path.write_text(line(1, 33, 0.66, valid=0.0))
    with pytest.raises(ValueError):
        read_lines(path, 1.2, LINES["line"])


def test_garbled_and_missing_fail(tmp_path):
    path = tmp_path / "conversion.txt"
    path.write_text("line 1 0.66 1.2 0\n")
    with pytest.raises(ValueError):
        read_lines(path, 1.2, LINES["line"])
    assert run_post(tmp_path / "none", check=False).returncode != 0


def test_one_line_only_fails(tmp_path):
    (tmp_path / "conversion.txt").write_text(line(1, 33, 0.66))
    assert run_post(tmp_path, check=False).returncode != 0


def test_signal_below_dark_keeps_its_sign(tmp_path):
    (tmp_path / "conversion.txt").write_text(line(1, 40, 0.8) + line(2, 37, 0.74))
    figures = run_post(tmp_path)
    assert figures["net_code"] == -3
    assert figures["net_trip_ns"] == pytest.approx(-60.0)


def test_bit_order_of_a_line(tmp_path):
    # Gray 0000000001 is 1 and 1000000000 is 1023, so a reversed bus reads 1023 for 1
    path = tmp_path / "conversion.txt"
    path.write_text("line 1 0.02 1.2 0 0 0 0 0 0 0 0 0 0 0 1.2\n"
                    "line 2 2.0 1.2 0 0 1.2 0 0 0 0 0 0 0 0 0\n")
    lines = read_lines(path, 1.2, LINES["conversion"])
    assert lines["dark"]["code"] == 1
    assert lines["signal"]["code"] == 1023


def test_flags_read_from_their_own_columns(tmp_path):
    path = tmp_path / "conversion.txt"
    path.write_text(line(1, 1023, "none", ovr=1.2) + line(2, 0, 0.02, unr=1.2))
    lines = read_lines(path, 1.2, LINES["conversion"])
    assert (lines["dark"]["ovr"], lines["dark"]["unr"]) == (1, 0)
    assert (lines["signal"]["ovr"], lines["signal"]["unr"]) == (0, 1)


def test_logic_level_follows_the_supply():
    assert logic_level(0.87, 1.08) == 1
    assert logic_level(0.2, 1.08) == 0
    with pytest.raises(ValueError):
        logic_level(0.87, 1.32)
    with pytest.raises(ValueError):
        logic_level(0.25, 1.08)


@pytest.mark.parametrize("text", [line(1, 33, 0.66) + line(1, 34, 0.67),
                                  line(1, 33, 0.66).replace("0.66", "x"),
                                  line(1, 33, 0.66).replace("line", "lines"),
                                  line(1, 33, 0.66, ovr=0.6),
                                  line(1, 33, 0.66).replace(" 1.2\n", " 0.5\n"),
                                  line(1, 33, "None"), line(1, 33, -0.5), line(1, 33, 0)])
def test_duplicate_or_garbled_line_fails(tmp_path, text):
    path = tmp_path / "conversion.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_lines(path, 1.2, LINES["conversion"])


@pytest.mark.parametrize("args", [("power",), ("range", "extra")])
def test_unknown_bench_fails(tmp_path, args):
    (tmp_path / "conversion.txt").write_text(line(1, 33, 0.66) + line(2, 135, 2.7))
    assert run_post(tmp_path, *args, check=False).returncode != 0


@pytest.mark.parametrize("trip", ["nan", "inf"])
def test_trip_time_must_be_a_number(tmp_path, trip):
    path = tmp_path / "conversion.txt"
    path.write_text(line(1, 33, trip))
    with pytest.raises(ValueError):
        read_lines(path, 1.2, LINES["line"])
