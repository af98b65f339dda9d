"""Verilog-A model against the transistors at one corner: block fits, then both chains at every code."""

import math
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, read_columns  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCE = ROOT / "model" / "ormtia.va"
MODEL_WRAPPER = ROOT / "model" / "ormtia_afe.spice"
TRANSISTOR_TOP = ROOT / "spice" / "ormtia_afe.spice"

BOLTZMANN_OVER_CHARGE = 8.617333262e-5  # V/K
SLOPE = 1.3             # subthreshold slope factor, as model/ormtia.va's slope
STAGE_RATIO = 10        # pair and load currents over IC2 and IC1, vga_stage
I_FIXED = 40e-6         # A, fixed current a side, vga_stage
MID_CODE = 32
CODES = 64
POLE_CODES = (0, 32, 63)
STAGE_FIT_LIMIT_DB = 0.5

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


# FITS

def fit_second_order(freq, response):
    """Z0, f0 and Q of an inverting second-order transimpedance Z0/(1 + s/(Q w0) + s^2/w0^2).

    response is OUT per ampere of input, complex, its first point in the flat band. The fit
    takes the points up to the -3 dB frequency: Z0/Z - 1 = j w/(Q w0) - w^2/w0^2.
    """
    freq = np.asarray(freq, dtype=float)
    z = -np.asarray(response, dtype=complex)
    if freq.size < 4 or freq.size != z.size:
        raise MeasureError("second-order fit needs at least four points, one response each")
    if not z[0].real > 0:
        raise MeasureError("the transimpedance does not invert")
    z0 = abs(z[0])
    band = np.abs(z) >= z0 / math.sqrt(2)
    last = np.argmin(band) if not band.all() else band.size
    if last < 4:
        raise MeasureError("fewer than four points inside the -3 dB band")
    w = 2 * math.pi * freq[:last]
    u = z0 / z[:last]
    a2 = -np.sum(w**2 * (u.real - 1)) / np.sum(w**4)
    a1 = np.sum(w * u.imag) / np.sum(w**2)
    if not (a2 > 0 and a1 > 0):
        raise MeasureError(f"second-order fit failed (a1 = {a1:g} s, a2 = {a2:g} s^2)")
    f0 = 1 / (2 * math.pi * math.sqrt(a2))
    return z0, f0, math.sqrt(a2) / a1


def fit_dac(codes, ictrl):
    """Ictrl = ilsb (code - code_mid) by least squares; returns ilsb, code_mid, worst residual."""
    codes = np.asarray(codes, dtype=float)
    ictrl = np.asarray(ictrl, dtype=float)
    if codes.size < 2 or codes.size != ictrl.size:
        raise MeasureError("DAC fit needs two codes or more, one current each")
    slope, intercept = np.polyfit(codes, ictrl, 1)
    if not slope > 0:
        raise MeasureError(f"the DAC's current does not rise with code (slope {slope:g} A)")
    residual = np.max(np.abs(slope * codes + intercept - ictrl))
    return slope, -intercept / slope, residual


def fit_gain_core(ictrl, ic1, ic2):
    """IC1,2 = ibias -/+ steer ictrl + ictrl^2/(8 i0), least squares in relative error.

    Returns ibias, steer, i0 and the worst relative residual; k = ibias/(4 i0).
    """
    x = np.asarray(ictrl, dtype=float)
    ic1 = np.asarray(ic1, dtype=float)
    ic2 = np.asarray(ic2, dtype=float)
    if not (x.size >= 3 and x.size == ic1.size == ic2.size):
        raise MeasureError("gain core fit needs three codes or more, IC1 and IC2 at each")
    if np.any(ic1 <= 0) or np.any(ic2 <= 0):
        raise MeasureError("a gain current is not positive")
    ones = np.ones_like(x)
    basis = np.vstack([np.concatenate([ones, ones]), np.concatenate([-x, x]),
                       np.concatenate([x * x, x * x])]).T
    currents = np.concatenate([ic1, ic2])
    weight = 1 / currents
    (ibias, steer, square), *_ = np.linalg.lstsq(basis * weight[:, None], currents * weight, rcond=None)
    if not (ibias > 0 and steer > 0 and square > 0):
        raise MeasureError(f"gain core fit failed (ibias {ibias:g}, steer {steer:g}, square {square:g})")
    residual = np.max(np.abs(basis @ [ibias, steer, square] - currents) * weight)
    return ibias, steer, 1 / (8 * square), residual


