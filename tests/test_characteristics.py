import json

import pytest

from doc import characteristics

LIMITS = """
[[corner]]
name = "tt"

[[spec]]
name = "pm_reset"
figure = "loop_reset.pm_deg"
min = 60
unit = "deg"
about = "Integrator phase margin during reset"

[[spec]]
name = "model_agreement"
figure = "model.agreement_lsb"
max = 2
unit = "LSB"
about = "Model against transistors"

[[spec]]
name = "conversion_mismatch"
figure = "conversion.net_code"
min = 94
max = 110
samples = 2
unit = "codes"
about = "Conversion with mismatch"
"""

CONFIG = """include = "signoff/bulroic.limits.toml"

[[cell]]
name = "integrator"
extracted = "build/merged/integrator.spice"

[[cell]]
name = "cds"
extracted = "build/merged/cds.spice"

[[bench]]
name = "conversion"
deck = "benches/conversion.sp"

[[bench]]
name = "loop_reset"
deck = "benches/loop_reset.sp"

[[bench]]
name = "inl_ramp"
deck = "benches/inl_ramp.sp"

[[bench]]
name = "gain_drift"
command = "python3 -m meas.gain_drift"
cell = ["integrator", "ramp"]

[[spec]]
name = "inl_ramp"
figure = "inl_ramp.inl_pct"
max = 0.25
unit = "% FS"
about = "Ramp INL"

[[spec]]
name = "gain_drift"
figure = "gain_drift.drift_pct"
max = 2
unit = "%"
about = "Conversion gain drift"
"""

DECKS = {
    "chain.spice": ".include $ROOT/spice/channel.spice\n.include $ROOT/build/xschem/cds.spice\n",
    "conversion.sp": "bulroic whole chain\n.include $ROOT/benches/chain.spice\n.end\n",
    "loop_reset.sp": "bulroic reset loop\nxint avdd 0 in out fb vref ib rst rstb\n+ vpos vcal integrator\n.end\n",
    "inl_ramp.sp": "bulroic ramp\nxdut avdd 0 vramp ib rrst rrstb vramp0 ramp\nxrow g far panel_pixel q={1 * qstep}\n.end\n",
}

PHASE_MARGINS = [("tt", 75.5), ("ss_hot", 74.7), ("ss_cold", 72.5), ("ff_cold", 69.3)]


CHANNEL = """.subckt channel avdd vss in comp
xint avdd vss in out out vref ib rst rstb vpos vcal integrator
xcds avdd vss out vcds vcds sum vref ib s1 s1b sin sinb
+ en0 en1 en2 cds
xramp avdd vss vramp ib rrst rrstb vramp0 ramp
.ends channel
"""


def project(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "benches").mkdir()
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "channel.spice").write_text(CHANNEL)
    (tmp_path / "signoff" / "bulroic.limits.toml").write_text(LIMITS)
    (tmp_path / "signoff" / "bulroic.toml").write_text(CONFIG)
    for name, text in DECKS.items():
        (tmp_path / "benches" / name).write_text(text)
    return tmp_path / "signoff" / "bulroic.toml"


def run_folder(tmp_path, rows, verdict="FAIL"):
    folder = tmp_path / "run"
    (folder / "spec").mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},u,schematic" for row, where, value in rows]
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    items = [{"name": "pm_reset", "status": "pass", "text": ""},
             {"name": "model_agreement", "status": "fail", "text": "", "pending": "not built"},
             {"name": "conversion_mismatch", "status": "fail", "text": ""}]
    report = {"name": "bulroic", "verdict": verdict, "checks": {"spec": {"items": items, "notes": []}}}
    (folder / "report.json").write_text(json.dumps(report))
    return folder


def generate(tmp_path, config, folder):
    output = tmp_path / "characteristics.rst"
    code = characteristics.main([str(folder), str(output), "--run", "test run", "--config", str(config)])
    return code, output.read_text() if code == 0 else ""


