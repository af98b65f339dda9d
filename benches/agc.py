"""AGC settling record: a bench loop around the Verilog-A model, with the model's fit at one corner.

run:     writes benches/agc.sp with the corner's fitted card into a folder, runs it, prints
         each level's settled code and settling time and the spread of settling over the steps.
summary: the table of those figures over the corners already run.
"""

import argparse
import math
import os
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, prbs7, read_columns  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "agc.sp"
MODEL_WRAPPER = ROOT / "model" / "ormtia_afe.spice"
LIMITS = ROOT / "signoff" / "ormtia.limits.toml"

# As benches/agc.sp: five levels 5.48 dB apart, up the ladder and down, t_level a level
LEVELS_UA = 32 * (400 / 32) ** (np.arange(5) / 4)
SEQUENCE = (0, 1, 2, 3, 4, 3, 2, 1, 0)
T_LEVEL = 6e-6
START_CODE = 32
TARGET = 0.2            # V peak-to-peak of OUTP - OUTN
BIT_PERIOD = 2.5e-9
FIRST_BIT = 10e-9       # the bits start at their mean, as typ
EDGE = 100e-12
HOLD = 1e-6             # a settled code holds over the level's last microsecond
CODE_TOLERANCE = 1      # settled: within one code of the final
SWING_TOLERANCE_DB = 1  # or the swing within 1 dB of target

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set numdgt=10
set norefvalue
"""

# The model's card from model_check.py's printed figures: parameter, figure, scale
CARD = (
    ("ilsb", "ilsb_ua", 1e-6), ("code_mid", "code_mid", 1),
    ("ibias", "ibias_ua", 1e-6), ("i0", "i0_ua", 1e-6), ("steer", "steer", 1),
    ("stage1_ispec", "stage1_ispec_ua", 1e-6), ("stage1_lambda", "stage1_lambda_per_v", 1),
    ("stage1_tail_copy", "stage1_tail_copy", 1), ("stage1_cout", "stage1_cout_ff", 1e-15),
    ("stage2_ispec", "stage2_ispec_ua", 1e-6), ("stage2_lambda", "stage2_lambda_per_v", 1),
    ("stage2_tail_copy", "stage2_tail_copy", 1), ("stage2_cout", "stage2_cout_ff", 1e-15),
    ("stage2_miller", "stage2_miller_ff", 1e-15),
    ("tia_z", "tia_z_ohm", 1), ("tia_f0", "tia_f0_mhz", 1e6), ("tia_q", "tia_q", 1),
    ("tia_vout", "tia_vout_v", 1),
    ("buffer_gain", "buffer_gain", 1), ("buffer_f", "buffer_bw_mhz", 1e6), ("out_cm", "out_cm_v", 1),
)


# READING

def read_figures(path):
    """name = number lines of a bench's output."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    figures = {}
    with open(path, errors="replace") as handle:
        for line in handle:
            name, sep, value = line.partition(" = ")
            if not sep or not name.strip().isidentifier():
                continue
            try:
                figures[name.strip()] = float(value)
            except ValueError:
                raise MeasureError(f"{path}: {name.strip()} is not a number: {value.strip()}")
    return figures


def model_card(figures):
    """The .model card's values from the fit's figures; every one must be there and finite."""
    missing = [figure for _, figure, _ in CARD if figure not in figures]
    if missing:
        raise MeasureError("the fit printed no " + ", ".join(missing))
    card = {name: figures[figure] * scale for name, figure, scale in CARD}
    bad = [name for name, value in card.items() if not math.isfinite(value)]
    if bad:
        raise MeasureError("the fit's " + ", ".join(bad) + " not finite")
    return card


def corner_conditions(corner, limits=LIMITS):
    with open(limits, "rb") as handle:
        corners = {entry["name"]: entry for entry in tomllib.load(handle).get("corner", [])}
    if corner not in corners:
        raise MeasureError(f"{limits}: no corner {corner}")
    return float(corners[corner]["vdd"]), float(corners[corner]["temp"])


# MEASURING

