# ----------------------------------------------------------------------------
# datasheet.py  Leaf datasheet and plots from a signoff run
# ----------------------------------------------------------------------------
import argparse
import csv
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib

CORNER_ORDER = ["tt", "ss", "ff", "sf", "fs"]
WHERE = re.compile(r"(\w+)(?: vdd=([0-9.]+))?(?: sample ([0-9]+))?")
AREA = re.compile(r"the bounding box of (\w+)")

# Benches in the order of the datasheet, with the title of each table
BENCHES = [
    ("hold", "Hold"),
    ("leak", "Hold leakage"),
    ("write", "Write"),
    ("read", "Read"),
    ("wl_low", "WL held low"),
    ("truth", "Control levels and data"),
    ("we_hold", "Write order"),
    ("taps", "Tap and guard ring rule"),
    ("layout", "Layout"),
]


class DatasheetError(Exception):
    pass


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise DatasheetError(f"{path} is missing")
    except tomllib.TOMLDecodeError as problem:
        raise DatasheetError(f"{path} is not TOML: {problem}")


# The configuration and every file it includes, as one table of corners,
# spec rows and benches
def read_config(path):
    config = read_toml(path)
    merged = {"corner": [], "spec": [], "bench": []}
    for include in [config.get("include")] if isinstance(config.get("include"), str) else config.get("include", []):
        part = read_config(include)
        for key in merged:
            merged[key] += part[key]
    for key in merged:
        merged[key] += config.get(key, [])
    if not merged["corner"]:
        raise DatasheetError(f"{path} and its includes name no corner")
    return merged


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: '{text}' is not a number")
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: '{text}' is not a finite number")
    return value


# values.csv of signoff: {row: [(corner, vdd, sample, value, text, unit)]}
def read_values(path):
    if not os.path.isfile(path):
        raise DatasheetError(f"{path} is missing")
    values = {}
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path}: the header is not row,where,value,unit,netlist")
    for index, line in enumerate(lines[1:], start=2):
        where = f"{path}, line {index}"
        if len(line) != 5:
            raise DatasheetError(f"{where}: {len(line)} fields, not 5")
        row, place, text, unit, _netlist = line
        match = WHERE.fullmatch(place)
        area = AREA.fullmatch(place)
        if match:
            corner, vdd, sample = match.group(1), match.group(2), match.group(3)
            vdd = None if vdd is None else number(vdd, where)
            sample = int(sample) if sample else None
        elif area:
            corner, vdd, sample = None, None, None
        else:
            raise DatasheetError(f"{where}: '{place}' names no corner and supply")
        values.setdefault(row, []).append((corner, vdd, sample, number(text, where), text, unit))
    return values


# Rows of the pending list, {key: reason}
def read_pending(path):
    if not os.path.isfile(path):
        raise DatasheetError(f"{path} is missing")
    rows = {}
    with open(path) as handle:
        for line in handle:
            if not line.strip() or line.startswith("#"):
                continue
            key, _, reason = line.strip().partition(" ")
            rows[key] = reason.strip()
    return rows


# The run's report, whose inputs must still match the files of the tree
def read_report(run):
    path = os.path.join(run, "report.json")
    try:
        with open(path) as handle:
            report = json.load(handle)
    except FileNotFoundError:
        raise DatasheetError(f"{path} is missing")
    except json.JSONDecodeError as problem:
        raise DatasheetError(f"{path} is not JSON: {problem}")
    for key in ("version", "verdict", "inputs", "checks"):
        if key not in report:
            raise DatasheetError(f"{path} holds no {key}")
    for name, digest in sorted(report["inputs"].items()):
        if not os.path.isfile(name):
            raise DatasheetError(f"the run read {name}, which is missing now")
        with open(name, "rb") as handle:
            if hashlib.sha256(handle.read()).hexdigest() != digest:
                raise DatasheetError(f"the run is older than {name}, which has changed since")
    return report


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def supplies(row):
    at = row.get("at", {}).get("vdd")
    if at is None:
        return [None]
    return at if isinstance(at, list) else [at]


def bench_of(row):
    prefix = row["figure"].split(".")[0]
    return "layout" if prefix.startswith("gadsel_") else prefix


