import argparse
import csv
import json
import math
import re
import shlex
import sys
import textwrap
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COLUMNS = ["row", "where", "value", "unit", "netlist"]
STRETCH_NOTE = re.compile(r"^stretch row (\S+), (met|missed|measured|not measured)\b")


class SheetError(Exception):
    pass


# configuration

def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise SheetError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise SheetError(f"{path}: {error}") from None


def load_config(path):
    """Rows, benches and extracted cells of a configuration and its include, rows in table order."""
    path = Path(path)
    root = path.resolve().parent.parent
    own = read_toml(path)
    parts = [read_toml(root / own["include"]), own] if "include" in own else [own]

    specs, benches, extracted, corners = {}, {}, [], []
    for part in parts:
        corners += [corner["name"] for corner in part.get("corner", [])]
        for spec in part.get("spec", []):
            if spec["name"] in specs:
                raise SheetError(f"row {spec['name']} is defined twice")
            specs[spec["name"]] = spec
        for bench in part.get("bench", []):
            benches[bench["name"]] = bench
        for cell in part.get("cell", []):
            if "extracted" in cell and cell["name"] not in extracted:
                extracted.append(cell["name"])
    return {"root": root, "specs": specs, "benches": benches, "extracted": extracted, "corners": corners}


# source of each figure

def statements(text):
    """Deck lines with continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def instantiated(deck, root, seen):
    """Names of the subcircuits that a deck and the project files it includes instantiate."""
    if deck in seen:
        return set()
    seen.add(deck)
    try:
        text = deck.read_text()
    except OSError as error:
        raise SheetError(f"cannot read deck {deck}: {error.strerror}") from None

    cells = set()
    for line in statements(text):
        words = line.split()
        if words[0].lower() in (".include", ".inc") and len(words) > 1:
            target = words[1].strip("'\"").replace("$ROOT", str(root))
            target = Path(target) if Path(target).is_absolute() else deck.parent / target
            try:
                relative = target.resolve().relative_to(root).as_posix()
            except ValueError:
                continue
            # build/ holds generated netlists, which define cells but place none of the bench's own
            if relative.startswith("build/"):
                continue
            cells |= instantiated(target.resolve(), root, seen)
        elif words[0][0] in "xX":
            names = [word for word in re.sub(r"\{[^}]*\}", "", line).split() if "=" not in word]
            cells.add(names[-1])
    return cells


def source(spec, config):
    """The drawn blocks that a row's bench simulates extracted, or the model, the logic or the schematics."""
    bench_name = spec["figure"].split(".")[0]
    if bench_name == "model":
        return "model"
    if bench_name.startswith("logic"):
        return "logic"
    bench = config["benches"].get(bench_name)
    if bench is None:
        return ""
    if "command" in bench:
        cells = set(bench.get("cell", []))
    else:
        cells = instantiated((config["root"] / bench["deck"]).resolve(), config["root"], set())
    drawn = [name for name in config["extracted"] if name in cells]
    return "extracted " + ", ".join(drawn) if drawn else "schematic"


# run folder

def read_values(path, specs):
    """{row: [(where, value)]} from values.csv, every row known and every value a finite number."""
    values = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.reader(handle)
            header = next(reader, None)
            if header != COLUMNS:
                raise SheetError(f"{path}: the header must be {','.join(COLUMNS)}")
            for number, fields in enumerate(reader, 2):
                if not fields:
                    continue
                if len(fields) != len(COLUMNS):
                    raise SheetError(f"{path}:{number}: {len(COLUMNS)} fields expected")
                row, where, text = fields[0], fields[1], fields[2]
                if row not in specs:
                    raise SheetError(f"{path}:{number}: unknown row {row}")
                try:
                    value = float(text)
                except ValueError:
                    raise SheetError(f"{path}:{number}: {text!r} is not a number") from None
                if not math.isfinite(value):
                    raise SheetError(f"{path}:{number}: {text!r} is not a finite number")
                values.setdefault(row, []).append((where, value))
    except OSError as error:
        raise SheetError(f"cannot read {path}: {error.strerror}") from None
    except (UnicodeDecodeError, csv.Error) as error:
        raise SheetError(f"{path}: {error}") from None
    return values


def read_report(path):
    """The verdict, and {row: status} for the rows that the run judged or printed as stretch."""
    try:
        report = json.loads(Path(path).read_text())
        verdict = report["verdict"]
        spec = report["checks"]["spec"]
        items, notes = spec["items"], spec.get("notes", [])
        statuses = {}
        for item in items:
            if item["status"] == "pass":
                statuses[item["name"]] = "met"
            elif item.get("pending"):
                statuses[item["name"]] = "pending"
            else:
                statuses[item["name"]] = "missed"
        for note in notes:
            match = STRETCH_NOTE.match(note)
            if match:
                state = match.group(2)
                statuses[match.group(1)] = f"stretch, {state}" if state in ("met", "missed") else "stretch"
    except OSError as error:
        raise SheetError(f"cannot read {path}: {error.strerror}") from None
    except (ValueError, KeyError, TypeError) as error:
        raise SheetError(f"{path} is no signoff report ({error})") from None
    if not isinstance(verdict, str):
        raise SheetError(f"{path}: the verdict is not text")
    return report.get("name"), verdict, statuses