def settled_code(t, code, t_end, hold=HOLD):
    """The code just before t_end, which must have stayed within one code over [t_end - hold, t_end)."""
    window = (t >= t_end - hold) & (t < t_end)
    if np.count_nonzero(window) < 2:
        raise MeasureError(f"no record over the {hold * 1e9:g} ns before {t_end * 1e6:g} us")
    values = np.rint(code[window])
    final = values[-1]
    if np.max(np.abs(values - final)) > CODE_TOLERANCE:
        raise MeasureError(f"the code moves from {values.min():g} to {values.max():g} "
                           f"in the {hold * 1e9:g} ns before {t_end * 1e6:g} us")
    return int(final)


def last_outside(t, inside, t_start, t_end):
    """Time after t_start of the last sample in [t_start, t_end) that is not inside; 0 if none."""
    window = (t >= t_start) & (t < t_end)
    if not np.any(window):
        raise MeasureError(f"no record from {t_start * 1e6:g} us to {t_end * 1e6:g} us")
    outside = np.nonzero(window & ~inside)[0]
    if outside.size == 0:
        return 0.0
    k = outside[-1]
    return (t[k + 1] if k + 1 < t.size else t[k]) - t_start


def settling(t, code, swing, t_start, t_end, target=TARGET):
    """Settled code, and the times to within one code of it and to the swing within 1 dB of target."""
    final = settled_code(t, code, t_end)
    t_code = last_outside(t, np.abs(np.rint(code) - final) <= CODE_TOLERANCE, t_start, t_end)
    swing_db = 20 * np.log10(np.maximum(swing, 1e-6 * target) / target)
    t_swing = last_outside(t, np.abs(swing_db) <= SWING_TOLERANCE_DB, t_start, t_end)
    return final, t_code, t_swing


def overshoot(t, code, final, t_start, t_end, rising):
    """Codes past the final one against the direction of the approach (0: none)."""
    window = (t >= t_start) & (t < t_end)
    values = np.rint(code[window])
    past = values - final if rising else final - values
    return max(0, int(past.max()))


def law_code(codes, law_db, ipp, target=TARGET):
    """The code whose 1 MHz transimpedance brings ipp nearest to target, as typ picks it."""
    swing = ipp * 10 ** (np.asarray(law_db) / 20)
    return int(np.asarray(codes)[np.argmin(np.abs(swing - target))])


def local_slope(codes, law_db, code, half=2):
    """dB a code of the law over code - half to code + half, inside the range."""
    codes = np.asarray(codes)
    window = (codes >= code - half) & (codes <= code + half)
    if np.count_nonzero(window) < 2:
        raise MeasureError(f"no law around code {code}")
    return float(np.polyfit(codes[window], np.asarray(law_db)[window], 1)[0])


def spread(values):
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise MeasureError("a spread needs two values or more")
    return float(values.max() - values.min())


def analyse(t, code, swing, codes, law_db):
    """Figures of one record: each segment of SEQUENCE, then the spread over the steps."""
    if t.size < 2 or t[-1] < len(SEQUENCE) * T_LEVEL * (1 - 1e-6):
        raise MeasureError(f"the record stops at {t[-1] * 1e6:.3f} us, short of "
                           f"{len(SEQUENCE) * T_LEVEL * 1e6:g} us")
    figures = {}
    steps = {"rise": [], "fall": []}
    swings = {"rise": [], "fall": []}
    finals = [START_CODE]
    past = 0
    for segment, level in enumerate(SEQUENCE):
        t_start, t_end = segment * T_LEVEL, (segment + 1) * T_LEVEL
        final, t_code, t_swing = settling(t, code, swing, t_start, t_end)
        past = max(past, overshoot(t, code, final, t_start, t_end, final > finals[-1]))
        finals.append(final)
        if segment == 0:
            name = f"start_{level + 1}"
        else:
            way = "rise" if level > SEQUENCE[segment - 1] else "fall"
            name = f"{way}_{level + 1}"
            steps[way].append(t_code)
            swings[way].append(t_swing)
        figures[f"{name}_code"] = final
        figures[f"{name}_settle_ns"] = 1e9 * t_code
        figures[f"{name}_swing_settle_ns"] = 1e9 * t_swing
        figures[f"{name}_swing_mv"] = 1e3 * float(np.mean(swing[(t >= t_end - HOLD) & (t < t_end)]))
    for level, ipp in enumerate(LEVELS_UA):
        figures[f"level_{level + 1}_ipp_ua"] = ipp
        figures[f"level_{level + 1}_law_code"] = law_code(codes, law_db, ipp * 1e-6)
        figures[f"level_{level + 1}_slope_db_per_code"] = local_slope(codes, law_db, figures[f"level_{level + 1}_law_code"])
    figures["overshoot_codes"] = past
    for way, times in steps.items():
        figures[f"{way}_settle_mean_ns"] = 1e9 * float(np.mean(times))
        figures[f"{way}_settle_spread_ns"] = 1e9 * spread(times)
        figures[f"{way}_settle_spread_pct"] = 100 * spread(times) / float(np.mean(times))
        figures[f"{way}_swing_settle_mean_ns"] = 1e9 * float(np.mean(swings[way]))
        figures[f"{way}_swing_settle_spread_ns"] = 1e9 * spread(swings[way])
    visited = [figures[f"{way}_{level + 1}_code"] for way, level in
               [("start", 0)] + [("rise", k) for k in range(1, 5)]]
    window = (codes >= min(visited)) & (codes <= max(visited))
    figures["law_slope_db_per_code"] = float(np.polyfit(codes[window], np.asarray(law_db)[window], 1)[0])
    return figures


