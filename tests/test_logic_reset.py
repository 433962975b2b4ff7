import os
import subprocess
import sys

import pytest

from meas.logic_reset import RTL, parse, run

CLEAN = """reset: 0 of 31 output bits unknown over 12 samples
tests/rtl/reset_tb.sv:83: $finish called at 4105000 (1ps)
"""

TRIM_LEFT_OPEN = """unknown trimo[0] = x, 1 cycles after reset, clk high
unknown trimo[1] = x, 1 cycles after reset, clk high
unknown trimo[2] = x, 1 cycles after reset, clk high
reset: 3 of 31 output bits unknown over 12 samples
"""


def test_clean_log():
    assert parse(CLEAN) == (0, 31)


def test_unknown_bits_counted():
    assert parse(TRIM_LEFT_OPEN) == (3, 31)


@pytest.mark.parametrize("log", [
    "",
    "reset: 0 of 31 output bits\n",
    "reset: 0 of 0 output bits unknown over 12 samples\n",
    "reset: 0 of 31 output bits unknown over 0 samples\n",
    CLEAN + CLEAN,
    TRIM_LEFT_OPEN.replace("reset: 3", "reset: 2"),
    "unknown rst = x, 1 cycles after reset, clk low\n" + CLEAN,
])
def test_garbled_log_fails(log):
    with pytest.raises(ValueError):
        parse(log)


def test_missing_cell_models_fail(tmp_path):
    environment = dict(os.environ, PDK_ROOT=str(tmp_path / "none"))
    result = subprocess.run([sys.executable, "-m", "meas.logic_reset", str(tmp_path)],
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""


def test_control_resets_every_output(tmp_path):
    assert run(tmp_path) == (0, 35)


def test_open_trim_register_found(tmp_path):
    # the trim register left out of the reset leaves exactly its five output bits unknown
    text = RTL.read_text()
    assert text.count("            trimo  <= '0;\n") == 1
    faulty = tmp_path / "bulroic_ctrl.sv"
    faulty.write_text(text.replace("            trimo  <= '0;\n", "", 1))
    assert run(tmp_path, faulty) == (5, 35)
