import math

import pytest

from meas import model

GATE = 16e-6


def line(out_s1, steps, vlpf=(0.7, 0.7), vcds=2.2):
    run = {"out_s1": out_s1}
    run.update({name: out_s1 + value for name, value in steps.items()})
    run["vlpf_s1"], run["vlpf_end"] = vlpf
    run["vcds_held"] = vcds
    return run


def frontend_run(amplitude, tau, dark_on=0.02, dark_end=0.001, cds_gain=1.0, reset=2.2):
    def rise(t):
        return amplitude * (1 - math.exp(-t / tau))

    dark = line(0.71, {"out_on": dark_on, "out_t1": dark_on, "out_t2": dark_on, "out_end": dark_end},
                vlpf=(0.71, 0.71 + dark_end), vcds=reset - cds_gain * dark_end)
    signal_steps = {"out_on": dark_on + rise(2e-6), "out_t1": dark_on + rise(3e-6), "out_t2": dark_on + rise(6e-6),
                    "out_end": dark_end + rise(GATE)}
    signal = line(0.71, signal_steps, vlpf=(0.71, 0.71 + dark_end + rise(GATE)),
                  vcds=reset - cds_gain * (dark_end + rise(GATE)))
    run = {f"dark_{name}": value for name, value in dark.items()}
    run.update({f"signal_{name}": value for name, value in signal.items()})
    return run


def test_transfer_finds_amplitude_and_tau():
    amplitude, tau = model.transfer(frontend_run(0.4, 2.8e-6), GATE)
    assert amplitude == pytest.approx(0.4, rel=1e-6)
    assert tau == pytest.approx(2.8e-6, rel=1e-6)


def test_transfer_slow_tft():
    amplitude, tau = model.transfer(frontend_run(0.2, 5.0e-6), GATE)
    assert amplitude == pytest.approx(0.2, rel=1e-6)
    assert tau == pytest.approx(5.0e-6, rel=1e-6)


def test_transfer_rejects_a_falling_line():
    with pytest.raises(model.BenchError):
        model.transfer(frontend_run(-0.4, 2.8e-6), GATE)


def test_cds_gain_and_reset_level():
    run = frontend_run(0.1, 2.8e-6, dark_end=0.004, cds_gain=4.0, reset=2.21)
    gain = model.cds_gain(run)
    assert gain == pytest.approx(4.0, rel=1e-9)
    assert model.cds_reset(run, gain) == pytest.approx(2.21, abs=1e-12)


def test_cds_gain_must_invert():
    run = frontend_run(0.1, 2.8e-6, cds_gain=-1.0)
    with pytest.raises(model.BenchError):
        model.cds_gain(run)


def phases():
    return {"s1_end": 10e-6, "gate_end": 26e-6, "sin_end": 33e-6, "line_end": 54e-6}


def frontend_set():
    runs = {}
    for name, gain, cdsg, _, charge in model.FRONTEND_RUNS:
        int_gain = 2.0 / 2 ** gain
        amplitude = int_gain * charge
        # a dark line sits 6 fC under its reset level while the gate is on
        runs[name] = frontend_run(amplitude, 2.8e-6, dark_on=-int_gain * 6e-3, dark_end=int_gain * 3e-3,
                                  cds_gain=2 ** cdsg, reset=2.2 + 0.001 * cdsg)
    return runs


def canceller_set(on_fc=-300.0, step_fc=19.3, gain=0.25, codes=model.CANCELLER_CODES, level=0.70):
    """Dark lines whose OUT steps by gain (on + step code) at the gate, with 5 mV of edge spikes."""
    runs = {}
    for code in codes:
        moved = level + gain * (on_fc + step_fc * code) / 1000
        runs[code] = {"out_s1": level, "out_on": moved,
                      "out_low": min(level, moved) - 0.005, "out_high": max(level, moved) + 0.005}
    return runs


def test_canceller_line_known_answer():
    assert model.canceller_line(canceller_set(), 0.25) == pytest.approx((-300.0, 19.3), rel=1e-9)
    # the same steps read through twice the gain are half the charge
    assert model.canceller_line(canceller_set(), 0.5) == pytest.approx((-150.0, 9.65), rel=1e-9)


def test_canceller_line_averages_uneven_codes():
    runs = canceller_set(on_fc=0.0, step_fc=0.0)
    for index, code in enumerate(sorted(runs)):
        # the binary array's steps alternate 21 and 18 fC about their line
        runs[code]["out_on"] = 0.70 + 0.25 * (19.5 * (code - 16) + (0.75 if index % 2 else -0.75)) / 1000
    on, step = model.canceller_line(runs, 0.25)
    assert step == pytest.approx(19.5, abs=0.2)
    assert on == pytest.approx(-19.5 * 16, abs=3)


def test_canceller_line_needs_a_rising_step():
    with pytest.raises(model.BenchError):
        model.canceller_line(canceller_set(step_fc=-19.3), 0.25)
    with pytest.raises(model.BenchError):
        model.canceller_line(canceller_set(codes=(16,)), 0.25)
    with pytest.raises(model.BenchError):
        model.canceller_line({}, 0.25)