# RUNNING

def bits_include():
    """PWL of the PRBS7 bits from 0 to 1, starting at their mean, one period repeated."""
    bits = prbs7(127)
    start = FIRST_BIT + EDGE / 2
    points = [(0.0, 0.5), (FIRST_BIT - EDGE / 2, 0.5), (start, bits[0])]
    for k in range(1, 128):
        before, after = bits[k - 1], bits[k % 127]
        if after != before:
            edge_time = FIRST_BIT + k * BIT_PERIOD
            points += [(edge_time - EDGE / 2, before), (edge_time + EDGE / 2, after)]
    if points[-1][0] < start + 127 * BIT_PERIOD:
        points.append((start + 127 * BIT_PERIOD, bits[0]))
    lines = [f"* PRBS7 bits, {BIT_PERIOD:g} s a bit from {FIRST_BIT:g} s, {EDGE:g} s edges, "
             f"period repeated from {start:g} s; written by benches/agc.py",
             "Vbits bits 0 pwl("]
    lines += [f"+ {t:.6e} {v:g}" for t, v in points]
    lines.append(f"+ ) r={start:.6e}")
    return "\n".join(lines) + "\n"


def write_run(folder, card, vdd, temp, osdi):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "corner.inc").write_text(f".param vdd={vdd:g}\n.temp {temp:g}\n.option seed=1\n")
    lines = MODEL_WRAPPER.read_text().splitlines()
    cards = [n for n, line in enumerate(lines) if line.lower().startswith(".model ormtia_model ")]
    if len(cards) != 1:
        raise MeasureError(f"{MODEL_WRAPPER}: expected one .model ormtia_model line")
    lines[cards[0]] = ".model ormtia_model ormtia " + " ".join(f"{k}={v:.6g}" for k, v in card.items())
    (folder / "top_model.spice").write_text("\n".join(lines) + "\n")
    (folder / "prbs7_bits.inc").write_text(bits_include())
    text = DECK.read_text().replace("@ROOT@", str(ROOT)).replace("@OSDI@", str(Path(osdi).resolve()))
    (folder / "agc.sp").write_text(text)