def sense(row):
    if "min" in row:
        return "min", row["min"]
    if "max" in row:
        return "max", row["max"]
    return None, None


# The worse of two values under a row's limit; a row without a limit takes
# the greater
def worse(kind, first, second):
    if kind == "min":
        return first if first[0] <= second[0] else second
    return first if first[0] >= second[0] else second


def margin(kind, limit, value):
    if kind == "min":
        return value - limit
    if kind == "max":
        return limit - value
    return None


# One row at one supply: the figure of every corner (the worst sample of
# a mismatch row), and the worst of them. A corner or sample that the row
# needs and the run lacks is an error.
def judge(row, vdd, entries, corners):
    kind, limit = sense(row)
    unit = row.get("unit", "")
    name = row["name"]
    wanted = row.get("corners", corners)
    samples = row.get("samples")
    found = {}
    for corner, supply, sample, value, text, given in entries:
        if given != unit:
            raise DatasheetError(f"{name}: unit '{given}' where the row states '{unit}'")
        if (vdd is None) != (supply is None) or (vdd is not None and abs(supply - vdd) > 1e-9):
            continue
        if corner is not None and corner not in wanted:
            raise DatasheetError(f"{name}: a figure at {corner}, which the row does not name")
        if (sample is None) != (samples is None):
            raise DatasheetError(f"{name}: sample {sample} at {corner} does not fit the row")
        found.setdefault(corner, []).append((value, text, sample))
    if vdd is None and None in found:
        if list(found) != [None] or len(found[None]) != 1:
            raise DatasheetError(f"{name}: expected one figure, found {sum(map(len, found.values()))}")
        wanted = [None]
    figures = {}
    for corner in wanted:
        got = found.get(corner, [])
        if samples is not None:
            numbers = sorted(sample for _, _, sample in got)
            if numbers != list(range(1, samples + 1)):
                raise DatasheetError(f"{name}: {len(got)} of {samples} samples at {corner} vdd={vdd}")
        elif len(got) != 1:
            raise DatasheetError(f"{name}: {len(got)} figures at {corner} vdd={vdd}, not 1")
        best = got[0]
        for entry in got[1:]:
            best = worse(kind, best, entry)
        figures[corner] = best
    worst_corner = wanted[0]
    for corner in wanted[1:]:
        if worse(kind, figures[corner], figures[worst_corner]) is figures[corner] and \
                figures[corner][0] != figures[worst_corner][0]:
            worst_corner = corner
    value = figures[worst_corner][0]
    return {
        "row": row, "vdd": vdd, "figures": figures, "worst": worst_corner,
        "margin": margin(kind, limit, value), "kind": kind, "limit": limit,
    }


def measure(config, values, pending):
    corners = [corner["name"] for corner in config["corner"]]
    tables = {}
    missing = []
    unknown = sorted(set(values) - {row["name"] for row in config["spec"]})
    if unknown:
        raise DatasheetError(f"the run holds figures of rows the configuration does not have: {', '.join(unknown)}")
    for row in config["spec"]:
        name = row["name"]
        entries = values.get(name, [])
        if not entries:
            keys = [f"gadsel:spec:{name}", f"plan:stretch:{name}"]
            reason = next((pending[key] for key in keys if key in pending), None)
            if reason is None:
                raise DatasheetError(f"{name}: the run holds no figure, and signoff/pending has no row for it")
            missing.append((row, reason))
            continue
        stray = [entry for entry in entries
                 if not any(vdd == entry[1] or (None not in (vdd, entry[1]) and abs(vdd - entry[1]) < 1e-9)
                            for vdd in supplies(row))]
        if stray:
            raise DatasheetError(f"{name}: a figure at vdd={stray[0][1]}, which the row does not name")
        for vdd in supplies(row):
            tables.setdefault(bench_of(row), []).append(judge(row, vdd, entries, corners))
    return tables, missing


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def curve(path, names):
    if not os.path.isfile(path):
        raise DatasheetError(f"{path} is missing")
    with open(path) as handle:
        lines = handle.read().split("\n")
    header = lines[0].split()
    columns = []
    for name in names:
        if header.count(name) != 1:
            raise DatasheetError(f"{path}: the header holds {name} {header.count(name)} times")
        columns.append(header.index(name))
    rows = []
    for index, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(header):
            raise DatasheetError(f"{path}, line {index}: {len(words)} numbers, not {len(header)}")
        rows.append([number(words[column], f"{path}, line {index}") for column in columns])
    if len(rows) < 2:
        raise DatasheetError(f"{path} holds fewer than two points")
    return rows


