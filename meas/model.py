"""Parameters of the real-number model from block simulations, the model's records, and its
agreement with a whole-chain transistor conversion, run by signoff as a command bench.

Every block runs on transistors at this run's corner and sample: the front end (integrator,
LPF and CDS with the panel line) line by line at each gain and CDS gain, dark lines at nine
trim codes for the canceller, calibration lines at three codes for its capacitance, the LPF
alone at each LPF code, the ramp, and one comparator slice. The model then converts the same
lines as the whole-chain deck, which runs last.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from meas import channel_model
from meas.conversion import LINES, read_lines
from meas.feedthrough import SETTLED, BenchError, parse
from meas.gain_drift import expand
from meas.line_timing import times
from meas.spice import spiceinit

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

CONVERSION_PC = 0.08
FULL_SCALE_PC = 0.8
CHAIN_TRIM = 16
FIT_TIMES = (3e-6, 6e-6)
BEFORE = 20e-9

# front-end runs: name, GAIN, CDSG, TRIM, signal charge in pC (about 0.4 V at OUT or at VCDS)
FRONTEND_RUNS = (
    ("gain0", 0, 0, CHAIN_TRIM, 0.2),
    ("gain1", 1, 0, CHAIN_TRIM, 0.4),
    ("gain2", 2, 0, CHAIN_TRIM, 0.8),
    ("gain3", 3, 0, CHAIN_TRIM, 1.6),
    ("cds1", 0, 1, CHAIN_TRIM, 0.1),
    ("cds2", 0, 2, CHAIN_TRIM, 0.05),
    ("cds3", 0, 3, CHAIN_TRIM, 0.025),
)
CFEN = {0: (0, 0, 0), 1: (1, 0, 0), 2: (1, 1, 0), 3: (1, 1, 1)}
CDSEN = {0: (1, 1, 1), 1: (1, 1, 0), 2: (1, 0, 0), 3: (0, 0, 0)}

# The canceller is read from dark lines at CF = 4 pF, where the nine codes around the chain's
# keep OUT inside the OTA's swing. At 0.5 pF two codes under the best already take OUT below 0.65 V.
CANCELLER_GAIN = 3
CANCELLER_CODES = tuple(range(CHAIN_TRIM - 4, CHAIN_TRIM + 5))
CANCELLER_MEASURES = ("out_s1", "out_on", "out_low", "out_high")
SWING = (0.65, 2.5)

# calibration lines at the same CF, whose steps are the canceller's charge alone
CALIBRATION_CODES = (0, 16, 31)
LPF_CODES = (0, 1, 2, 3)
FRONTEND = ROOT / "benches" / "frontend.spice"
FRONTEND_MEASURES = tuple(f"{line}_{name}" for line in ("dark", "signal")
                          for name in ("out_s1", "out_t1", "out_t2", "out_end", "vlpf_s1", "vlpf_end", "vcds_held"))


# simulations

class Runner:
    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.header = Path(header).read_text()
        netlist = Path(netlist).read_text()
        # the harnesses use kit buffers, which a netlist of the channel's cells may not hold
        if not re.search(r"(?im)^\.subckt\s+sg13g2_buf_2\b", netlist):
            netlist += f"\n.include {STDCELLS}\n"
        self.netlist = netlist
        (self.folder / ".spiceinit").write_text(spiceinit())

    def run(self, name, title, body, names):
        path, log = self.folder / f"{name}.sp", self.folder / f"{name}.log"
        path.write_text("\n".join([title, self.header, self.netlist, expand(body, str(ROOT))]) + "\n.end\n")
        done = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, capture_output=True, text=True,
                              env=dict(os.environ, HOME=str(self.folder)))
        text = done.stdout + done.stderr
        log.write_text(text)
        if done.returncode != 0:
            raise BenchError(f"ngspice exited with {done.returncode}; see {log}")
        return parse(text, log, names)


def frontend_body(gain, cdsg, trim, charge_pc, phases):
    """A dark line, then a line of charge_pc, through the front-end harness at one setting."""
    settings = [f"cfen{bit}={level}" for bit, level in enumerate(CFEN[gain])]
    settings += [f"cdsen{bit}={level}" for bit, level in enumerate(CDSEN[cdsg])]
    settings += [f"trim{bit}={trim >> bit & 1}" for bit in range(5)]
    line = phases["line_end"]
    gate_on, sin_end = phases["s1_end"], phases["sin_end"]
    points = {
        "out_s1": ("out", gate_on - BEFORE),
        "out_t1": ("out", gate_on + FIT_TIMES[0]),
        "out_t2": ("out", gate_on + FIT_TIMES[1]),
        "out_end": ("out", sin_end - BEFORE),
        "vlpf_s1": ("vlpf", gate_on - BEFORE),
        "vlpf_end": ("vlpf", sin_end - BEFORE),
        "vcds_held": ("vcds", sin_end + 0.5 * (line - sin_end)),
    }
    measures = []
    for offset, tag in ((0.0, "dark"), (line, "signal")):
        for name, (node, at) in points.items():
            measures.append(f"meas tran {tag}_{name} find v({node}) at={offset + at:.6g}")
            measures.append(f'echo "result {tag}_{name} $&{tag}_{name}"')
    return f"""
