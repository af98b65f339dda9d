#!/usr/bin/env python3
"""Per-finger copies of the schematic-only blocks, as Magic extracts a drawn device.

Each kit MOSFET instance with nf = N > 1 becomes N instances XNAME_1 .. XNAME_N of width
W/N and nf = 1, on the same nodes. The kit's corner threshold term (delvto in
libs.tech/combined/continuous/models_fet.spice) reads the instance's w, so a finger sees its
own width there, not the whole device's; each finger also gets the kit's fixed body
resistors (rbodymod = 1), as each extracted finger does.
The junctions of the whole device, from the file's own formula (its header states it),
are shared out equally among its fingers: the fingers stand on the same nodes, so drain
and source capacitance stay as drawn (--junctions single gives each finger the formula at
nf = 1 instead, its own unshared strips; --junctions written shares out the instance's own
ad, as, pd, ps where they differ from the formula). Every other line is copied byte for byte.
"""
import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ["bias", "dac", "dcoc", "testgen", "tia", "tia_ref", "outbuf", "vga_offset"]
MOSFET = re.compile(r"^sky130_fd_pr__[np]fet_\w+$", re.IGNORECASE)
NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")
JUNCTIONS = ("ad", "as", "pd", "ps")


class FingerError(Exception):
    pass


# JUNCTION FORMULAS, as the files' headers state them

def xschem_formula(diffusion):
    """xschem's sky130 symbols: drain on the odd strips, source on the even ones."""
    def junctions(width, fingers):
        finger = width / fingers
        drain = math.floor((fingers + 1) / 2)
        source = math.floor((fingers + 2) / 2)
        return {"ad": drain * finger * diffusion, "as": source * finger * diffusion,
                "pd": 2 * drain * (finger + diffusion), "ps": 2 * source * (finger + diffusion)}
    return junctions


def written_formula(area, perimeter):
    """ad=as=AREA, pd=ps=PERIMETER in W (whole width), Wf (finger width) and nf."""
    def evaluate(text, width, fingers):
        names = {"W": width, "Wf": width / fingers, "nf": fingers}
        return eval(compile(text, "<junction formula>", "eval"), {"__builtins__": {}}, names)

    def junctions(width, fingers):
        a = evaluate(area, width, fingers)
        p = evaluate(perimeter, width, fingers)
        return {"ad": a, "as": a, "pd": p, "ps": p}
    return junctions


def junction_formula(lines, name):
    """The formula that the file's header comment states."""
    for line in lines:
        if not line.startswith("*"):
            continue
        xschem = re.search(r"xschem's sky130 finger formula, ([\d.]+) um diffusion", line)
        if xschem:
            return xschem_formula(float(xschem.group(1)))
        written = re.search(r"ad=as=([^,]+),\s*pd=ps=(.+?)\s*$", line)
        if written:
            area, perimeter = written.group(1).strip(), written.group(2).strip()
            if not re.fullmatch(r"[\d.\s()*/+WfWn-]+", area + perimeter):
                raise FingerError(f"{name}: junction formula not understood: {line.strip()}")
            return written_formula(area, perimeter)
    raise FingerError(f"{name}: no junction formula in the header")


# INSTANCES

def number(text):
    if not NUMBER.match(text):
        raise FingerError(f"not a plain number: {text}")
    return float(text)


def text_of(value):
    return f"{value:.6g}"


def parse_instance(line):
    """(name, nodes, model, [(key, value)], tail) of a kit MOSFET line, else None."""
    body, tail = line, ""
    for mark in (" $ ", " ; "):
        if mark in body:
            body, tail = body.split(mark, 1)
            tail = mark + tail
    body = body.rstrip("\n")
    tokens = body.split()
    if len(tokens) < 6 or not tokens[0][:1] in "xX" or not MOSFET.match(tokens[5]):
        return None
    parameters = []
    for token in tokens[6:]:
        if "=" not in token:
            raise FingerError(f"{tokens[0]}: unexpected token {token}")
        key, value = token.split("=", 1)
        parameters.append((key, value))
    return tokens[0], tokens[1:5], tokens[5], parameters, tail


def split_instance(line, formula, junctions, warnings):
    """The lines of a multi-finger instance's fingers, or None to keep the line."""
    parsed = parse_instance(line)
    if parsed is None:
        return None
    name, nodes, model, parameters = parsed[:4]
    tail = parsed[4]
    lower = {key.lower(): value for key, value in parameters}
    fingers = number(lower.get("nf", "1"))
    if fingers != int(fingers) or fingers < 1:
        raise FingerError(f"{name}: nf = {lower.get('nf')} is not a whole count")
    fingers = int(fingers)
    if fingers == 1:
        return None
    if "w" not in lower or any(key not in lower for key in JUNCTIONS):
        raise FingerError(f"{name}: needs W and ad, as, pd, ps")
    width = number(lower["w"])
    whole = formula(width, fingers)
    for key in JUNCTIONS:
        written = number(lower[key])
        if abs(written - whole[key]) > 0.02 * whole[key] + 0.01:
            warnings.append(f"{name}: {key}={lower[key]} written, the file's formula gives "
                            f"{text_of(whole[key])}")
    if junctions == "shared":
        finger = {key: whole[key] / fingers for key in JUNCTIONS}
    elif junctions == "written":
        finger = {key: number(lower[key]) / fingers for key in JUNCTIONS}
    else:
        finger = formula(width / fingers, 1)
    out = []
    for index in range(1, fingers + 1):
        fields = []
        for key, value in parameters:
            low = key.lower()
            if low == "w":
                value = text_of(width / fingers)
            elif low == "nf":
                value = "1"
            elif low in JUNCTIONS:
                value = text_of(finger[low])
            fields.append(f"{key}={value}")
        out.append(" ".join([f"{name}_{index}", *nodes, model, *fields]) + tail + "\n")
    return out