# one row of the table

def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if high is not None:
        return f"at most {high:g}"
    if low is not None:
        return f"at least {low:g}"
    return "none"


def worst(values, spec):
    """The value nearest to, or furthest past, the row's limit, or the largest if it has none."""
    low, high = spec.get("min"), spec.get("max")
    if low is None and high is None:
        return max(values)

    def margin(value):
        return min(value - low if low is not None else math.inf, high - value if high is not None else math.inf)
    return min(values, key=margin)


def summary(spec, found):
    """(least, typical, greatest), typical None where the row has no tt value of its own."""
    numbers = [value for _, value in found]
    samples = [where for where, _ in found if re.search(r"\bsample\b", where)]
    typical = [value for where, value in found if where.split()[0] == "tt" and not re.search(r"\bsample\b", where)]
    return min(numbers), (worst(typical, spec) if typical and not samples else None), max(numbers)


def number(value):
    if value is None:
        return ""
    text = f"{value:.5g}"
    return "0" if text == "-0" else text


def cell(text):
    text = re.sub(r"([\\*`|])", r"\\\1", str(text))
    # a cell of punctuation alone, such as %, would read as a section rule
    return "\\" + text if re.fullmatch(r"[^\w\s\\]+", text) else text


def table_rows(config, values, statuses):
    rows = []
    for name, spec in config["specs"].items():
        found = values.get(name)
        if found:
            least, typical, greatest = (number(value) for value in summary(spec, found))
        else:
            least, typical, greatest = "", "not measured", ""
        if name in statuses:
            status = statuses[name]
        elif spec.get("stretch"):
            status = "stretch"
        else:
            status = "not run"
        rows.append([f"``{name}``", cell(spec.get("about", "")), limit_text(spec), least, typical, greatest,
                     cell(spec.get("unit", "")), status, source(spec, config)])
    return rows


# output

def listed(names):
    return " and ".join([", ".join(names[:-1]), names[-1]]) if len(names) > 1 else "".join(names)


def render(command, run_text, verdict, corners, rows):
    header = ["Row", "Parameter", "Limit", "Min", "Typ", "Max", "Unit", "Status", "Source"]
    lines = [
        f".. generated by {command}, from the {run_text}; regenerate it rather than edit it",
        "",
        f".. |run| replace:: {run_text}",
        "",
        *textwrap.wrap(
            f"The figures are from the {run_text}, whose sign-off verdict was {verdict}. Min and max are "
            f"taken over the corners {listed(corners)}, and over the supply and temperature "
            "points of a row that sweeps them. Typ is the value at tt, and the worst of them where a row "
            "has several at tt. A mismatch row gives its least and greatest sample at tt. The source says "
            "whether a figure comes from the real-number model, the logic or the schematics, or names the "
            "drawn blocks that its bench simulates extracted, with every other block as a schematic.", 100),
        "",
        ".. list-table:: Electrical characteristics",
        "   :header-rows: 1",
        "   :widths: 14 40 10 8 8 8 7 8 14",
        "",
    ]
    for row in [header] + rows:
        for index, text in enumerate(row):
            lead = "   * - " if index == 0 else "     - "
            lines.append((lead + text).rstrip())
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m doc.characteristics",
                                     description="electrical characteristics table from a signoff run folder")
    parser.add_argument("run_folder", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--run", required=True, help="the run, as the datasheet names it")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff" / "bulroic.toml")
    options = parser.parse_args(argv)

    try:
        if not options.run.strip():
            raise SheetError("--run must name the run")
        config = load_config(options.config)
        name, verdict, statuses = read_report(options.run_folder / "report.json")
        if name != options.config.stem:
            raise SheetError(f"{options.run_folder} is a run of {name}, not of {options.config.stem}")
        values = read_values(options.run_folder / "spec" / "values.csv", config["specs"])
        rows = table_rows(config, values, statuses)
        command = "python3 -m doc.characteristics " + shlex.join(argv)
        options.output.write_text(render(command, options.run.strip(), verdict, config["corners"], rows))
    except SheetError as error:
        print(f"characteristics: {error}", file=sys.stderr)
        return 1
    except KeyError as error:
        print(f"characteristics: {options.config} lacks the key {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"characteristics: cannot write {options.output}: {error.strerror}", file=sys.stderr)
        return 1

    print(f"{options.output}: {len(rows)} rows, {sum(1 for name in config['specs'] if name in values)} measured")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
