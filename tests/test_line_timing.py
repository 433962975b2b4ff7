import pytest

from meas.line_timing import read_counts, spice_params, times

TABLE = """module bulroic_ctrl #(
    parameter int RST_END   = 300,
    parameter int AZ_END    = 480,
    parameter int S1_END    = 500,
    parameter int GATE_END  = 1300,
    parameter int SIN_END   = 1650,
    parameter int LINE_END  = 2700,
    parameter int SYNC_LAG  = 2
) ();
"""


def test_counts_and_seconds(tmp_path):
    path = tmp_path / "ctrl.sv"
    path.write_text(TABLE)
    counts = read_counts(path)
    assert counts["S1_END"] == 500 and counts["SIN_END"] == 1650
    seconds = times(counts)
    assert seconds["sin_end"] - seconds["s1_end"] == pytest.approx(23e-6)
    assert ".param t_line_end=5.4e-05" in spice_params(counts)


def test_the_sequencer_itself():
    counts = read_counts()
    assert counts["RST_END"] < counts["AZ_END"] < counts["S1_END"] < counts["LINE_END"]


def test_out_of_order_fails(tmp_path):
    path = tmp_path / "ctrl.sv"
    path.write_text(TABLE.replace("S1_END    = 500", "S1_END    = 1400"))
    with pytest.raises(ValueError):
        read_counts(path)


def test_missing_phase_fails(tmp_path):
    path = tmp_path / "ctrl.sv"
    path.write_text(TABLE.replace("    parameter int GATE_END  = 1300,\n", ""))
    with pytest.raises(ValueError):
        read_counts(path)


@pytest.mark.parametrize("edit", [("    parameter int SYNC_LAG  = 2\n", "    parameter int SYNC_LAG  = 2,\n    parameter int GATE_END  = 1300\n"),
                                  ("GATE_END  = 1300", "GATE_END  = 13e2"), ("RST_END   = 300", "RST_END   = 0")])
def test_doubled_garbled_or_zero_phase_fails(tmp_path, edit):
    path = tmp_path / "ctrl.sv"
    path.write_text(TABLE.replace(*edit))
    with pytest.raises(ValueError):
        read_counts(path)


def test_every_phase_at_20_ns_a_count(tmp_path):
    path = tmp_path / "ctrl.sv"
    path.write_text(TABLE)
    seconds = times(read_counts(path))
    assert seconds == pytest.approx({"rst_end": 6e-6, "az_end": 9.6e-6, "s1_end": 10e-6, "gate_end": 26e-6, "sin_end": 33e-6, "line_end": 54e-6})
