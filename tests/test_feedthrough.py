import math
import os
import stat

import pytest

from meas import feedthrough
from meas.trim_search import SearchError, search

UNIT_FC = 19.3


def test_failed_run_stops_the_search():
    def evaluate(code):
        if code == 31:
            raise feedthrough.BenchError("ngspice failed")
        return UNIT_FC * (code - 10)

    with pytest.raises(feedthrough.BenchError):
        search(evaluate)
    with pytest.raises(SearchError):
        search(lambda code: math.nan)


GOOD = """some ngspice chatter
result out_pre_on 0.714
result out_on 0.722
result out_end 0.715
result on_min 0.70
result on_max 0.73
result off_min 0.69
result off_max 0.72
"""


def test_parse_reads_every_measure():
    found = feedthrough.parse(GOOD, "log")
    assert found["out_on"] == pytest.approx(0.722)
    assert set(found) == set(feedthrough.MEASURES)


@pytest.mark.parametrize("text", [GOOD.replace("result out_on 0.722\n", ""), GOOD + "Error: no such vector v(out)\n",
                                  GOOD.replace("0.722", "nan"), GOOD + "doAnalyses: TRAN:  Timestep too small\n",
                                  GOOD.replace("0.722", "garbage"), ""])
def test_parse_fails_on_a_broken_run(text):
    with pytest.raises(feedthrough.BenchError):
        feedthrough.parse(text, "log")


def run(pre, on, end, low, high):
    return {"out_pre_on": pre, "out_on": on, "out_end": end, "on_min": low, "on_max": high, "off_min": low, "off_max": high}


def test_charge_gain_takes_off_the_dark_line():
    dark = run(0.70, 0.71, 0.702, 0.69, 0.72)
    signal = run(0.70, 0.80, 0.862, 0.69, 0.87)
    assert feedthrough.charge_gain(dark, signal, 0.08) == pytest.approx(2.0)
    with pytest.raises(feedthrough.BenchError):
        feedthrough.charge_gain(signal, dark, 0.08)


class FakeBench:
    """OUT steps of a canceller with 19.3 fC codes, read at 2 V/pC."""

    def __init__(self, zero, gain=2.0, dips=(0.6, 0.65)):
        self.zero, self.gain, self.dips, self.runs = zero, gain, dips, {}

    def simulate(self, code, charge_pc):
        step = self.gain * UNIT_FC * (code - self.zero) / 1000
        low = self.dips[0] if charge_pc else self.dips[1]
        self.runs[(code, charge_pc)] = run(0.7, 0.7 + step, 0.7 + self.gain * charge_pc, low, 0.7 + self.gain * charge_pc + 0.05)
        return self.runs[(code, charge_pc)]

    def dark_step(self, code):
        run_ = self.simulate(code, 0.0)
        return run_["out_on"] - run_["out_pre_on"]


@pytest.mark.parametrize("zero, code, signed", [(15.3, 15, -0.3 * UNIT_FC), (15.8, 16, 0.2 * UNIT_FC)])
def test_measure_refers_the_step_to_the_input(zero, code, signed):
    figures, residuals = feedthrough.measure(FakeBench(zero, gain=1.8))
    assert figures["best_code"] == code
    assert figures["residual_signed_fc"] == pytest.approx(signed, abs=1e-6)
    assert figures["residual_fc"] == pytest.approx(abs(signed), abs=1e-6)
    assert figures["charge_gain_v_per_pc"] == pytest.approx(1.8)
    assert residuals[code] == pytest.approx(signed, abs=1e-6)


@pytest.mark.parametrize("dips, lowest", [((0.6, 0.65), 0.6), ((0.65, 0.6), 0.6)])
def test_swing_is_the_extreme_of_the_runs(dips, lowest):
    bench = FakeBench(15.3, dips=dips)
    figures, _ = feedthrough.measure(bench)
    assert figures["out_min_v"] == pytest.approx(lowest)
    assert figures["out_max_v"] == pytest.approx(0.7 + 2.0 * feedthrough.BRIGHT_PC + 0.05)
    assert {charge for _, charge in bench.runs} == {0.0, feedthrough.CHARGE_PC, feedthrough.BRIGHT_PC}
    assert figures["runs"] == len(bench.runs)