def gnuplot(script, output):
    program = shutil.which("gnuplot")
    if program is None:
        raise DatasheetError("gnuplot is not on PATH, so the plots cannot be drawn")
    if os.path.exists(output):
        os.remove(output)
    answer = subprocess.run([program], input=script, capture_output=True, text=True)
    if answer.returncode != 0:
        raise DatasheetError(f"gnuplot failed on {output}: {answer.stderr.strip()}")
    with open(output, "rb") as handle:
        if handle.read(8) != b"\x89PNG\r\n\x1a\n":
            raise DatasheetError(f"gnuplot wrote no PNG to {output}")


def data_block(name, rows):
    text = [f"${name} << EOD"]
    text += [" ".join(f"{value:.6g}" for value in row) for row in rows]
    text.append("EOD")
    return "\n".join(text) + "\n"


TERMINAL = 'set terminal pngcairo size {width},{height} font "DejaVu Sans,9"\n'


def butterfly(run, corner, vdd, snm, temperature, output):
    folder = os.path.join(run, "spec", "hold", f"{corner}_vdd_{vdd:g}")
    millivolts = round(vdd * 1000)
    left = curve(os.path.join(folder, f"invL_{millivolts}.txt"), ["v(qb)", "v(q)"])
    right = curve(os.path.join(folder, f"invR_{millivolts}.txt"), ["v(qb)", "v(q)"])
    script = TERMINAL.format(width=480, height=460)
    script += f'set output "{output}"\n'
    script += data_block("left", left) + data_block("right", right)
    script += (
        f'set title "Hold butterfly, {corner} {temperature:g} C, VDD {vdd:g} V, SNM {snm} mV"\n'
        'set xlabel "QB (V)"\nset ylabel "Q (V)"\nset size ratio -1\nset grid\n'
        f"set xrange [0:{vdd:g}]\nset yrange [0:{vdd:g}]\nset key bottom left\n"
        'plot $left using 1:2 with lines lw 2 title "QB forced, Q free", '
        '$right using 1:2 with lines lw 2 title "Q forced, QB free"\n'
    )
    gnuplot(script, output)


def waveform(run, corner, vdd, temperature, output):
    folder = os.path.join(run, "spec", "write", f"{corner}_vdd_{vdd:g}")
    names = ["time", "v(wl)", "v(wwl)", "v(wbl)", "v(q)", "v(qb)"]
    writes = [curve(os.path.join(folder, f"write{bit}_rail.txt"), names) for bit in (0, 1)]
    stop = max(rows[-1][0] for rows in writes)
    scale, unit = (1e6, "us") if stop > 1e-6 else (1e9, "ns")
    script = TERMINAL.format(width=760, height=520)
    script += f'set output "{output}"\n'
    for bit, rows in enumerate(writes):
        script += data_block(f"write{bit}", [[row[0] * scale] + row[1:] for row in rows])
    top = max(max(row[1:4]) for rows in writes for row in rows)
    script += "set multiplot layout 2,2\nset grid\nset key top left opaque\n"
    script += f'set xlabel "time ({unit})"\nset ylabel "V"\n'
    script += f"set yrange [{-0.05 * top:.3g}:{1.25 * top:.3g}]\n"
    for bit in (0, 1):
        script += (
            f'set title "Write {bit}, {corner} {temperature:g} C, VDD {vdd:g} V: lines"\n'
            f'plot $write{bit} using 1:4 with lines lw 5 lc rgb "#9ecae1" title "WBL", '
            f'$write{bit} using 1:2 with lines lw 2 dt 2 lc rgb "#222222" title "WL", '
            f'$write{bit} using 1:3 with lines lw 1.5 lc rgb "#d62728" title "WWL"\n'
        )
    script += f"set yrange [{-0.15 * vdd:.3g}:{1.25 * vdd:.3g}]\n"
    for bit in (0, 1):
        script += (
            f'set title "Write {bit}: storage nodes"\n'
            f'plot $write{bit} using 1:5 with lines lw 2 lc rgb "#1f77b4" title "Q", '
            f'$write{bit} using 1:6 with lines lw 2 dt 2 lc rgb "#ff7f0e" title "QB"\n'
        )
    script += "unset multiplot\n"
    gnuplot(script, output)


# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------

def shown(value):
    return f"{value:.6g}"


def cell(text):
    return f"     - {text}" if text else "     -"


def limit_text(entry):
    kind, limit = entry["kind"], entry["limit"]
    if kind is None:
        return "none"
    return f"at least {shown(limit)}" if kind == "min" else f"at most {shown(limit)}"


def table(entries, corners, lines):
    if all(list(entry["figures"]) == [None] for entry in entries):
        lines += [".. list-table::", "   :header-rows: 1", "",
                  "   * - Row", "     - Limit", "     - Figure", "     - Margin", "     - Unit"]
        for entry in entries:
            row = entry["row"]
            lines += [f"   * - {row['name']} ({row['about']})", cell(limit_text(entry)),
                      cell(entry["figures"][None][1]), cell(shown(entry["margin"])), cell(row.get("unit", ""))]
        lines.append("")
        return
    lines += [
        ".. list-table::", "   :header-rows: 1", "",
        "   * - Row", "     - VDD (V)", "     - Limit",
    ]
    lines += [f"     - {corner}" for corner in corners]
    lines += ["     - Margin", "     - Unit"]
    for entry in entries:
        row = entry["row"]
        name = row["name"] + (", stretch" if row.get("stretch") else "")
        lines += [f"   * - {name} ({row['about']})", cell("" if entry["vdd"] is None else shown(entry["vdd"])),
                  f"     - {limit_text(entry)}"]
        for corner in corners:
            figure = entry["figures"].get(corner)
            if figure is None:
                lines.append("     -")
                continue
            text = figure[1]
            if figure[2] is not None:
                text += f" (sample {figure[2]})"
            if corner == entry["worst"] and entry["kind"] is not None:
                text = f"**{text}**"
            lines.append(f"     - {text}")
        lines += [cell("" if entry["margin"] is None else shown(entry["margin"])), cell(row.get("unit", ""))]
    lines.append("")


