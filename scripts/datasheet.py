"""Fill the tables of figures in doc/datasheet.md from a full signoff run."""

import argparse
import csv
import hashlib
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NAME = "murflash"
RATE = 300e6
TAILS = {"array": 2 * 39, "preamp2": 31}    # two tails in each array unit, one in each second preamplifier
MODEL_BENCH = "model"
LOGIC_SOURCES = {"encoder": "RTL", "flow": "routed netlist"}
EXTRACTED = re.compile(r"^\* (\w+), extracted by", re.M)
PRINTED = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")

# Lin, Chang and Liu, "A 5-bit 4.2-GS/s Flash ADC in 0.13-um CMOS Process", Sect. 6 and Table 2, at 3.2 GS/s
PEER = {"power_w": 0.180, "enob": 4.44, "rate": 3.2e9}


class DatasheetError(Exception):
    pass


# LIMITS AND OPEN ITEMS

def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from None


def read_rows(root, config):
    """(corners, rows of the specification, rows of the design) from the configuration and the limits it includes."""
    design = read_toml(root / config)
    include = design.get("include")
    if not include:
        raise DatasheetError(f"{config} includes no limits file")
    limits = read_toml(root / include)
    corners = limits.get("corner", [])
    if not corners or not limits.get("spec"):
        raise DatasheetError(f"{include} holds no corners or no rows")
    return corners, limits["spec"], design.get("spec", [])


def read_pending(path):
    """{key: reason} of the open items, read as signoff reads them."""
    if not Path(path).is_file():
        raise DatasheetError(f"{path} is missing")
    entries = {}
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            key, _, reason = line.strip().partition(" ")
            entries[key] = reason.strip()
    return entries


def pending_reason(row, pending):
    """The reason that the row is open, or None. A part not built yet covers the rows that its reason names."""
    for key, reason in pending.items():
        name, check, item = (key.split(":", 2) + ["", ""])[:3]
        pattern = ".*".join(map(re.escape, (item or "*").split("*")))
        if name == NAME and check == "spec" and re.fullmatch(pattern, row):
            return reason
    for key, reason in pending.items():
        if ":" not in key and re.search(rf"\brows?\b[^.;:]*?(?<![\w-]){re.escape(row)}(?![\w-])", reason):
            return f"{key}, {reason}"
    return None


# RUN FOLDER

def read_values(path):
    """{row: [(value, where)]} from the values.csv of a run."""
    if not Path(path).is_file():
        raise DatasheetError(f"{path} is missing")
    values = {}
    with open(path, newline="") as stream:
        table = csv.reader(stream)
        if next(table, None) != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{path} does not start with the header that signoff writes")
        for number, line in enumerate(table, 2):
            try:
                row, where, value = line[0], line[1], float(line[2])
            except (IndexError, ValueError):
                raise DatasheetError(f"{path} line {number} is not a row, a place and a number: {line}") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path} line {number} holds {value} for {row}")
            values.setdefault(row, []).append((value, where))
    return values


def read_report(path):
    if not Path(path).is_file():
        raise DatasheetError(f"{path} is missing, so this is not the folder of a full signoff run")
    try:
        report = json.loads(Path(path).read_text())
        items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path} holds no spec check: {error}") from None
    # PARTIAL marks a run of some checks only
    if report.get("verdict") not in ("PASS", "OPEN", "FAIL"):
        raise DatasheetError(f"{path} gives the verdict {report.get('verdict')}, not that of a full run")
    return report, items


def printed(path):
    """{name: value} of the 'name = number' lines of a log. A name printed with two values fails."""
    if not Path(path).is_file():
        raise DatasheetError(f"{path} is missing")
    found = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        match = PRINTED.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        if found.get(match.group(1), value) != value:
            raise DatasheetError(f"{path} prints {match.group(1)} twice with different values")
        found[match.group(1)] = value
    return found


def figure(path, name):
    values = printed(path)
    if name not in values:
        raise DatasheetError(f"{path} prints no {name}")
    return values[name]


def run_folder(spec, bench, where):
    folder = spec / bench / re.sub(r"[^\w.+-]", "_", where)
    if not folder.is_dir():
        raise DatasheetError(f"{folder} is missing")
    return folder


def source(bench, folder):
    """What the figure was simulated on, from the netlist that the run really read."""
    if bench == MODEL_BENCH:
        return "model"
    cells = folder / "cells.spice"
    if not cells.is_file():
        raise DatasheetError(f"{cells} is missing")
    text = cells.read_text(errors="replace")
    # signoff calls a run schematic whenever any of its cells is, so the extraction is looked for here
    drawn = EXTRACTED.findall(text)
    if drawn:
        return "extracted " + ", ".join(dict.fromkeys(drawn))
    if re.search(r"(?im)^\.subckt\b", text):
        return "schematic"
    if bench in LOGIC_SOURCES:
        return LOGIC_SOURCES[bench]
    raise DatasheetError(f"{cells} holds no circuit, and bench {bench} is not a logic bench")