def test_bright_line_runs_at_the_best_code():
    bench = FakeBench(15.3)
    figures, _ = feedthrough.measure(bench)
    assert (figures["best_code"], feedthrough.BRIGHT_PC) in bench.runs
    assert feedthrough.BRIGHT_PC == pytest.approx(0.78)


def test_deck_sets_the_trim_bits_lsb_first():
    text = feedthrough.deck("header.spice", "cells.spice", 5, 0.0)
    assert "rtrim0 high trim0" in text and "rtrim1 low trim1" in text and "rtrim2 high trim2" in text
    assert "rtrim4 low trim4" in text
    assert "q=0" in text
    assert "q=8e-14" in feedthrough.deck("header.spice", "cells.spice", 31, 0.08)


def fake_ngspice(folder, body):
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n" + body)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)


@pytest.mark.parametrize("body", ["echo 'Error: unknown subckt: integrator'\nexit 1\n", "exit 0\n",
                                  "printf 'result out_pre_on 0.7\\n'\nexit 0\n"])
def test_failed_simulation_exits_non_zero(tmp_path, monkeypatch, body):
    fake_ngspice(tmp_path, body)
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path) if name == "SIGNOFF_DIR" else str(tmp_path / "missing.spice"))
    assert feedthrough.main() == 1


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert feedthrough.main() == 1


PHASES = {"rst_end": 6e-6, "s1_end": 10e-6, "gate_end": 26e-6, "sin_end": 33e-6, "line_end": 54e-6}


def test_deck_takes_the_sequencer_phases():
    text = feedthrough.deck("header.spice", "cells.spice", 16, 0.0, PHASES)
    assert "vrst rsts 0 pwl(0 {vdd} 6e-06 {vdd} 6.002e-06 0)" in text
    assert "vreq reqs 0 pwl(0 0 1e-05 0 1.0002e-05 {vddl} 2.6e-05 {vddl} 2.6002e-05 0)" in text
    assert "tran 10n 3.3e-05" in text
    assert "out_pre_on find v(out) at=9.95e-06" in text
    assert "off_min min v(out) from=2.595e-05 to=3.295e-05" in text


def test_deck_refuses_a_gate_too_short_to_settle():
    with pytest.raises(feedthrough.BenchError):
        feedthrough.deck("header.spice", "cells.spice", 16, 0.0, dict(PHASES, gate_end=15e-6))


class EdgeBench(FakeBench):
    """One line whose gate edge spikes to peak at OUT, on either edge."""

    def __init__(self, charge_pc, name, peak):
        super().__init__(15.3)
        self.charge_pc, self.name, self.peak = charge_pc, name, peak

    def simulate(self, code, charge_pc):
        found = dict(super().simulate(code, charge_pc))
        if charge_pc == self.charge_pc:
            found[self.name] = self.peak
        self.runs[(code, charge_pc)] = found
        return found


BRIGHT_TOP = 0.7 + 2.0 * feedthrough.BRIGHT_PC + 0.05


@pytest.mark.parametrize("name", ["on_max", "off_max"])
@pytest.mark.parametrize("charge_pc, peak, highest", [(0.0, 2.6, 2.6), (0.0, 1.2, BRIGHT_TOP), (0.08, 2.55, 2.55),
                                                      (0.78, 2.7, 2.7), (0.78, 2.0, BRIGHT_TOP)])
def test_highest_out_from_any_run(name, charge_pc, peak, highest):
    figures, _ = feedthrough.measure(EdgeBench(charge_pc, name, peak))
    assert figures["out_max_v"] == pytest.approx(highest)


@pytest.mark.parametrize("name", ["on_min", "off_min"])
def test_lowest_out_leaves_out_the_bright_line(name):
    figures, _ = feedthrough.measure(EdgeBench(0.78, name, 0.3))
    assert figures["out_min_v"] == pytest.approx(0.6)
    figures, _ = feedthrough.measure(EdgeBench(0.0, name, 0.3))
    assert figures["out_min_v"] == pytest.approx(0.3)