def table(text):
    """{row: [cells after the row name]} of the generated list-table."""
    cells = []
    for line in text.splitlines():
        if line.startswith("   * -"):
            cells.append([line[6:].strip()])
        elif line.startswith("     -"):
            cells[-1].append(line[6:].strip())
    return {row[0].strip("`"): row[1:] for row in cells[1:]}


@pytest.mark.parametrize("reverse", [False, True])
def test_least_typical_greatest_in_either_order(tmp_path, reverse):
    config = project(tmp_path)
    rows = [("pm_reset", where, value) for where, value in PHASE_MARGINS]
    rows += [("gain_drift", "tt temp=-20 vdd=3.0", 0.02), ("gain_drift", "ff_cold temp=85 vdd=3.0", 0.04),
             ("gain_drift", "tt temp=85 vdd=3.6", 0.03), ("gain_drift", "ss_hot temp=-20 vdd=3.6", 0.01)]
    rows += [("conversion_mismatch", "tt sample 1", 103), ("conversion_mismatch", "tt sample 2", 93)]
    code, text = generate(tmp_path, config, run_folder(tmp_path, rows[::-1] if reverse else rows))
    assert code == 0
    found = table(text)
    assert found["pm_reset"][1:5] == ["at least 60", "69.3", "75.5", "75.5"]
    assert found["pm_reset"][6] == "met"
    assert found["gain_drift"][2:5] == ["0.01", "0.03", "0.04"]
    assert found["conversion_mismatch"][2:5] == ["93", "", "103"]
    assert found["conversion_mismatch"][6] == "missed"


def test_row_without_value_is_not_measured(tmp_path):
    config = project(tmp_path)
    code, text = generate(tmp_path, config, run_folder(tmp_path, [("pm_reset", "tt", 70)]))
    assert code == 0
    assert table(text)["model_agreement"][2:5] == ["", "not measured", ""]
    assert table(text)["model_agreement"][6] == "pending"
    assert text.startswith(".. generated by python3 -m doc.characteristics ")
    assert "test run" in text.splitlines()[0]


def test_source_labels(tmp_path):
    config = project(tmp_path)
    code, text = generate(tmp_path, config, run_folder(tmp_path, [("pm_reset", "tt", 70)]))
    assert code == 0
    found = table(text)
    assert found["model_agreement"][-1] == "model"
    assert found["conversion_mismatch"][-1] == "extracted integrator, cds"
    assert found["pm_reset"][-1] == "extracted integrator"
    assert found["gain_drift"][-1] == "extracted integrator"
    assert found["inl_ramp"][-1] == "schematic"


def test_missing_include_fails(tmp_path):
    config = project(tmp_path)
    (tmp_path / "spice" / "channel.spice").unlink()
    code, _ = generate(tmp_path, config, run_folder(tmp_path, [("pm_reset", "tt", 70)]))
    assert code == 1


@pytest.mark.parametrize("value", ["1O2", "nan", ""])
def test_garbled_value_fails(tmp_path, value):
    config = project(tmp_path)
    code, _ = generate(tmp_path, config, run_folder(tmp_path, [("pm_reset", "tt", value)]))
    assert code == 1


def test_unknown_row_fails(tmp_path):
    config = project(tmp_path)
    code, _ = generate(tmp_path, config, run_folder(tmp_path, [("pm_rest", "tt", 70)]))
    assert code == 1


@pytest.mark.parametrize("missing", ["spec/values.csv", "report.json"])
def test_missing_file_fails(tmp_path, missing):
    config = project(tmp_path)
    folder = run_folder(tmp_path, [("pm_reset", "tt", 70)])
    (folder / missing).unlink()
    code, _ = generate(tmp_path, config, folder)
    assert code == 1


def test_garbled_report_fails(tmp_path):
    config = project(tmp_path)
    folder = run_folder(tmp_path, [("pm_reset", "tt", 70)])
    (folder / "report.json").write_text('{"name": "bulroic", "checks": {}}')
    code, _ = generate(tmp_path, config, folder)
    assert code == 1