.include $ROOT/benches/frontend.spice
.param {' '.join(settings)}

xrowdark gd far panel_pixel q=0
xrowsig gs far panel_pixel q={charge_pc * 1e-12:g}
xgd rd dvdd gd panel_gate
xgs rs dvdd gs panel_gate
brd rd 0 v = time < t_line_end ? v(gate) : 0
brs rs 0 v = time >= t_line_end ? v(gate) : 0

.control
save out vlpf vcds
tran 10n {2 * line:.6g}
{chr(10).join(measures)}
.endc
"""


def canceller_body(gain, code, phases, calibration=False):
    """One dark line at one trim code, OUT read before the gate and once the gate edge has settled.
    A calibration line keeps the pixel's gate low and CAN high through the read."""
    settings = [f"cfen{bit}={level}" for bit, level in enumerate(CFEN[gain])]
    settings += [f"trim{bit}={code >> bit & 1}" for bit in range(5)]
    reset_end, gate_on, sin_end = phases["rst_end"], phases["s1_end"], phases["sin_end"]
    if calibration:
        row = "xgd low dvdd gd panel_gate\nvlow low 0 0"
        start = f"alterparam t_can_end = {sin_end:.6g}\nreset\n"
    else:
        row = "xgd gate dvdd gd panel_gate"
        start = ""
    return f"""
.include $ROOT/benches/frontend.spice
.param {' '.join(settings)}

xrow gd far panel_pixel q=0
{row}

.control
save out
{start}tran 10n {sin_end:.6g}
meas tran out_s1 find v(out) at={gate_on - BEFORE:.6g}
meas tran out_on find v(out) at={gate_on + SETTLED:.6g}
meas tran out_low min v(out) from={reset_end:.6g} to={sin_end:.6g}
meas tran out_high max v(out) from={reset_end:.6g} to={sin_end:.6g}
{chr(10).join(f'echo "result {name} $&{name}"' for name in CANCELLER_MEASURES)}
.endc
"""


def canceller_drive(path=FRONTEND):
    """VPOS - VCAL of the front-end harness, from its parameter line."""
    found = {}
    for name in ("vpos", "vcal"):
        values = re.findall(rf"(?im)^\.param\b.*?\s{name}=([-+\d.eE]+)(?=\s|$)", Path(path).read_text())
        if len(values) != 1:
            raise BenchError(f"{path}: {name} found {len(values)} times")
        found[name] = float(values[0])
    drive = found["vpos"] - found["vcal"]
    if not drive > 0:
        raise BenchError(f"{path}: VPOS - VCAL is {drive:g} V, not a falling drive")
    return drive