def test_swing_inside_band_passes():
    model.check_swing(canceller_set())
    edge = canceller_set()
    edge[12]["out_low"], edge[20]["out_high"] = 0.65, 2.5
    model.check_swing(edge)


@pytest.mark.parametrize("code", [12, 20])
@pytest.mark.parametrize("name, level", [("out_low", 0.649), ("out_high", 2.501)])
def test_swing_outside_band_fails(code, name, level):
    runs = canceller_set()
    runs[code][name] = level
    with pytest.raises(model.BenchError, match=f"code {code} "):
        model.check_swing(runs)
    with pytest.raises(model.BenchError):
        model.canceller_line(runs, 0.25)


def test_clipped_trim_zero_run_fails():
    # at CF = 0.5 pF, TRIM 0 leaves -0.30 pC, which would take OUT to 0.10 V, and the OTA clips near 0.27 V
    runs = canceller_set(gain=2.0, codes=(0, 16))
    runs[0]["out_on"] = runs[0]["out_low"] = 0.27
    with pytest.raises(model.BenchError, match="code 0 "):
        model.canceller_line(runs, 2.0)


def test_out_of_band_run_stops_the_bench(monkeypatch, tmp_path, capsys):
    def measure(folder, header, netlist, vddl):
        runs = canceller_set()
        runs[13]["out_low"] = 0.61
        model.canceller_line(runs, 0.25)

    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDDL", "1.2")
    monkeypatch.setattr(model, "measure", measure)
    assert model.main() == 1
    assert "OUT leaves 0.65 to 2.5 V" in capsys.readouterr().err


def test_canceller_deck_sets_the_code_and_cf():
    text = model.canceller_body(3, 19, phases() | {"rst_end": 6e-6})
    assert ".param cfen0=1 cfen1=1 cfen2=1 trim0=1 trim1=1 trim2=0 trim3=0 trim4=1" in text
    assert "q=0" in text
    assert "out_on find v(out) at=1.8e-05" in text
    assert "out_low min v(out) from=6e-06 to=3.3e-05" in text


TAUS = (0.8, 1.3, 2.8, 3.3)


def calibration_set(base_ff=83.0, unit_ff=16.1, drive_v=1.2, gain=0.25):
    """Calibration lines whose OUT steps by gain C(TRIM) (VPOS - VCAL)."""
    return canceller_set(on_fc=base_ff * drive_v, step_fc=unit_ff * drive_v, gain=gain, codes=model.CALIBRATION_CODES)


def test_parameters_from_blocks():
    params = model.parameters(frontend_set(), TAUS, RAMP, COMPARATOR, phases(), canceller_set(gain=0.25),
                              calibration_set(), 1.2)
    assert [params[f"int_gain_v_per_pc_{g}"] for g in range(4)] == pytest.approx([2.0, 1.0, 0.5, 0.25], rel=1e-6)
    assert params["tft_tau_us"] == pytest.approx(2.8, rel=1e-6)
    assert params["ft_on_fc"] == pytest.approx(-300.0, rel=1e-6)
    assert params["ft_step_fc"] == pytest.approx(19.3, rel=1e-6)
    assert params["ft_net_fc"] == pytest.approx(3.0, rel=1e-6)
    assert [params[f"cds_gain_{c}"] for c in range(4)] == pytest.approx([1, 2, 4, 8], rel=1e-9)
    assert [params[f"cds_reset_v_{c}"] for c in range(4)] == pytest.approx([2.2, 2.201, 2.202, 2.203], abs=1e-9)
    assert params["ramp_slope_v_per_count"] == pytest.approx(1.5625e-3, rel=1e-9)
    assert params["ramp_held_v"] == 0.65 and params["ramp_start_v"] == 0.6
    assert params["cmp_offset_v"] == pytest.approx(1.7e-3)
    assert params["cmp_gain"] == 1.001 and params["cmp_delay_ns"] == 1.3
    assert [params[f"lpf_tau_us_{code}"] for code in range(4)] == list(TAUS)
    assert params["can_base_ff"] == pytest.approx(83.0, rel=1e-9)
    assert params["can_unit_ff"] == pytest.approx(16.1, rel=1e-9)
    assert sorted(params) == sorted(model.channel_model.PARAM_NAMES)


def test_canceller_capacitance_known_answer():
    assert model.canceller_capacitance(calibration_set(), 0.25, 1.2) == pytest.approx((83.0, 16.1), rel=1e-9)
    # the same steps read through twice the gain, or against twice the drive, are half the capacitance
    assert model.canceller_capacitance(calibration_set(), 0.5, 1.2) == pytest.approx((41.5, 8.05), rel=1e-9)
    assert model.canceller_capacitance(calibration_set(), 0.25, 2.4) == pytest.approx((41.5, 8.05), rel=1e-9)


