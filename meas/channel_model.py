"""Runner of the real-number channel model (model/bulroic_channel.sv) in Icarus Verilog.

The model instantiates the control RTL, so it is compiled with the kit's cell models. Lines run
one after another in one simulation, and each prints

    result INDEX DOUT VALID OVR UNR VCDS

with DOUT in Gray code and VCDS taken at the line's first strobe.
"""

import math
import os
import re
import subprocess
from pathlib import Path

from meas.gray import gray_to_binary

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "bulroic_channel.sv"
RTL = ROOT / "rtl" / "bulroic_ctrl.sv"
TOP = "bulroic_channel_run"

PARAM_NAMES = (
    *(f"int_gain_v_per_pc_{gain}" for gain in range(4)),
    "tft_tau_us",
    "ft_on_fc",
    "ft_step_fc",
    "ft_net_fc",
    *(f"lpf_tau_us_{code}" for code in range(4)),
    *(f"cds_gain_{gain}" for gain in range(4)),
    *(f"cds_reset_v_{gain}" for gain in range(4)),
    "ramp_held_v",
    "ramp_start_v",
    "ramp_slope_v_per_count",
    "cmp_offset_v",
    "cmp_gain",
    "cmp_delay_ns",
    "can_base_ff",
    "can_unit_ff",
)

# the numbers that the model's own reader takes: no inf, nan, hex or underscores
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
RESULT = re.compile(r"^result (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)$")
LINE_KEYS = ("charge_pc", "gain", "cdsg", "trim")
# the LPF code and the calibration line are 0 unless a line gives them
SETTING_TOPS = {"gain": 3, "cdsg": 3, "trim": 31, "lpf": 3, "cal": 1}


def parse_number(word, where):
    if not NUMBER.fullmatch(word):
        raise ValueError(f"{where}: '{word}' is not a number")
    value = float(word)
    if not math.isfinite(value):
        raise ValueError(f"{where}: '{word}' is not finite")
    return value


def read_params(path):
    """Every model parameter of a 'name value' file, once each and nothing else."""
    path = Path(path)
    params = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        where = f"{path}:{number}"
        if len(words) != 2:
            raise ValueError(f"{where}: not a name and a value")
        name, word = words
        if name not in PARAM_NAMES:
            raise ValueError(f"{where}: unknown parameter {name}")
        if name in params:
            raise ValueError(f"{where}: {name} given twice")
        params[name] = parse_number(word, where)
    check_names(params, path)
    return params


def check_names(params, where):
    missing = [name for name in PARAM_NAMES if name not in params]
    unknown = [name for name in params if name not in PARAM_NAMES]
    if missing or unknown:
        raise ValueError(f"{where}: missing {missing or 'none'}, unknown {unknown or 'none'}")


def write_params(path, params):
    check_names(params, "model parameters")
    rows = []
    for name in PARAM_NAMES:
        value = float(params[name])
        if not math.isfinite(value):
            raise ValueError(f"model parameter {name} is {value}")
        rows.append(f"{name} {value:.9g}")
    Path(path).write_text("\n".join(rows) + "\n")


def line_row(line, index):
    if not set(LINE_KEYS) <= set(line) <= set(LINE_KEYS) | set(SETTING_TOPS):
        raise ValueError(f"line {index} has keys {sorted(line)}, not {list(LINE_KEYS)} and perhaps lpf and cal")
    charge = float(line["charge_pc"])
    if not math.isfinite(charge):
        raise ValueError(f"line {index}: charge {charge}")
    settings = []
    for key, top in SETTING_TOPS.items():
        value = line.get(key, 0)
        if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= top:
            raise ValueError(f"line {index}: {key} {value!r} is not an integer from 0 to {top}")
        settings.append(str(value))
    return f"{charge:.9g} " + " ".join(settings)


def cell_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set, so the kit's cell models cannot be found")
    folder = Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    models = [folder / "sg13g2_stdcell.v", folder / "sg13g2_udp.v"]
    for model in models:
        if not model.is_file():
            raise RuntimeError(f"no cell model {model}")
    return models


def compile_model(folder, top=TOP, sources=(), name="channel"):
    """iverilog of the model, the control and the cells (and more sources) into folder/NAME.vvp."""
    folder = Path(folder)
    image = folder / f"{name}.vvp"
    log = folder / f"{name}_compile.log"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(image),
               *(str(path) for path in (*cell_models(), RTL, MODEL, *sources))]
    done = subprocess.run(command, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not image.is_file():
        raise RuntimeError(f"iverilog exited with {done.returncode}; see {log}")
    return image


def parse_results(text, count):
    """One result a line, in order, with known bits; RuntimeError otherwise."""
    failed = re.search(r"(?m)^(FATAL|ERROR|unknown control inputs).*$", text)
    if failed:
        raise RuntimeError(f"the model failed: {failed[0]}")
    results = []
    for line in text.splitlines():
        match = RESULT.match(line.strip())
        if not match:
            continue
        index, dout, valid, ovr, unr, vcds = match.groups()
        if int(index) != len(results):
            raise RuntimeError(f"result of line {index} where line {len(results)} was due")
        if not re.fullmatch(r"[01]{10}", dout) or any(bit not in ("0", "1") for bit in (valid, ovr, unr)):
            raise RuntimeError(f"line {index}: unknown output (DOUT {dout}, VALID {valid}, OVR {ovr}, UNR {unr})")
        if valid != "1":
            raise RuntimeError(f"line {index}: VALID is not asserted")
        try:
            vcds_v = parse_number(vcds, f"line {index} VCDS")
        except ValueError as error:
            raise RuntimeError(str(error)) from None
        gray = int(dout, 2)
        results.append({"code": gray_to_binary(gray), "gray": gray, "ovr": int(ovr), "unr": int(unr),
                        "vcds_v": vcds_v})
    if len(results) != count or f"lines {count}" not in text.splitlines():
        raise RuntimeError(f"the model gave {len(results)} results for {count} lines")
    return results


def run_lines(params, lines, folder):
    """Codes of the lines, run one after another in one simulation in folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not lines:
        raise ValueError("no lines to run")
    params_path = folder / "model_params.txt"
    lines_path = folder / "model_lines.txt"
    write_params(params_path, params)
    lines_path.write_text("\n".join(line_row(line, index) for index, line in enumerate(lines)) + "\n")

    image = compile_model(folder)
    done = subprocess.run(["vvp", "-n", image.name, f"+params={params_path.name}", f"+lines={lines_path.name}"],
                          cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / "model.log").write_text(text)
    if done.returncode != 0:
        raise RuntimeError(f"vvp exited with {done.returncode}; see {folder / 'model.log'}")
    return parse_results(text, len(lines))