def canceller_capacitance(calibration, gain_v_per_pc, drive_v):
    """Base and unit capacitance of the canceller in fF, from calibration lines at their codes."""
    base_fc, unit_fc = canceller_line(calibration, gain_v_per_pc)
    if not base_fc > 0:
        raise BenchError(f"a calibration line at code 0 reads {base_fc:.4g} fC, not a charge of signal sign")
    return base_fc / drive_v, unit_fc / drive_v


def lpf_body(code):
    """The lpf_tau deck at one LPF code, read at the nominal trim that the whole chain uses."""
    body = deck_body("lpf_tau")
    setting = re.compile(r"(?m)^\.param lpf_code=\d+$")
    if len(setting.findall(body)) != 1:
        raise BenchError("the lpf_tau deck needs exactly one '.param lpf_code=' line")
    return printed(setting.sub(f".param lpf_code={code}", body), ["tau_untrimmed_us"])


def check_taus(taus):
    """The four LPF time constants in us, each positive and longer than the code before."""
    if len(taus) != len(LPF_CODES):
        raise BenchError(f"{len(taus)} LPF time constants for {len(LPF_CODES)} codes")
    if not all(tau > 0 for tau in taus) or any(b <= a for a, b in zip(taus, taus[1:])):
        raise BenchError(f"the LPF time constants {taus} do not grow with the code")
    return list(taus)


def deck_body(bench):
    """A bench deck without its title line, for a run of its own."""
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    lines = text.splitlines()[1:]
    return "\n".join(line for line in lines if line.strip().lower() != ".end")


RAMP_FIGURES = ["counts_per_volt", "ramp_start_v", "ramp_held_v"]

# the comparator's own bench: its trip line against VCDS gives the offset at the stored level
# (VCDS at 2.2 V, the fifth line) and the slope Ca/Cb
COMPARATOR_FIGURES = ["trip5_mv", "slope", "delay_ns", "window_errors"]


# parameters

def step(run, line, name):
    return run[f"{line}_{name}"] - run[f"{line}_out_s1"]


def signal_less_dark(run, name):
    return step(run, "signal", name) - step(run, "dark", name)


def transfer(run, gate_time, fit_times=FIT_TIMES):
    """OUT's full step for the signal charge and the TFT's transfer time constant (s).

    The signal line less the dark one rises as A (1 - exp(-t / tau)) while the gate is on, and
    ends at A (1 - exp(-T / tau)), so A and tau follow from two points and the end.
    """
    d1, d2, end = (signal_less_dark(run, name) for name in ("out_t1", "out_t2", "out_end"))
    if not 0 < d1 < d2 < end:
        raise BenchError(f"the signal line does not rise steadily: {d1:.4g}, {d2:.4g}, {end:.4g} V")
    amplitude = end
    for _ in range(50):
        tau = (fit_times[1] - fit_times[0]) / math.log((amplitude - d1) / (amplitude - d2))
        amplitude = end / (1 - math.exp(-gate_time / tau))
    return amplitude, tau


def cds_gain(run):
    lpf = ((run["signal_vlpf_end"] - run["signal_vlpf_s1"]) - (run["dark_vlpf_end"] - run["dark_vlpf_s1"]))
    gain = -(run["signal_vcds_held"] - run["dark_vcds_held"]) / lpf
    if not gain > 0:
        raise BenchError(f"the CDS gain is {gain:.4g}, not an inverting gain")
    return gain


def cds_reset(run, gain):
    """VCDS that a zero input change would hold: the dark line's held level less its own input."""
    return run["dark_vcds_held"] + gain * (run["dark_vlpf_end"] - run["dark_vlpf_s1"])


def check_swing(canceller):
    """BenchError unless OUT stayed inside the OTA's swing in every canceller run."""
    low, high = SWING
    outside = [f"code {code} ({run['out_low']:.3f} to {run['out_high']:.3f} V)" for code, run in sorted(canceller.items())
               if not low <= run["out_low"] <= run["out_high"] <= high]
    if outside:
        raise BenchError(f"OUT leaves {low:g} to {high:g} V in the canceller runs at {', '.join(outside)}, "
                         f"so their steps are clipped")


