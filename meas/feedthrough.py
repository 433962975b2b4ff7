"""Trim search of the feedthrough canceller, run by signoff as a command bench.

The OUT step across the gate-on edge of a dark line is referred to the input with the
charge gain of the same corner and sample, taken from a 0.08 pC line at the best code
less its dark line. A positive residual means that the canceller took out more charge
than the gate put in. A 0.78 pC line at the best code takes OUT near full scale for the
top of its swing.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from meas.line_timing import times
from meas.trim_search import SearchError, search

PANEL = Path(__file__).resolve().parent.parent / "benches" / "models" / "panel.spice"
CHARGE_PC = 0.08
BRIGHT_PC = 0.78
CODES = 32

# sample points around the edges, seconds
BEFORE = 50e-9
SETTLED = 8e-6

MEASURES = ("out_pre_on", "out_on", "out_end", "on_min", "on_max", "off_min", "off_max")


class BenchError(Exception):
    pass


def deck(header, netlist, code, charge_pc, phases=None):
    """One line at one trim code, with a pixel carrying charge_pc."""
    phases = phases or times()
    reset_end, gate_on, gate_off, stop = (phases[name] for name in ("rst_end", "s1_end", "gate_end", "sin_end"))
    if gate_on + SETTLED >= gate_off:
        raise BenchError(f"the gate is on for {1e6 * (gate_off - gate_on):g} us, too short to sample OUT settled")
    bits = "\n".join(f"rtrim{bit} {'high' if code >> bit & 1 else 'low'} trim{bit} 1k" for bit in range(5))
    edge = 2e-9
    return f"""feedthrough code {code} charge {charge_pc:g} pC
.include "{header}"
.include "{netlist}"
.include "{PANEL}"
.param vref_int=0.7 vpos=1.7 vcal=0.5

vavdd avdd 0 {{vdd}}
vdvdd dvdd 0 {{vddl}}
iib avdd ib 10u
vrefs vrefs 0 {{vref_int}}
rref vrefs vref 100
vposs vposs 0 {{vpos}}
rpos vposs vpos 100
vcals vcals 0 {{vcal}}
rcal vcals vcal 100

vhigh high 0 {{vdd}}
vlow low 0 0
vrst rsts 0 pwl(0 {{vdd}} {reset_end:.6g} {{vdd}} {reset_end + edge:.6g} 0)
rrst rsts rst 1k
vrstb rstbs 0 pwl(0 0 {reset_end:.6g} 0 {reset_end + edge:.6g} {{vdd}})
rrstb rstbs rstb 1k
vcan cans 0 pwl(0 0 {gate_on:.6g} 0 {gate_on + edge:.6g} {{vdd}} {gate_off:.6g} {{vdd}} {gate_off + edge:.6g} 0)
rcan cans can 1k
vcanb canbs 0 pwl(0 {{vdd}} {gate_on:.6g} {{vdd}} {gate_on + edge:.6g} 0 {gate_off:.6g} 0 {gate_off + edge:.6g} {{vdd}})
rcanb canbs canb 1k
rcfen0 low cfen0 1k
rcfen1 low cfen1 1k
rcfen2 low cfen2 1k
{bits}

xint avdd 0 in out out vref ib rst rstb cfen0 cfen1 cfen2 can canb trim0 trim1 trim2 trim3 trim4 vpos vcal integrator
xlpf avdd 0 out lpfout vref rst rstb low high low high low high low high high low lpf
xcds lpfout 0 cap_cmim w=36.5u l=36.5u

vreq reqs 0 pwl(0 0 {gate_on:.6g} 0 {gate_on + edge:.6g} {{vddl}} {gate_off:.6g} {{vddl}} {gate_off + edge:.6g} 0)
rreq reqs req 1k
xgate req dvdd gate panel_gate
xline in far panel_line
xpixel gate far panel_pixel vref={{vref_int}} q={charge_pc * 1e-12:g}

