import pytest

from meas.line_timing import read_counts, setting_counts, spice_params, times

TABLE = """module bulroic_ctrl #(
    parameter int RST_END   = 300,
    parameter int AZ_END    = 480,
    parameter int S1_END    = 500,
    parameter int GATE_END  = 1300,
    parameter int SIN_END   = 1650,
    parameter int LINE_END  = 2700,
    parameter int SIN_END_1 = 1870,
    parameter int SIN_END_2 = 2525,
    parameter int SIN_END_3 = 2745,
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
    assert seconds == pytest.approx({"rst_end": 6e-6, "az_end": 9.6e-6, "s1_end": 10e-6, "gate_end": 26e-6, "sin_end": 33e-6, "line_end": 54e-6,
                                     "sin_end_1": 37.4e-6, "sin_end_2": 50.5e-6, "sin_end_3": 54.9e-6,
                                     "line_end_1": 58.4e-6, "line_end_2": 71.5e-6, "line_end_3": 75.9e-6})


def test_each_setting_keeps_the_conversion_length(tmp_path):
    path = tmp_path / "ctrl.sv"
    path.write_text(TABLE)
    counts = read_counts(path)
    assert [setting_counts(counts, code) for code in range(4)] == [(1650, 2700), (1870, 2920), (2525, 3575), (2745, 3795)]
    # S2 of 350, 570, 1225 and 1445 counts
    assert [setting_counts(counts, code)[0] - counts["GATE_END"] for code in range(4)] == [350, 570, 1225, 1445]
    params = spice_params(counts)
    assert ".param t_sin_end_2=5.05e-05" in params and ".param t_line_end_3=7.59e-05" in params
    assert ".param t_sin_end=3.3e-05" in params and ".param t_line_end=5.4e-05" in params
    with pytest.raises(ValueError):
        setting_counts(counts, 4)


@pytest.mark.parametrize("edit", [("    parameter int SIN_END_2 = 2525,\n", ""), ("SIN_END_2 = 2525", "SIN_END_2 = 1800"),
                                  ("SIN_END_1 = 1870", "SIN_END_1 = 1650"), ("SIN_END_3 = 2745", "SIN_END_3 = 27x5")])
def test_missing_shrinking_or_garbled_setting_fails(tmp_path, edit):
    path = tmp_path / "ctrl.sv"
    path.write_text(TABLE.replace(*edit))
    with pytest.raises(ValueError):
        read_counts(path)


def test_the_sequencer_keeps_the_code_00_line():
    counts = read_counts()
    assert [counts[name] for name in ("RST_END", "AZ_END", "S1_END", "GATE_END", "SIN_END", "LINE_END")] == [300, 480, 500, 1300, 1650, 2700]
    assert [setting_counts(counts, code)[0] - counts["GATE_END"] for code in range(4)] == [350, 570, 1225, 1445]