def canceller_line(canceller, gain_v_per_pc):
    """Residual at code 0 and its step per code in fC of signal sign, a least-squares line over the codes.

    canceller maps each trim code to its dark line, read through gain_v_per_pc.
    """
    check_swing(canceller)
    if len(canceller) < 2:
        raise BenchError(f"the canceller was run at {len(canceller)} code, too few for a step")
    codes = sorted(canceller)
    residuals = [1000 * (canceller[code]["out_on"] - canceller[code]["out_s1"]) / gain_v_per_pc for code in codes]
    mean_code = sum(codes) / len(codes)
    mean_residual = sum(residuals) / len(residuals)
    slope = (sum((code - mean_code) * (residual - mean_residual) for code, residual in zip(codes, residuals))
             / sum((code - mean_code) ** 2 for code in codes))
    if not slope > 0:
        raise BenchError(f"the canceller's residual changes by {slope:.4g} fC per code, not a rising step")
    return mean_residual - slope * mean_code, slope


def parameters(frontend, lpf_tau_us, ramp, comparator, phases, canceller, calibration, drive_v):
    """Model parameters from the block results.

    frontend maps each FRONTEND_RUNS name to its run, canceller each CANCELLER_CODES code and
    calibration each CALIBRATION_CODES code. lpf_tau_us holds the time constant of each LPF code.
    """
    gate_time = phases["gate_end"] - phases["s1_end"]
    charge = {name: charge_pc for name, _, _, _, charge_pc in FRONTEND_RUNS}
    params = {}
    tau = None
    for gain in range(4):
        name = f"gain{gain}"
        amplitude, run_tau = transfer(frontend[name], gate_time)
        params[f"int_gain_v_per_pc_{gain}"] = amplitude / charge[name]
        tau = tau or run_tau
    params["tft_tau_us"] = 1e6 * tau

    # feedthrough charges in fC of signal sign
    params["ft_on_fc"], params["ft_step_fc"] = canceller_line(canceller, params[f"int_gain_v_per_pc_{CANCELLER_GAIN}"])
    params["ft_net_fc"] = 1000 / params["int_gain_v_per_pc_0"] * step(frontend["gain0"], "dark", "out_end")
    for code, tau in zip(LPF_CODES, check_taus(lpf_tau_us)):
        params[f"lpf_tau_us_{code}"] = tau
    params["can_base_ff"], params["can_unit_ff"] = canceller_capacitance(
        calibration, params[f"int_gain_v_per_pc_{CANCELLER_GAIN}"], drive_v)

    for cdsg, name in enumerate(("gain0", "cds1", "cds2", "cds3")):
        gain = cds_gain(frontend[name])
        params[f"cds_gain_{cdsg}"] = gain
        params[f"cds_reset_v_{cdsg}"] = cds_reset(frontend[name], gain)

    if not ramp["counts_per_volt"] > 0:
        raise BenchError(f"the ramp gives {ramp['counts_per_volt']:g} counts per volt")
    if not ramp["ramp_held_v"] > ramp["ramp_start_v"]:
        raise BenchError(f"the ramp starts at {ramp['ramp_start_v']:g} V, not below its held {ramp['ramp_held_v']:g} V")
    params["ramp_held_v"] = ramp["ramp_held_v"]
    params["ramp_start_v"] = ramp["ramp_start_v"]
    params["ramp_slope_v_per_count"] = 1 / ramp["counts_per_volt"]
    if comparator["window_errors"] != 0 or not comparator["slope"] > 0:
        raise BenchError(f"the comparator's trip line is not resolved: {comparator}")
    params["cmp_offset_v"] = 1e-3 * comparator["trip5_mv"]
    params["cmp_gain"] = comparator["slope"]
    params["cmp_delay_ns"] = comparator["delay_ns"]
    return params