.control
save out
tran 10n {stop:.6g}
meas tran out_pre_on find v(out) at={gate_on - BEFORE:.6g}
meas tran out_on find v(out) at={gate_on + SETTLED:.6g}
meas tran out_end find v(out) at={stop - BEFORE:.6g}
meas tran on_min min v(out) from={gate_on - BEFORE:.6g} to={gate_on + SETTLED:.6g}
meas tran on_max max v(out) from={gate_on - BEFORE:.6g} to={gate_on + SETTLED:.6g}
meas tran off_min min v(out) from={gate_off - BEFORE:.6g} to={stop - BEFORE:.6g}
meas tran off_max max v(out) from={gate_off - BEFORE:.6g} to={stop - BEFORE:.6g}
{chr(10).join(f'echo "result {name} $&{name}"' for name in MEASURES)}
.endc
.end
"""


FAILURE = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|\bmeas(ure)?\b.*\bfailed|no such vector")


def parse(text, log, names=MEASURES):
    """The 'result' lines of one run, or BenchError if the run failed or any of names is missing."""
    if FAILURE.search(text):
        line = FAILURE.search(text)[0].strip()
        raise BenchError(f"ngspice failed ({line}); see {log}")
    found = {}
    for name, value in re.findall(r"(?m)^result (\w+) (\S+)\s*$", text):
        try:
            found[name] = float(value)
        except ValueError:
            raise BenchError(f"{name} = {value} is no number; see {log}") from None
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise BenchError(f"no {', '.join(missing)} in {log}")
    return found


class Bench:
    def __init__(self, folder, header, netlist):
        self.folder, self.header, self.netlist = Path(folder), header, netlist
        self.runs = {}

    def simulate(self, code, charge_pc):
        key = (code, charge_pc)
        if key not in self.runs:
            name = f"feedthrough_{1000 * charge_pc:.0f}fc_{code:02d}"
            path = self.folder / f"{name}.sp"
            log = self.folder / f"{name}.log"
            path.write_text(deck(self.header, self.netlist, code, charge_pc))
            done = subprocess.run(["ngspice", "-b", str(path)], cwd=self.folder, capture_output=True, text=True)
            text = done.stdout + done.stderr
            log.write_text(text)
            if done.returncode != 0:
                raise BenchError(f"ngspice exited with {done.returncode}; see {log}")
            self.runs[key] = parse(text, log)
        return self.runs[key]

    def dark_step(self, code):
        run = self.simulate(code, 0.0)
        return run["out_on"] - run["out_pre_on"]


def charge_gain(dark, signal, charge_pc):
    """V/pC from whole-line steps, the dark line of the same code taken off."""
    gain = ((signal["out_end"] - signal["out_pre_on"]) - (dark["out_end"] - dark["out_pre_on"])) / charge_pc
    if not math.isfinite(gain) or gain <= 0:
        raise BenchError(f"the charge gain is {gain:g} V/pC, so no residual can be referred to the input")
    return gain


def measure(bench):
    # the search works on OUT steps, which are the residuals up to the positive charge gain
    best, steps = search(bench.dark_step, 0, CODES - 1)
    dark = bench.simulate(best, 0.0)
    signal = bench.simulate(best, CHARGE_PC)
    bright = bench.simulate(best, BRIGHT_PC)
    gain = charge_gain(dark, signal, CHARGE_PC)
    residual_fc = 1000 * steps[best] / gain

    # the bright line takes OUT near full scale, so it bounds the top of the swing only
    runs = [dark, signal]
    return {
        "residual_fc": abs(residual_fc),
        "residual_signed_fc": residual_fc,
        "best_code": best,
        "charge_gain_v_per_pc": gain,
        "out_min_v": min(min(run["on_min"], run["off_min"]) for run in runs),
        "out_max_v": max(max(run["on_max"], run["off_max"]) for run in runs + [bright]),
        "runs": len(bench.runs),
    }, {code: 1000 * step / gain for code, step in steps.items()}


def main():
    try:
        folder, header, netlist = (os.environ[name] for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    except KeyError as missing:
        print(f"meas.feedthrough: {missing.args[0]} is not set", file=sys.stderr)
        return 1
    if not PANEL.is_file():
        print(f"meas.feedthrough: {PANEL} is missing", file=sys.stderr)
        return 1
    try:
        figures, residuals = measure(Bench(folder, header, netlist))
    except (BenchError, SearchError) as failure:
        print(f"meas.feedthrough: {failure}", file=sys.stderr)
        return 1
    for code, residual in sorted(residuals.items()):
        print(f"* code {code}: {residual:+.2f} fC")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