# ROWS

def margin(row, value):
    bars = [value - row["min"]] if "min" in row else []
    bars += [row["max"] - value] if "max" in row else []
    return min(bars)


def number(value):
    return f"{value:.4g}"


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        text = f"{number(row['min'])} to {number(row['max'])}"
    elif "min" in row:
        text = f"at least {number(row['min'])}"
    else:
        text = f"at most {number(row['max'])}"
    return f"{text} {unit}".strip()


def row_line(row, values, items, pending, spec):
    name, unit = row["name"], row.get("unit", "")
    reason = pending_reason(name, pending)
    found = values.get(name)
    if not found:
        if reason is None:
            raise DatasheetError(f"row {name} has no value in the run and is not listed in signoff/pending")
        return [name, limit_text(row), "not measured", "", "", "", f"open: {reason}"]

    value, where = min(found, key=lambda pair: margin(row, pair[0]))
    text = f"{number(value)} {unit}".strip()
    if "min" in row and "max" in row and len(found) > 1:
        numbers = [pair[0] for pair in found]
        text += f" ({number(min(numbers))} to {number(max(numbers))})"
    bench = row["figure"].partition(".")[0]
    folder = run_folder(spec, bench, where)
    if len(found) > 1:
        where += f", worst of {len(found)}"

    met = margin(row, value) >= 0
    if row.get("stretch"):
        status = "stretch, " + ("met" if met else "missed")
    else:
        if name not in items:
            raise DatasheetError(f"report.json has no spec item for row {name}")
        item = items[name]
        if item["status"] == "pass":
            status = "met"
        elif reason is not None or "pending" in item:
            status = "missed, open: " + (reason or item["pending"])
        else:
            status = "missed"
    return [name, limit_text(row), text, where, source(bench, folder), f"{bench}/{folder.name}", status]


def row_table(rows, values, items, pending, spec):
    lines = ["| row | limit | worst figure | where | source | run | status |", "|---|---|---|---|---|---|---|"]
    for row in rows:
        cells = row_line(row, values, items, pending, spec)
        lines.append("| " + " | ".join(cell.replace("|", "/") for cell in cells) + " |")
    return lines


# OPERATING CONDITIONS

def corner_table(corners, spec):
    lines = ["| corner | process | VDDA | VDDD | temperature | resistors and capacitors | input full scale |",
             "|---|---|---|---|---|---|---|"]
    for corner in corners:
        folder = run_folder(spec, "ramp", corner["name"])
        full_scale = figure(folder / "command.log", "full_scale_vpp")
        vddd = corner.get("params", {}).get("vddd", corner["vdd"])
        passives = corner.get("res", "typical")
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} V | {vddd:g} V | {corner['temp']:g} C "
                     f"| {passives} | {full_scale:.3g} Vpp |")
    return lines


# POWER AND MERIT

def tail_current(spec):
    samples = sorted((spec / "thresholds").glob("tt_sample_*"))
    if not samples:
        raise DatasheetError(f"{spec / 'thresholds'} holds no tt samples")
    currents = [figure(folder / "command.log", "tail_current_ua") for folder in samples]
    return sum(currents) / len(currents) * 1e-6, len(currents)


def power_split(spec):
    """[(block, mW, how)] at tt. The converter has one VDDA, so its share is counted, not metered."""
    folder = run_folder(spec, "power", "tt")
    figures = printed(folder / "post.log")
    missing = [name for name in ("vdda_mw", "vddd_mw", "refh_mw", "refl_mw", "vcm_mw", "total_mw") if name not in figures]
    if missing:
        raise DatasheetError(f"{folder / 'post.log'} prints no {', '.join(missing)}")
    vdda = figure(folder / "run.log", "v_vdda")
    current, samples = tail_current(spec)
    bias = figure(run_folder(spec, "bias", "tt") / "run.log", "power_mw")

    array = TAILS["array"] * current * vdda * 1e3
    preamp2 = TAILS["preamp2"] * current * vdda * 1e3
    clocked = figures["vdda_mw"] - array - preamp2 - bias
    if clocked <= 0:
        raise DatasheetError(f"the tails and the bias take {array + preamp2 + bias:.3f} mW of {figures['vdda_mw']:.3f} mW of VDDA")
    tail = f"{current * 1e6:.1f} uA a tail, mean of {samples} tt samples of the thresholds bench"
    return [
        ("first preamplifier array", array, f"{TAILS['array']} tails at {tail}"),
        ("second preamplifiers", preamp2, f"{TAILS['preamp2']} tails at the same current"),
        ("bias, start-up and latch reset", bias, "bias bench at tt"),
        ("latches, level shifters, clock generator, T/H drivers", clocked, "rest of VDDA"),
        ("VDDA", figures["vdda_mw"], "power bench"),
        ("encoder and level-shifter outputs (VDDD)", figures["vddd_mw"], "power bench"),
        ("ladder (vrefh and vrefl)", figures["refh_mw"] + figures["refl_mw"], "power bench"),
        ("vcm", figures["vcm_mw"], "power bench"),
        ("total", figures["total_mw"], "power bench"),
    ]