def logical_lines(text):
    """Physical lines grouped with their '+' continuations."""
    groups = []
    for line in text.splitlines(keepends=True):
        if line.startswith("+") and groups:
            groups[-1].append(line)
        else:
            groups.append([line])
    return groups


def transform(text, name, junctions="shared"):
    """(per-finger text, [(instance, fingers)], warnings) of one block's netlist."""
    lines = text.splitlines(keepends=True)
    formula = junction_formula(lines, name)
    out, split, warnings = [], [], []
    for group in logical_lines(text):
        joined = group[0].rstrip("\n") + "".join(" " + g[1:].strip() for g in group[1:]) + "\n"
        fingers = split_instance(joined, formula, junctions, warnings)
        if fingers is None:
            out.extend(group)
        else:
            out.extend(fingers)
            split.append((joined.split()[0], len(fingers)))
    return "".join(out), split, warnings


# COMPARISON of two `signoff sim` run folders, whole devices against fingers

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?)\s*$")


def figures(folder):
    """{(bench, corner, figure): value} from each run's deck and post output, and
    {row: (worst, where, status)} from the folder's table."""
    values, rows = {}, {}
    spec = Path(folder) / "spec"
    for log in sorted(spec.glob("*/*/run.log")) + sorted(spec.glob("*/*/post.log")):
        bench, corner = log.parent.parent.name, log.parent.name
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                values[(bench, corner, match.group(1))] = float(match.group(2))
    table = spec / "table.md"
    if table.exists():
        for line in table.read_text().splitlines()[2:]:
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            if len(cells) == 8:
                rows[cells[0]] = (cells[2], cells[4], cells[7])
    return values, rows


def compare(whole_folder, finger_folder):
    whole, whole_rows = figures(whole_folder)
    finger, finger_rows = figures(finger_folder)
    print(f"{'figure':34} {'corner':12} {'whole':>12} {'fingers':>12} {'change':>9} {'by':>10}")
    largest = {}
    for key in sorted(whole, key=lambda k: (k[0], k[2], k[1])):
        if key not in finger:
            continue
        a, b = whole[key], finger[key]
        change = (b - a) / abs(a) * 100 if a else float("nan")
        name = f"{key[0]}.{key[2]}"
        print(f"{name:34} {key[1]:12} {a:12.5g} {b:12.5g} {change:8.2f}% {b - a:10.4g}")
        if not math.isnan(change) and abs(change) >= abs(largest.get(name, (0, "", 0))[0]):
            largest[name] = (change, key[1], b - a)
    print("\nlargest relative change of each figure")
    for name, (change, corner, by) in sorted(largest.items()):
        print(f"{name:34} {change:8.2f}% ({by:+.4g}) at {corner}")
    print("\nrows: worst, where, status (whole devices; fingers)")
    for row in sorted(set(whole_rows) | set(finger_rows)):
        print(f"{row}\n  whole:   {', '.join(whole_rows.get(row, ('-',)))}"
              f"\n  fingers: {', '.join(finger_rows.get(row, ('-',)))}")


def main():
    if len(sys.argv) == 4 and sys.argv[1] == "compare":
        compare(sys.argv[2], sys.argv[3])
        return 0
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0],
                                     epilog="fingers.py compare WHOLE FINGERS: the figures of two "
                                     "`signoff sim` --out folders side by side")
    parser.add_argument("blocks", nargs="*", default=BLOCKS)
    parser.add_argument("--source", default=str(ROOT / "spice"))
    parser.add_argument("--out", default=str(ROOT / "build/fingers/spice"))
    parser.add_argument("--junctions", choices=["shared", "single", "written"], default="shared")
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    status = 0
    for block in args.blocks:
        source = Path(args.source) / f"{block}.spice"
        try:
            text, split, warnings = transform(source.read_text(), block, args.junctions)
        except FingerError as error:
            print(f"fingers: {error}", file=sys.stderr)
            status = 1
            continue
        (out / f"{block}.spice").write_text(text)
        devices = sum(count for _, count in split)
        print(f"{block}: {len(split)} instances into {devices} fingers")
        for warning in warnings:
            print(f"  note: {warning}")
    return status


if __name__ == "__main__":
    sys.exit(main())
