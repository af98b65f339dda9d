import argparse
import csv
import math
import os
import re
import sys
import tomllib
from collections import defaultdict

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIGS = ["ormtia", "vga_stage", "gain_ctrl"]
CORNER_ORDER = ["tt", "ss_hot", "ss_hot_rlow", "ss_cold", "ff_cold", "ff_hot_rclow"]


class TableError(Exception):
    pass


# CONFIGURATION

def load_config(name):
    path = os.path.join(ROOT, "signoff", f"{name}.toml")
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    includes = config.get("include", [])
    includes = [includes] if isinstance(includes, str) else includes
    rows, locked = [], set()
    for include in includes:
        with open(os.path.join(ROOT, include), "rb") as handle:
            part = tomllib.load(handle)
        rows += part.get("spec", [])
        locked |= {row["name"] for row in part.get("spec", [])}
    rows += config.get("spec", [])
    benches = {bench["name"]: bench for bench in config.get("bench", [])}
    drawn = {cell["name"] for cell in config.get("cell", []) if "layout" in cell}
    library = config.get("library", {})
    if "layout" in library:
        drawn |= set(library.get("cells", []))
    return rows, locked, benches, drawn, set(library.get("cells", []))


def deck_words(path, seen=None):
    """Every word of a deck and of the files it includes."""
    seen = set() if seen is None else seen
    if path in seen or not os.path.isfile(path):
        return set()
    seen.add(path)
    words = set()
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) >= 2 and fields[0].lower() == ".include":
                words |= deck_words(os.path.normpath(
                    os.path.join(os.path.dirname(path), fields[1].strip("\"'"))), seen)
            words |= set(re.findall(r"[A-Za-z_][A-Za-z0-9_]*", line))
    return words


def source(bench, drawn, cells):
    if bench is None:
        return "not built"
    if "deck" not in bench:
        return {"model": "model", "seq_bench": "RTL and model", "seq_reset": "RTL",
                "seq_flow": "routed layout"}.get(bench["name"], "script")
    used = deck_words(os.path.join(ROOT, bench["deck"])) & cells
    return "extracted core" if used & drawn else "schematic"


# VALUES

def load_values(name):
    path = os.path.join(ROOT, "build", "signoff", name, "spec", "values.csv")
    if not os.path.isfile(path):
        raise TableError(f"{path}: no such file (run `signoff run signoff/{name}.toml` first)")
    values = defaultdict(list)
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                values[record["row"]].append((record["where"], float(record["value"])))
            except (KeyError, ValueError) as error:
                raise TableError(f"{path}: unreadable line {record}") from error
    return values


def load_pending():
    keys = {}
    with open(os.path.join(ROOT, "signoff", "pending")) as handle:
        for line in handle:
            if line.strip() and not line.startswith("#"):
                key, _, reason = line.strip().partition(" ")
                keys[key] = reason.strip()
    return keys


def number(value):
    if value == 0 or not math.isfinite(value):
        return f"{value:g}"
    digits = max(0, 3 - int(math.floor(math.log10(abs(value)))) - 1)
    return f"{value:.{min(digits, 4)}f}"


def limit_text(row):
    unit = row.get("unit", "")
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    if not parts:
        return "reported"
    text = ", ".join(parts) + (f" {unit}" if unit else "")
    return ("stretch: " + text) if row.get("stretch") else text


def margin(row, value):
    """How far inside its limits a value lies (negative outside); None without limits."""
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    return min(sides) if sides else None


def summary(row, values, pending, config):
    unit = row.get("unit", "")
    found = values.get(row["name"], [])
    key = f"{config}:spec:{row['name']}"
    open_reason = pending.get(key)
    if not found:
        return {"tt": "", "worst": "", "status": "open (pending)" if open_reason else "not measured"}
    samples = [(w, v) for w, v in found if "sample" in w]
    corners = [(w, v) for w, v in found if "sample" not in w]
    suffix = f" {unit}" if unit else ""
    result = {}
    if row.get("statistic"):
        low = min(v for _, v in found)
        high = max(v for _, v in found)
        count = row.get("samples", "")
        result["tt"] = f"{number(low)} to {number(high)}{suffix}"
        result["worst"] = f"{row['statistic']} of {count} samples"
        judged = found
    elif samples:
        low = min(v for _, v in samples)
        high = max(v for _, v in samples)
        result["tt"] = f"{number(low)} to {number(high)}{suffix}"
        outside = [v for _, v in samples if (margin(row, v) is not None and margin(row, v) < 0)]
        result["worst"] = f"{len(samples)} samples, {len(outside)} outside"
        judged = samples
    else:
        tt = [v for w, v in corners if w == "tt"]
        result["tt"] = f"{number(tt[0])}{suffix}" if tt else ""
        if margin(row, corners[0][1]) is None:
            low = min(corners, key=lambda item: item[1])
            high = max(corners, key=lambda item: item[1])
            result["worst"] = (f"{number(low[1])} ({low[0]}) to {number(high[1])} ({high[0]})"
                               if len(corners) > 1 else "")
        else:
            where, value = min(corners, key=lambda item: margin(row, item[1]))
            result["worst"] = (f"{number(value)}{suffix} ({where})"
                               if len(corners) > 1 or where != "tt" else "")
        judged = corners
    margins = [margin(row, v) for _, v in judged]
    if margins[0] is None:
        status = "reported"
    else:
        status = "met" if min(margins) >= 0 else "missed"
    if row.get("stretch") and status != "reported":
        status += " (stretch)"
    if open_reason:
        status += ", pending"
    result["status"] = status
    return result