def power_table(split):
    lines = ["| block | power (mW) | taken from |", "|---|---|---|"]
    return lines + [f"| {block} | {power:.2f} | {how} |" for block, power, how in split]


def walden(power_w, enob, rate):
    """Energy per conversion step in J: P / (2^ENOB fs)."""
    return power_w / (2 ** enob * rate)


def enob(sndr_db):
    return (sndr_db - 1.76) / 6.02


def merit_table(values, pending, split):
    total = dict((block, power) for block, power, _ in split)["total"]
    peer = walden(PEER["power_w"], PEER["enob"], PEER["rate"])
    lines = ["| converter | rate | power | SNDR | ENOB | energy per step |", "|---|---|---|---|---|---|"]
    typical = [pair for pair in values.get("sndr", []) if pair[1].split()[0] == "tt"]
    if typical:
        sndr, where = min(typical)
        bits = enob(sndr)
        lines.append(f"| murflash, model at {where} (lowest of {len(typical)} at tt) | 300 MS/s | {total:.2f} mW "
                     f"| {sndr:.2f} dB | {bits:.2f} | {walden(total * 1e-3, bits, RATE) * 1e12:.2f} pJ |")
    else:
        reason = pending_reason("sndr", pending)
        if reason is None:
            raise DatasheetError("the run holds no model SNDR at tt, and the row sndr is not listed in signoff/pending")
        lines.append(f"| murflash | 300 MS/s | {total:.2f} mW | open: {reason} | | |")
    lines.append(f"| Lin, Chang and Liu, Sect. 6 | 3.2 GS/s | {PEER['power_w'] * 1e3:.0f} mW | | {PEER['enob']:.2f} "
                 f"| {peer * 1e12:.2f} pJ |")
    return lines


# RUN AND COMMIT

def run_commit(root, inputs):
    """The commit whose tracked files the run read, and the count of build products that were not compared."""
    def git(*words, text=True):
        return subprocess.run(["git", *words], cwd=root, capture_output=True, text=text, check=True).stdout

    try:
        commit = git("rev-parse", "--short", "HEAD").strip()
        tracked = set(git("ls-files").splitlines())
        changed = [path for path, digest in inputs.items() if path in tracked
                   and hashlib.sha256(git("show", f"HEAD:{path}", text=False)).hexdigest() != digest]
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"git could not name the commit: {error}") from None
    if changed:
        raise DatasheetError(f"the run read other versions of {', '.join(changed[:5])} than commit {commit} holds")
    return commit, sum(path in tracked for path in inputs), sum(path not in tracked for path in inputs)


def run_lines(report, commit):
    if commit is None:
        raise DatasheetError("the run's commit is not known, so the datasheet cannot name its run")
    name, tracked, built = commit
    return [f"Figures from a full signoff run of commit {name} (signoff {report.get('version', 'of unknown version')}, "
            f"verdict {report['verdict']}), whose {tracked} tracked inputs are those of that commit. "
            f"The {built} build products that it read (such as the layouts and their extractions) were not compared."]


# DOCUMENT

def fill(text, tables):
    for name, lines in tables.items():
        pattern = re.compile(rf"(<!-- BEGIN {name} -->\n).*?(<!-- END {name} -->)", re.S)
        if not pattern.search(text):
            raise DatasheetError(f"the datasheet has no markers for {name}")
        text = pattern.sub(lambda match: match.group(1) + "\n".join(lines) + "\n" + match.group(2), text)
    return text


def generate(root, run, text, config="signoff/murflash.toml", pending="signoff/pending", commit=None):
    corners, specification, design = read_rows(root, config)
    open_items = read_pending(root / pending)
    values = read_values(run / "spec" / "values.csv")
    report, items = read_report(run / "report.json")
    spec = run / "spec"
    split = power_split(spec)
    return fill(text, {
        "run": run_lines(report, commit),
        "conditions": corner_table(corners, spec),
        "specification": row_table(specification, values, items, open_items, spec),
        "design": row_table(design, values, items, open_items, spec),
        "power": power_table(split),
        "merit": merit_table(values, open_items, split),
    })


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, nargs="?", default=Path("build/signoff") / NAME)
    parser.add_argument("--doc", type=Path, default=ROOT / "doc" / "datasheet.md")
    args = parser.parse_args(argv)
    try:
        report, _ = read_report(args.run / "report.json")
        commit = run_commit(ROOT, report.get("inputs", {}))
        text = generate(ROOT, args.run, args.doc.read_text(), commit=commit)
    except (DatasheetError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    args.doc.write_text(text)
    print(f"wrote {args.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