def records(model, transistor):
    """Figures of the model's conversions against the transistors' dark and 0.08 pC lines."""
    dark, signal, quarter, three_quarters = (line["code"] for line in model)
    for line, name in zip(model, ("dark", "0.08 pC", "25 %", "75 %")):
        if line["ovr"] or line["unr"]:
            raise BenchError(f"the model's {name} line is out of range")
    if quarter <= dark:
        raise BenchError(f"the model's 25 % line reads {quarter}, not above its dark line {dark}")
    model_net = signal - dark
    transistor_net = transistor["signal"]["code"] - transistor["dark"]["code"]
    return {
        "agreement_lsb": abs(model_net - transistor_net),
        "agreement_signed_lsb": model_net - transistor_net,
        "model_net_code": model_net,
        "transistor_net_code": transistor_net,
        "transistor_dark_code": transistor["dark"]["code"],
        "code_25": quarter,
        "code_75": three_quarters,
        "gain_ratio": round((three_quarters - dark) / (quarter - dark), 4),
        "net_75": three_quarters - dark,
        "dark_code": dark,
    }


def model_lines():
    charges = (0.0, CONVERSION_PC, 0.25 * FULL_SCALE_PC, 0.75 * FULL_SCALE_PC)
    return [{"charge_pc": charge, "gain": 0, "cdsg": 0, "trim": CHAIN_TRIM} for charge in charges]


# the bench

def measure(folder, header, netlist, vddl):
    runner = Runner(folder, header, netlist)
    phases = times()

    frontend = {}
    for name, gain, cdsg, trim, charge_pc in FRONTEND_RUNS:
        frontend[name] = runner.run(f"model_frontend_{name}", f"bulroic model front end {name}",
                                    frontend_body(gain, cdsg, trim, charge_pc, phases), FRONTEND_MEASURES)
    canceller = {code: runner.run(f"model_canceller_{code:02d}", f"bulroic model canceller code {code}",
                                  canceller_body(CANCELLER_GAIN, code, phases), CANCELLER_MEASURES)
                 for code in CANCELLER_CODES}
    calibration = {code: runner.run(f"model_calibration_{code:02d}", f"bulroic model calibration code {code}",
                                    canceller_body(CANCELLER_GAIN, code, phases, calibration=True), CANCELLER_MEASURES)
                   for code in CALIBRATION_CODES}
    taus = [runner.run(f"model_lpf_{code}", f"bulroic model lpf code {code}", lpf_body(code), ["tau_untrimmed_us"])["tau_untrimmed_us"]
            for code in LPF_CODES]
    ramp = runner.run("model_ramp", "bulroic model ramp", printed(deck_body("ramp_slope"), RAMP_FIGURES), RAMP_FIGURES)
    comparator = runner.run("model_comparator", "bulroic model comparator",
                            printed(deck_body("comparator"), COMPARATOR_FIGURES), COMPARATOR_FIGURES)
    params = parameters(frontend, taus, ramp, comparator, phases, canceller, calibration, canceller_drive())
    channel_model.write_params(Path(folder) / "model_params.txt", params)

    model = channel_model.run_lines(params, model_lines(), str(Path(folder) / "model"))

    codes = Path(folder) / "conversion.txt"
    codes.unlink(missing_ok=True)
    runner.run("model_conversion", "bulroic model transistor conversion", deck_body("conversion"), [])
    transistor = read_lines(codes, vddl, LINES["conversion"])
    return params, records(model, transistor)


def printed(body, names):
    """The deck with an echo of each printed figure, in the form that parse reads."""
    echoes = "\n".join(f'echo "result {name} $&{name}"' for name in names)
    if body.count(".endc") != 1:
        raise BenchError("a block deck needs exactly one .endc")
    return body.replace(".endc", echoes + "\n.endc")


def main():
    try:
        folder, header, netlist = (os.environ[name] for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
        vddl = float(os.environ["SIGNOFF_VDDL"])
    except KeyError as missing:
        print(f"meas.model: {missing.args[0]} is not set", file=sys.stderr)
        return 1
    try:
        params, figures = measure(folder, header, netlist, vddl)
    except (BenchError, OSError, ValueError, RuntimeError) as failure:
        print(f"meas.model: {failure}", file=sys.stderr)
        return 1
    for name in channel_model.PARAM_NAMES:
        print(f"* {name} {params[name]:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