# TABLES

def markdown(header, lines):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(cell.replace("|", "\\|") for cell in line) + " |" for line in lines]
    return "\n".join(out)


def conditions(row):
    about = row.get("about", "")
    if row.get("samples"):
        where = ", ".join(row.get("corners", ["tt"]))
        about += f" ({row['samples']} mismatch samples at {where})" if "sample" not in about else ""
    return about


def results_table(run, data):
    rows, locked, benches, drawn, cells, values, pending = data["ormtia"]
    lines = []
    for row in rows:
        if row["name"] not in locked:
            continue
        s = summary(row, values, pending, "ormtia")
        bench = benches.get(row["figure"].split(".")[0])
        lines.append([row["name"], limit_text(row), s["tt"], s["worst"],
                      source(bench, drawn, cells), s["status"]])
    return (f"Generated by doc/tables.py from {run}: the specification's rows (tt, and the "
            "worst corner).\n\n"
            + markdown(["row", "limit", "tt", "worst (corner)", "source", "status"], lines))


def characteristics(run, data):
    parts = [f"Generated by doc/tables.py from {run}. \"worst\" is the row's least margin over "
             "the six corners, with the corner; a mismatch row gives the range over its "
             "samples at its corner (tt unless its conditions say) and how many fall outside. \"pending\" rows are in signoff/pending."]
    for config in CONFIGS:
        rows, locked, benches, drawn, cells, values, pending = data[config]
        groups = [("specification", lambda r: r["name"] in locked and not r.get("stretch")),
                  ("stretch", lambda r: bool(r.get("stretch"))),
                  ("project rows", lambda r: r["name"] not in locked and not r.get("stretch")
                   and not r.get("samples")),
                  ("mismatch", lambda r: r["name"] not in locked and not r.get("stretch")
                   and bool(r.get("samples")))]
        for title, test in groups:
            lines = []
            for row in rows:
                if not test(row):
                    continue
                s = summary(row, values, pending, config)
                bench = benches.get(row["figure"].split(".")[0])
                lines.append([row["name"], conditions(row), s["tt"], s["worst"],
                              limit_text(row), source(bench, drawn, cells), s["status"]])
            if lines:
                parts.append(f"**{config}, {title}**\n\n" + markdown(
                    ["row", "conditions", "tt", "worst", "limit", "source", "status"], lines))
    return "\n\n".join(parts)


def review_table(run, data):
    with open(os.path.join(ROOT, "doc", "review_rows.toml"), "rb") as handle:
        findings = tomllib.load(handle)["finding"]
    rows, _, _, _, _, values, pending = data["ormtia"]
    by_name = {row["name"]: row for row in rows}
    out = [f"Generated by doc/tables.py from {run}.", "", ".. list-table::",
           "   :header-rows: 1", "   :widths: 8 30 32 30", "",
           "   * - Case", "     - Row", "     - Figures (tt; worst or samples)", "     - Status"]
    for finding in findings:
        names = finding.get("rows", [])
        if not names:
            out += [f"   * - {finding['case']}", f"     - {finding.get('note', 'no row')}",
                    "     -", "     -"]
            continue
        for index, name in enumerate(names):
            if name not in by_name:
                raise TableError(f"doc/review_rows.toml: {finding['case']} names {name}, "
                                 "which no configuration has")
            s = summary(by_name[name], values, pending, "ormtia")
            figures = "; ".join(part for part in (s["tt"], s["worst"]) if part) or "-"
            case = finding["case"] if index == 0 else ""
            out += [f"   * - {case}", f"     - {name}", f"     - {figures}",
                    f"     - {s['status']}"]
        if finding.get("note"):
            out += ["   * -", f"     - {finding['note']}", "     -", "     -"]
    return "\n".join(out)


# The text between "<!-- tables: NAME -->" and "<!-- tables: end -->" (Markdown), or
# ".. tables: NAME" and ".. tables: end" (reStructuredText), is replaced
def replace_block(path, name, text, rst=False):
    with open(path) as handle:
        content = handle.read()
    if rst:
        begin, end = f".. tables: {name}\n", ".. tables: end\n"
    else:
        begin, end = f"<!-- tables: {name} -->\n", "<!-- tables: end -->\n"
    start = content.find(begin)
    stop = content.find(end, start + len(begin)) if start >= 0 else -1
    if start < 0 or stop < 0:
        raise TableError(f"{path}: no {begin.strip()} ... {end.strip()} block")
    content = content[:start + len(begin)] + "\n" + text + "\n\n" + content[stop:]
    with open(path, "w") as handle:
        handle.write(content)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Rewrite the generated tables of README.md, doc/datasheet.md and "
        "doc/design_review.rst from build/signoff/NAME/spec/values.csv")
    parser.add_argument("--run", required=True, help="the run that made build/signoff, in words")
    args = parser.parse_args(argv)
    try:
        pending = load_pending()
        data = {name: (*load_config(name), load_values(name), pending) for name in CONFIGS}
        replace_block(os.path.join(ROOT, "README.md"), "results", results_table(args.run, data))
        replace_block(os.path.join(ROOT, "doc", "datasheet.md"), "characteristics",
                      characteristics(args.run, data))
        replace_block(os.path.join(ROOT, "doc", "design_review.rst"), "review",
                      review_table(args.run, data), rst=True)
    except TableError as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    print("wrote the tables of README.md, doc/datasheet.md and doc/design_review.rst")
    return 0


if __name__ == "__main__":
    sys.exit(main())