def gain_core_currents(ictrl, ibias, steer, i0):
    square = np.asarray(ictrl) ** 2 / (8 * i0)
    return ibias - steer * np.asarray(ictrl) + square, ibias + steer * np.asarray(ictrl) + square


def gm_ekv(current, ispec, vt):
    return 2 * current / (SLOPE * vt * (1 + np.sqrt(1 + 4 * current / ispec)))


def stage_currents(ic1, ic2, tail_copy):
    pair = STAGE_RATIO * tail_copy * np.asarray(ic2) + I_FIXED
    load = STAGE_RATIO * np.asarray(ic1) + I_FIXED
    return pair, load


def stage_conductances(params, ic1, ic2, vt):
    """gm of the pair and the output conductance, gm of the load plus lambda (Ip + Il)."""
    ispec, lam, tail_copy = params
    pair, load = stage_currents(ic1, ic2, tail_copy)
    return gm_ekv(pair, ispec, vt), gm_ekv(load, ispec, vt) + lam * (pair + load)


def stage_gain(params, ic1, ic2, vt):
    gm_pair, g_out = stage_conductances(params, ic1, ic2, vt)
    return gm_pair / g_out


def fit_stage(ic1, ic2, gain, vt, iterations=200):
    """ispec, lambda and tail copy of one stage by least squares on ln(gain) (Levenberg-Marquardt).

    Returns the parameters and the residuals in dB.
    """
    ic1 = np.asarray(ic1, dtype=float)
    ic2 = np.asarray(ic2, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if not (gain.size >= 4 and gain.size == ic1.size == ic2.size):
        raise MeasureError("stage fit needs four codes or more, IC1, IC2 and a gain at each")
    if np.any(gain <= 0):
        raise MeasureError("a stage gain is not positive")

    def unpack(x):
        return math.exp(x[0]) * 1e-6, x[1], x[2]

    def residual(x):
        with np.errstate(all="ignore"):
            return np.log(gain) - np.log(stage_gain(unpack(x), ic1, ic2, vt))

    x = np.array([math.log(50.0), 0.3, 0.95])
    damping = 1e-3
    cost = np.sum(residual(x) ** 2)
    for _ in range(iterations):
        r = residual(x)
        jacobian = np.empty((gain.size, x.size))
        for j in range(x.size):
            step = np.zeros_like(x)
            step[j] = 1e-6
            jacobian[:, j] = (r - residual(x + step)) / 1e-6
        normal = jacobian.T @ jacobian
        move = np.linalg.solve(normal + damping * np.diag(np.diag(normal)), jacobian.T @ r)
        trial = x + move
        trial_cost = np.sum(residual(trial) ** 2)
        if np.isfinite(trial_cost) and trial_cost < cost:
            converged = cost - trial_cost < 1e-14 * max(cost, 1e-30)
            x, cost, damping = trial, trial_cost, damping * 0.3
            if converged:
                break
        else:
            damping *= 10
    ispec, lam, tail_copy = unpack(x)
    errors_db = 20 / math.log(10) * residual(x)
    if not (np.all(np.isfinite(errors_db)) and 1e-7 < ispec < 1e-2 and 0 <= lam < 5
            and 0.5 < tail_copy < 1.5):
        raise MeasureError(f"stage fit failed (ispec {ispec:g} A, lambda {lam:g}/V, tail copy {tail_copy:g})")
    return (ispec, lam, tail_copy), errors_db


def corner_frequency(freq, magnitude):
    """-3 dB frequency against the first point, interpolated in log-log."""
    freq = np.asarray(freq, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if freq.size < 2 or freq.size != magnitude.size or np.any(magnitude <= 0):
        raise MeasureError("a corner frequency needs two points or more, each with a positive magnitude")
    level = magnitude[0] / math.sqrt(2)
    below = np.nonzero(magnitude < level)[0]
    if below.size == 0:
        raise MeasureError("the response does not fall by 3 dB within the sweep")
    k = below[0]
    if k == 0:
        raise MeasureError("the response starts below its own -3 dB level")
    t = (math.log(level) - math.log(magnitude[k - 1])) / (math.log(magnitude[k]) - math.log(magnitude[k - 1]))
    return math.exp(math.log(freq[k - 1]) + t * (math.log(freq[k]) - math.log(freq[k - 1])))


def fit_capacitances(g_out1, g_out2, f1, f2, gain2):
    """Output capacitances of both stages and stage 2's gate-drain (Miller) capacitance.

    At each code a stage's pole is its output conductance over its capacitance: stage 1 sees
    c1 + cm (1 + A2), stage 2 c2 + cm. Least squares over the codes; each must be positive.
    """
    g_out1, g_out2, f1, f2, gain2 = (np.asarray(v, dtype=float) for v in (g_out1, g_out2, f1, f2, gain2))
    if not (g_out1.size >= 2 and g_out1.size == g_out2.size == f1.size == f2.size == gain2.size):
        raise MeasureError("capacitance fit needs two codes or more, both stages' poles at each")
    rows = np.vstack([np.column_stack([np.ones_like(f1), np.zeros_like(f1), 1 + gain2]),
                      np.column_stack([np.zeros_like(f2), np.ones_like(f2), np.ones_like(f2)])])
    measured = np.concatenate([g_out1 / (2 * math.pi * f1), g_out2 / (2 * math.pi * f2)])
    (c1, c2, miller), *_ = np.linalg.lstsq(rows, measured, rcond=None)
    if not (c1 > 0 and c2 > 0 and miller > 0):
        raise MeasureError(f"capacitance fit failed (c1 {c1:g} F, c2 {c2:g} F, Miller {miller:g} F)")
    return c1, c2, miller


def worst_error(codes, errors_db):
    """Largest |error| and its code; the first such code on a tie."""
    errors = np.abs(np.asarray(errors_db, dtype=float))
    if errors.size == 0 or errors.size != len(codes) or not np.all(np.isfinite(errors)):
        raise MeasureError("errors must be finite, one a code")
    index = int(np.argmax(errors))
    return float(errors[index]), int(codes[index])


# READING

def read_code_table(path, ncols, codes=CODES):
    table = read_columns(path, ncols)
    if table.shape[0] != codes or not np.array_equal(table[:, 0], np.arange(codes)):
        raise MeasureError(f"{path}: expected codes 0 to {codes - 1} in order")
    return table


def read_wrdata(path, nvectors):
    """x and each vector of a wrdata file (x y pairs)."""
    table = read_columns(path, 2 * nvectors)
    return table[:, 0], [table[:, 2 * j + 1] for j in range(nvectors)]


# RUNNING

def run_deck(folder, template, replacements, log):
    text = (ROOT / "benches" / template).read_text()
    for token, value in replacements.items():
        text = text.replace(token, str(value))
    deck = folder / template
    deck.write_text(text)
    start = time.monotonic()
    with open(folder / (deck.stem + ".log"), "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                              stderr=subprocess.STDOUT)
    output = (folder / (deck.stem + ".log")).read_text(errors="replace")
    troubles = [line for line in output.splitlines()
                if line.lower().startswith("error") or "aborted" in line.lower()]
    if done.returncode != 0 or troubles:
        raise MeasureError(f"{deck.name}: ngspice failed ({done.returncode}): "
                           + "; ".join(troubles[:3]))
    print(f"model_check: {deck.name} {time.monotonic() - start:.1f} s", file=log)


def compile_model(folder):
    target = folder / "ormtia.osdi"
    done = subprocess.run(["openvaf", str(MODEL_SOURCE), "-o", str(target)],
                          capture_output=True, text=True)
    if done.returncode != 0 or not target.is_file():
        raise MeasureError(f"openvaf failed: {done.stdout[-400:]} {done.stderr[-400:]}")
    return target


def write_transistor_top(folder, netlist):
    lines = TRANSISTOR_TOP.read_text().splitlines()
    start = next((n for n, line in enumerate(lines) if line.lower().startswith(".subckt ormtia_afe ")), None)
    if start is None:
        raise MeasureError(f"{TRANSISTOR_TOP}: no ormtia_afe subcircuit")
    end = next(n for n in range(start, len(lines)) if lines[n].lower().startswith(".ends"))
    top = folder / "top_transistors.spice"
    top.write_text(f".include {netlist}\n" + "\n".join(lines[start:end + 1]) + "\n")
    return top


def model_card(params):
    return ".model ormtia_model ormtia " + " ".join(f"{name}={value:.6g}" for name, value in params.items())


def write_model_top(folder, params):
    lines = MODEL_WRAPPER.read_text().splitlines()
    cards = [n for n, line in enumerate(lines) if line.lower().startswith(".model ormtia_model ")]
    if len(cards) != 1:
        raise MeasureError(f"{MODEL_WRAPPER}: expected one .model ormtia_model line")
    lines[cards[0]] = model_card(params)
    top = folder / "top_model.spice"
    top.write_text("\n".join(lines) + "\n")
    return top


# THE CHECK

def characterise(folder, header, netlist, temp, log):
    """Runs the block circuits and fits every parameter; returns the model card's values and a report."""
    vt = BOLTZMANN_OVER_CHARGE * (temp + 273.15)
    run_deck(folder, "model_tia.sp", {"@HEADER@": header, "@NETLIST@": netlist}, log)
    (vout, vref), = read_columns(folder / "tia_op.txt", 2)
    freq, (real, imag) = read_wrdata(folder / "tia_ac.txt", 2)
    tia_z, tia_f0, tia_q = fit_second_order(freq, real + 1j * imag)

    run_deck(folder, "model_blocks.sp", {"@HEADER@": header, "@NETLIST@": netlist, "@VCM@": f"{vout:.6f}"}, log)
    sweep, dc = read_wrdata(folder / "blocks_dc.txt", 8)
    if sweep.size != CODES or not np.allclose(sweep, np.arange(CODES)):
        raise MeasureError("blocks_dc.txt: expected codes 0 to 63")
    ictrl, ic1a, ic2a, ic1b, ic2b, _, _, out_cm = dc
    ac = read_code_table(folder / "blocks_ac.txt", 4)
    codes = ac[:, 0].astype(int)
    gain1, gain2, gain_buffer = ac[:, 1], ac[:, 2], ac[:, 3]

    ilsb, code_mid, dac_residual = fit_dac(codes, ictrl)
    ibias, steer, i0, core_residual = fit_gain_core(np.concatenate([ictrl, ictrl]),
                                                    np.concatenate([ic1a, ic1b]),
                                                    np.concatenate([ic2a, ic2b]))
    stage1, errors1 = fit_stage(ic1a, ic2a, gain1, vt)
    stage2, errors2 = fit_stage(ic1b, ic2b, gain2, vt)

    poles = {"g_out1": [], "g_out2": [], "f1": [], "f2": [], "gain2": []}
    buffer_f = None
    for code in POLE_CODES:
        freq, (a1, a2, ab) = read_wrdata(folder / f"blocks_sweep_{code}.txt", 3)
        poles["g_out1"].append(stage_conductances(stage1, ic1a[code], ic2a[code], vt)[1])
        poles["g_out2"].append(stage_conductances(stage2, ic1b[code], ic2b[code], vt)[1])
        poles["f1"].append(corner_frequency(freq, a1))
        poles["f2"].append(corner_frequency(freq, a2))
        poles["gain2"].append(stage_gain(stage2, ic1b[code], ic2b[code], vt))
        if code == MID_CODE:
            buffer_f = corner_frequency(freq, ab)
    cout1, cout2, miller = fit_capacitances(**poles)

    params = {
        "ilsb": ilsb, "code_mid": code_mid,
        "ibias": ibias, "i0": i0, "steer": steer,
        "stage1_ispec": stage1[0], "stage1_lambda": stage1[1], "stage1_tail_copy": stage1[2],
        "stage1_cout": cout1,
        "stage2_ispec": stage2[0], "stage2_lambda": stage2[1], "stage2_tail_copy": stage2[2],
        "stage2_cout": cout2, "stage2_miller": miller,
        "tia_z": tia_z, "tia_f0": tia_f0, "tia_q": tia_q, "tia_vout": vout,
        "buffer_gain": gain_buffer[MID_CODE], "buffer_f": buffer_f, "out_cm": out_cm[MID_CODE],
    }
    report = {
        "k_fit": ibias / (4 * i0),
        "ibias_ua": ibias * 1e6, "i0_ua": i0 * 1e6, "steer": steer, "core_fit_err_pct": 100 * core_residual,
        "ilsb_ua": ilsb * 1e6, "code_mid": code_mid, "dac_fit_err_ua": dac_residual * 1e6,
        "tia_z_ohm": tia_z, "tia_f0_mhz": tia_f0 / 1e6, "tia_q": tia_q, "tia_vout_v": vout,
        "tia_ref_minus_out_mv": 1e3 * (vref - vout),
    }
    for stage, (ispec, lam, tail_copy), errors in ((1, stage1, errors1), (2, stage2, errors2)):
        report[f"stage{stage}_ispec_ua"] = ispec * 1e6
        report[f"stage{stage}_lambda_per_v"] = lam
        report[f"stage{stage}_tail_copy"] = tail_copy
        report[f"stage{stage}_cout_ff"] = 1e15 * (cout1, cout2)[stage - 1]
        report[f"stage{stage}_fit_err_db"] = float(np.max(np.abs(errors)))
        if report[f"stage{stage}_fit_err_db"] > STAGE_FIT_LIMIT_DB:
            raise MeasureError(f"stage {stage} law misses its own data by "
                               f"{report[f'stage{stage}_fit_err_db']:.2f} dB")
    report["stage2_miller_ff"] = 1e15 * miller
    for stage in (1, 2):
        report[f"stage{stage}_pole_mhz_code63"] = poles[f"f{stage}"][-1] / 1e6
    report.update({"buffer_gain": gain_buffer[MID_CODE], "buffer_bw_mhz": buffer_f / 1e6,
                   "out_cm_v": out_cm[MID_CODE]})
    return params, report, ictrl


def compare(folder, header, netlist, params, log):
    osdi = compile_model(folder)
    chains = {}
    for name, top in (("transistors", write_transistor_top(folder, netlist)),
                      ("model", write_model_top(folder, params))):
        run = folder / name
        run.mkdir(exist_ok=True)
        (run / ".spiceinit").write_text(SPICEINIT)
        run_deck(run, "model_chain.sp", {"@HEADER@": header, "@TOP@": top, "@ROOT@": ROOT,
                                         "@OSDI@": f"pre_osdi {osdi}" if name == "model" else ""}, log)
        gains = read_code_table(run / "chain_ac.txt", 2)[:, 1]
        bandwidths = {}
        for code in (32, 63):
            freq, (zt,) = read_wrdata(run / f"chain_sweep_{code}.txt", 1)
            bandwidths[code] = corner_frequency(freq, zt)
        chains[name] = (gains, bandwidths)
    return chains


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as missing:
        print(f"model_check: needs SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_TEMP ({missing})",
              file=sys.stderr)
        return 1
    log = sys.stderr
    try:
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(SPICEINIT)
        params, report, ictrl = characterise(folder, header, netlist, temp, log)
        chains = compare(folder, header, netlist, params, log)
    except MeasureError as error:
        print(f"model_check: {error}", file=sys.stderr)
        return 1

    model, model_bw = chains["model"]
    transistors, transistor_bw = chains["transistors"]
    codes = np.arange(CODES)
    errors = model - transistors
    err_all, worst_code = worst_error(codes, errors)
    with open(folder / "model_check.csv", "w") as handle:
        handle.write("code,ictrl_ua,model_dbohm,transistors_dbohm,error_db\n")
        for code in codes:
            handle.write(f"{code},{1e6 * ictrl[code]:.4f},{model[code]:.4f},{transistors[code]:.4f},"
                         f"{errors[code]:.4f}\n")

    figures = {
        "err_mid_db": abs(errors[MID_CODE]),
        "err_all_db": err_all,
        "err_worst_code": worst_code,
        "zt_code32_model_dbohm": model[MID_CODE],
        "zt_code32_transistors_dbohm": transistors[MID_CODE],
        "zt_code0_model_dbohm": model[0],
        "zt_code0_transistors_dbohm": transistors[0],
        "zt_code63_model_dbohm": model[63],
        "zt_code63_transistors_dbohm": transistors[63],
        "bw_code32_model_mhz": model_bw[32] / 1e6,
        "bw_code32_transistors_mhz": transistor_bw[32] / 1e6,
        "bw_code63_model_mhz": model_bw[63] / 1e6,
        "bw_code63_transistors_mhz": transistor_bw[63] / 1e6,
    }
    figures.update(report)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