def test_canceller_capacitance_refuses_a_wrong_sign():
    with pytest.raises(model.BenchError):
        model.canceller_capacitance(calibration_set(base_ff=-83.0), 0.25, 1.2)
    with pytest.raises(model.BenchError):
        model.canceller_capacitance(calibration_set(unit_ff=-16.1), 0.25, 1.2)


def test_calibration_deck_keeps_the_gate_low_and_can_high():
    text = model.canceller_body(3, 16, phases() | {"rst_end": 6e-6}, calibration=True)
    assert ".param cfen0=1 cfen1=1 cfen2=1 trim0=0 trim1=0 trim2=0 trim3=0 trim4=1" in text
    assert "xgd low dvdd gd panel_gate" in text and "vlow low 0 0" in text
    assert "alterparam t_can_end = 3.3e-05" in text
    assert "out_on find v(out) at=1.8e-05" in text


def test_canceller_drive_from_the_harness(tmp_path):
    assert model.canceller_drive() == pytest.approx(1.2)
    harness = tmp_path / "frontend.spice"
    harness.write_text(".param vref_int=0.70 vpos=1.70 vcal=0.50\n")
    assert model.canceller_drive(harness) == pytest.approx(1.2)
    for text in (".param vref_int=0.70 vpos=1.70\n", ".param vpos=1.7 vcal=0.5\n.param vcal=0.4\n",
                 ".param vpos=0.5 vcal=1.7\n", ".param vpos=1.7x vcal=0.5\n"):
        harness.write_text(text)
        with pytest.raises((model.BenchError, ValueError)):
            model.canceller_drive(harness)


def test_lpf_deck_at_each_code():
    for code in range(4):
        text = model.lpf_body(code)
        assert f".param lpf_code={code}\n" in text and text.count(".param lpf_code=") == 1
        assert 'echo "result tau_untrimmed_us $&tau_untrimmed_us"' in text


@pytest.mark.parametrize("taus", [(0.8, 1.3, 2.8), (0.8, 2.8, 1.3, 3.3), (0.0, 1.3, 2.8, 3.3), (3.3, 2.8, 1.3, 0.8)])
def test_lpf_taus_must_grow_with_the_code(taus):
    with pytest.raises(model.BenchError):
        model.check_taus(taus)
    with pytest.raises(model.BenchError):
        model.parameters(frontend_set(), taus, RAMP, COMPARATOR, phases(), canceller_set(), calibration_set(), 1.2)


RAMP = {"counts_per_volt": 640.0, "ramp_start_v": 0.6, "ramp_held_v": 0.65}
COMPARATOR = {"trip5_mv": 1.7, "slope": 1.001, "delay_ns": 1.3, "window_errors": 0}


@pytest.mark.parametrize("ramp, comparator", [
    (dict(RAMP, counts_per_volt=-640.0), COMPARATOR),
    (dict(RAMP, ramp_start_v=0.7), COMPARATOR),
    (RAMP, dict(COMPARATOR, window_errors=1)),
    (RAMP, dict(COMPARATOR, slope=-1.0)),
])
def test_parameters_refuse_a_bad_ramp_or_comparator(ramp, comparator):
    with pytest.raises(model.BenchError):
        model.parameters(frontend_set(), TAUS, ramp, comparator, phases(), canceller_set(), calibration_set(), 1.2)




def codes(*values):
    return [{"code": value, "ovr": 0, "unr": 0} for value in values]


def transistor(dark, signal):
    return {"dark": {"code": dark}, "signal": {"code": signal}}


def test_records_agreement_either_sign():
    low = model.records(codes(30, 131, 286, 798), transistor(35, 137))
    high = model.records(codes(30, 133, 286, 798), transistor(35, 135))
    assert (low["agreement_lsb"], low["agreement_signed_lsb"]) == (1, -1)
    assert (high["agreement_lsb"], high["agreement_signed_lsb"]) == (3, 3)
    assert low["gain_ratio"] == pytest.approx(3.0, abs=1e-4)
    assert (low["code_25"], low["code_75"], low["dark_code"], low["net_75"]) == (286, 798, 30, 768)


def test_records_reject_out_of_range_model_lines():
    lines = codes(30, 131, 286, 1023)
    lines[3]["ovr"] = 1
    with pytest.raises(model.BenchError):
        model.records(lines, transistor(35, 137))


def test_parse_needs_every_result(tmp_path):
    text = "result a 1.5\nresult b 2\n"
    assert model.parse(text, tmp_path, ["a", "b"]) == {"a": 1.5, "b": 2.0}
    with pytest.raises(model.BenchError):
        model.parse(text, tmp_path, ["a", "c"])
    with pytest.raises(model.BenchError):
        model.parse("result a nan\n", tmp_path, ["a"])
    with pytest.raises(model.BenchError):
        model.parse("Error: no such vector\nresult a 1\n", tmp_path, ["a"])
    with pytest.raises(model.BenchError):
        model.parse("result a 1x\n", tmp_path, ["a"])