def run_ngspice(folder):
    for stale in ("agc_law.txt", "agc_record.txt"):
        (folder / stale).unlink(missing_ok=True)
    start = time.monotonic()
    with open(folder / "agc.log", "w") as handle:
        done = subprocess.run(["ngspice", "-b", "agc.sp"], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    output = (folder / "agc.log").read_text(errors="replace")
    troubles = [line for line in output.splitlines()
                if line.lower().startswith("error") or "aborted" in line.lower()
                or "timestep too small" in line.lower()]
    if done.returncode != 0 or troubles:
        raise MeasureError(f"agc.sp: ngspice failed ({done.returncode}): " + "; ".join(troubles[:3]))
    return time.monotonic() - start


def command_run(args):
    folder = Path(args.folder)
    vdd, temp = corner_conditions(args.corner)
    card = model_card(read_figures(args.fit))
    write_run(folder, card, vdd, temp, args.osdi)
    seconds = run_ngspice(folder)
    law = read_columns(folder / "agc_law.txt", 2)
    if law.shape[0] != 64 or not np.array_equal(law[:, 0], np.arange(64)):
        raise MeasureError("agc_law.txt: expected codes 0 to 63 in order")
    record = read_columns(folder / "agc_record.txt", 4)
    t, code, swing = record[:, 0], record[:, 1], record[:, 3]
    figures = analyse(t, code, swing, law[:, 0].astype(int), law[:, 1])
    figures["sim_seconds"] = seconds
    keep = np.arange(0, t.size, 10)
    np.savetxt(folder / "agc_code.csv", np.column_stack([t[keep], code[keep], swing[keep]]),
               fmt="%.6g", delimiter=",", header="time_s,code,swing_v", comments="")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def command_summary(args):
    """Each level's codes and settling at every corner, then the mean and spread of the steps."""
    rows = []
    for corner in args.corners:
        rows.append((corner, read_figures(Path(args.folder) / corner / "agc.txt")))
    try:
        print("settled code and settling time to within one code (ns); the power rises to a level"
              " from the one below it and falls to it from the one above; level 1 starts at code 32")
        print(f"{'corner':12s} {'level':>5s} {'uA p-p':>7s} {'law code':>8s} {'dB/code':>7s} {'rise: code':>10s}"
              f" {'ns':>6s} {'fall: code':>10s} {'ns':>6s}")
        for corner, figures in rows:
            for k in range(1, len(LEVELS_UA) + 1):
                rise = "start" if k == 1 else "rise"
                fall = (f"{figures[f'fall_{k}_code']:10.0f} {figures[f'fall_{k}_settle_ns']:6.0f}"
                        if k < len(LEVELS_UA) else "")
                print(f"{corner:12s} {k:5d} {figures[f'level_{k}_ipp_ua']:7.1f} {figures[f'level_{k}_law_code']:8.0f}"
                      f" {figures[f'level_{k}_slope_db_per_code']:7.3f} {figures[f'{rise}_{k}_code']:10.0f} {figures[f'{rise}_{k}_settle_ns']:6.0f} {fall}")
        print()
        print("over the four rises and the four falls (ns); spread = longest - shortest; code: to within"
              " one code of the settled code, swing: to within 1 dB of 200 mV")
        print(f"{'':20s} | {'rises: code':>11s} {'':10s} {'swing':>6s} {'':6s} | {'falls: code':>11s} {'':10s}"
              f" {'swing':>6s} {'':6s} |")
        print(f"{'corner':12s} {'dB/code':>7s} | {'mean':>11s} {'spread':>6s} {'%':>3s} {'mean':>6s}"
              f" {'spread':>6s} | {'mean':>11s} {'spread':>6s} {'%':>3s} {'mean':>6s} {'spread':>6s}"
              f" | {'overshoot':>9s}")
        for corner, figures in rows:
            line = f"{corner:12s} {figures['law_slope_db_per_code']:7.3f}"
            for way in ("rise", "fall"):
                line += (f" | {figures[f'{way}_settle_mean_ns']:11.0f} {figures[f'{way}_settle_spread_ns']:6.0f}"
                         f" {figures[f'{way}_settle_spread_pct']:3.0f}"
                         f" {figures[f'{way}_swing_settle_mean_ns']:6.0f} {figures[f'{way}_swing_settle_spread_ns']:6.0f}")
            print(line + f" | {figures['overshoot_codes']:9.0f}")
    except KeyError as missing:
        raise MeasureError(f"no figure {missing} in a corner's agc.txt")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run")
    run.add_argument("--corner", required=True)
    run.add_argument("--fit", required=True, help="output of the model bench at that corner (command.log)")
    run.add_argument("--osdi", required=True)
    run.add_argument("--folder", required=True)
    run.set_defaults(handler=command_run)
    summary = commands.add_parser("summary")
    summary.add_argument("--folder", required=True)
    summary.add_argument("corners", nargs="+")
    summary.set_defaults(handler=command_summary)
    args = parser.parse_args(argv)
    try:
        return args.handler(args)
    except MeasureError as error:
        print(f"agc: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