def document(config, report, tables, missing, commit, run, plots):
    corners = [corner["name"] for corner in config["corner"]]
    temperature = {corner["name"]: corner["temp"] for corner in config["corner"]}
    scripts = {}
    for bench in config["bench"]:
        words = bench.get("command", bench.get("post", "")).split()
        scripts[bench["name"]] = next((word for word in words if word.endswith((".tcl", ".py"))), words[0] if words else "")
    lines = [
        ".. " + "-" * 76,
        ".. datasheet.rst  Signed-off figures of the GADSEL leaf",
        ".. " + "-" * 76,
        ".. Generated by lib/datasheet.py (make datasheet) from the signoff run of",
        ".. Section 2. Edit the generator, not this file.",
        "",
        "=====================",
        "GADSEL leaf datasheet",
        "=====================",
        "",
        "1. Leaf",
        "=======",
        "",
        "gadsel_bit8t is a single-ended 8T SRAM leaf whose feedback loop is opened",
        "by WL during a write and a read. WWL writes through WBL, and RWL reads",
        "through a separate stack onto RBL. Every figure below was simulated on",
        "the extracted leaf, and on the extracted precharge and driver where a",
        "bench holds them.",
        "",
        "2. Run",
        "======",
        "",
        f"The figures come from ``signoff run signoff/gadsel.toml`` (signoff",
        f"{report['version']}, verdict {report['verdict']}) on the views of commit {commit}.",
        f"The generator checked that each of the run's {len(report['inputs'])} input files still",
        "has the hash that the run recorded. Temperatures of the corners are given",
        "in the table below.",
        "",
        ".. list-table::", "   :header-rows: 1", "",
        "   * - Corner", "     - Temperature (C)",
    ]
    for corner in corners:
        lines += [f"   * - {corner}", f"     - {temperature[corner]:g}"]
    lines += [
        "",
        "In each table the worst corner is set in bold, and the margin is the",
        "distance of that figure from the limit, negative where it is missed. A",
        "mismatch row gives the worst of its samples at each corner. Rows marked",
        "stretch are targets beyond the binding specification.",
        "",
    ]
    section = 3
    for bench, title in BENCHES:
        entries = tables.get(bench)
        if not entries:
            continue
        heading = f"{section}. {title}"
        lines += [heading, "=" * len(heading), ""]
        where = f"the {bench} bench ({scripts[bench]})" if bench in scripts else "signoff's area check of the layout"
        lines += [f"The figures of {where} are listed in the table below.", ""]
        table(entries, corners, lines)
        section += 1
    unknown = sorted(set(tables) - {bench for bench, _ in BENCHES})
    if unknown:
        raise DatasheetError(f"rows of benches the datasheet does not know: {', '.join(unknown)}")

    if missing:
        heading = f"{section}. Rows not measured"
        lines += [heading, "=" * len(heading), "",
                  "The rows below have no figure in the run, for the reasons of",
                  "signoff/pending.", "",
                  ".. list-table::", "   :header-rows: 1", "",
                  "   * - Row", "     - Reason"]
        for row, reason in missing:
            lines += [f"   * - {row['name']}", f"     - {reason}"]
        lines.append("")
        section += 1

    heading = f"{section}. Plots"
    lines += [heading, "=" * len(heading), ""]
    for caption, path in plots:
        lines += [caption, "", f".. image:: {path}", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def generate(run, config_path, pending_path, commit, output, figures):
    if not re.fullmatch(r"[0-9a-f]{7,40}(\+changes)?", commit):
        raise DatasheetError(f"'{commit}' is not a commit")
    config = read_config(config_path)
    report = read_report(run)
    values = read_values(os.path.join(run, "spec", "values.csv"))
    pending = read_pending(pending_path)
    tables, missing = measure(config, values, pending)
    temperature = {corner["name"]: corner["temp"] for corner in config["corner"]}

    hold = next((entry for entry in tables.get("hold", []) if entry["row"]["name"] == "hold_snm"), None)
    if hold is None:
        raise DatasheetError("the run holds no hold_snm, whose worst corner the butterfly shows")
    os.makedirs(figures, exist_ok=True)
    relative = os.path.relpath(figures, os.path.dirname(os.path.abspath(output)))
    plots = []
    corner = hold["worst"]
    path = os.path.join(figures, "hold_butterfly.png")
    butterfly(run, corner, hold["vdd"], hold["figures"][corner][1], temperature[corner], path)
    plots.append((f"Hold butterfly at the corner of the least hold SNM ({corner}, VDD {hold['vdd']:g} V):",
                  os.path.join(relative, "hold_butterfly.png")))
    for vdd, name in ((0.7, "write_0v7.png"), (1.8, "write_1v8.png")):
        path = os.path.join(figures, name)
        waveform(run, "tt", vdd, temperature["tt"], path)
        plots.append((f"A write of 0 and of 1 with WBL at its rail, tt, VDD {vdd:g} V. The first WWL pulse "
                      "of each transient sets the opposite bit, and the second is the write itself:",
                      os.path.join(relative, name)))

    text = document(config, report, tables, missing, commit, run, plots)
    with open(output, "w") as handle:
        handle.write(text)
    print(f"datasheet: generated {output} and {len(plots)} plots in {figures} from {run}")


def main(argv):
    parser = argparse.ArgumentParser(prog="datasheet.py")
    parser.add_argument("--run", required=True)
    parser.add_argument("--config", required=True)
    parser.add_argument("--pending", required=True)
    parser.add_argument("--commit", required=True)
    parser.add_argument("--output", required=True)
    parser.add_argument("--figures", required=True)
    arguments = parser.parse_args(argv)
    try:
        generate(arguments.run, arguments.config, arguments.pending, arguments.commit,
                 arguments.output, arguments.figures)
    except DatasheetError as problem:
        print(f"datasheet: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
