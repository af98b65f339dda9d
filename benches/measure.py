"""Figures that the benches compute from ngspice's output: gain law, THD, eye and code steps."""

import argparse
import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


# READING

def read_columns(path, ncols):
    """Numbers of a wrdata file: each row holds ncols values (x y pairs count as two)."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text or text.startswith(("#", "*")):
                continue
            fields = text.split()
            if len(fields) != ncols:
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {ncols}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {text}")
            if not all(math.isfinite(value) for value in values):
                raise MeasureError(f"{path}:{number}: not finite: {text}")
            rows.append(values)
    if not rows:
        raise MeasureError(f"{path}: no data")
    return np.array(rows)


# GAIN LAW

def line_fit(x, y):
    slope, intercept = np.polyfit(x, y, 1)
    return slope, intercept


def linear_range(codes, gains_db, tolerance_db=1.5):
    """Largest gain span of a contiguous code window whose least-squares line
    stays within tolerance_db of every code's gain.

    Returns (span_db, slope_db_per_code, first_code, last_code); the span is
    max - min of the measured gains inside the window.
    """
    codes = np.asarray(codes, dtype=float)
    gains = np.asarray(gains_db, dtype=float)
    if codes.size != gains.size or codes.size < 3:
        raise MeasureError("gain law needs at least three codes with one gain each")
    order = np.argsort(codes)
    codes, gains = codes[order], gains[order]
    if np.any(np.diff(codes) != 1):
        raise MeasureError("gain law codes must be contiguous and distinct")
    best = None
    count = codes.size
    for first in range(count - 2):
        for last in range(count - 1, first + 1, -1):
            window = slice(first, last + 1)
            span = gains[window].max() - gains[window].min()
            if best is not None and span <= best[0]:
                break
            slope, intercept = line_fit(codes[window], gains[window])
            error = np.abs(gains[window] - (slope * codes[window] + intercept)).max()
            if error <= tolerance_db:
                best = (span, slope, int(codes[first]), int(codes[last]))
                break
    if best is None:
        raise MeasureError("no window of three codes fits a line")
    return best


# DISTORTION

def harmonic_amplitudes(t, v, f0, t_start, harmonics=5):
    """Amplitudes of harmonics 1..harmonics over the whole periods after t_start."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time must rise strictly")
    period = 1.0 / f0
    periods = math.floor((t[-1] - t_start) / period + 1e-9)
    if t_start < t[0] or periods < 1:
        raise MeasureError("the record holds no whole period after the settling time")
    points = 64 * harmonics * periods
    grid = t_start + np.arange(points) * (periods * period / points)
    samples = np.interp(grid, t, v)
    amplitudes = []
    for order in range(1, harmonics + 1):
        phase = 2 * math.pi * order * f0 * (grid - t_start)
        cosine = 2 * np.mean(samples * np.cos(phase))
        sine = 2 * np.mean(samples * np.sin(phase))
        amplitudes.append(math.hypot(cosine, sine))
    return amplitudes


def thd_dbc(t, v, f0, t_start, harmonics=5):
    amplitudes = harmonic_amplitudes(t, v, f0, t_start, harmonics)
    if amplitudes[0] <= 0:
        raise MeasureError("no fundamental")
    power = sum(amplitude ** 2 for amplitude in amplitudes[1:])
    return 10 * math.log10(max(power, 1e-300) / amplitudes[0] ** 2)


# NOISE SHARES

def noise_shares(lines, top="xafe"):
    """Input-referred noise (A rms) of each block under instance `top`, from
    ngspice's noise2 listing of integrated contributions ('name = value').

    Device totals add in power; entries split by mechanism are skipped. Devices
    outside `top` fall under 'bench'. Returns (total, {block: rms}).
    """
    total = None
    power = {}
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text:
            continue
        name, equals, value = text.partition("=")
        name = name.strip()
        try:
            value = float(value)
        except ValueError:
            raise MeasureError(f"line {number}: not 'name = number': {text}")
        if not equals or not math.isfinite(value):
            raise MeasureError(f"line {number}: not 'name = number': {text}")
        if name == "inoise_total":
            total = value
            continue
        if name.startswith("inoise_total."):
            device = name[len("inoise_total."):]
            # A device's own total ends in its model instance (msky130...)
            if not device.split(".")[-1].startswith("m"):
                continue
        elif name.startswith("inoise_total_"):
            device = name[len("inoise_total_"):]
            if device.endswith(("_1overf", "_thermal")):
                continue
        else:
            continue
        parts = device.split(".")
        block = parts[parts.index(top) + 1] if top in parts[:-1] else "bench"
        power[block] = power.get(block, 0.0) + value ** 2
    if total is None:
        raise MeasureError("no inoise_total in the listing")
    return total, {block: math.sqrt(value) for block, value in power.items()}


# EYE

def prbs7(count, seed=0x7F):
    """PRBS7 (x^7 + x^6 + 1) bits, first bit first."""
    state = seed & 0x7F
    if state == 0:
        raise MeasureError("PRBS7 seed must not be zero")
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        bits.append(state >> 6 & 1)
        state = ((state << 1) | new) & 0x7F
    return bits


def stream(periods, run_bits=0):
    """Bits of the photocurrent stimulus: PRBS7 for the given periods, or with run_bits > 0
    one PRBS7 period, a run of ones, a period, a run of zeros and a period."""
    if run_bits <= 0:
        return prbs7(127) * periods
    period = prbs7(127)
    return period + [1] * run_bits + period + [0] * run_bits + period


def eye_samples(t, v, bits, bit_period, t_first, t_start, max_lag=8, phases=50, t_stop=None):
    """Samples of a waveform carrying bits[k] from t_first + k * bit_period.

    The delay d from a bit's start to its sample runs over 0 .. max_lag + 1 bit
    periods in steps of bit_period / phases. Returns the delays (s), and at each
    delay the lowest one and the highest zero sampled after t_start (V).
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    bits = np.asarray(bits, dtype=int)
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time must rise strictly")
    end = t[-1] if t_stop is None else min(t_stop, t[-1])
    first = math.ceil((t_start - t_first) / bit_period)
    last = math.floor((end - t_first) / bit_period) - max_lag - 2
    if first < 0 or last - first < 16:
        raise MeasureError("the record holds too few bits after the settling time")
    index = np.arange(first, last + 1)
    sent = bits[index % bits.size]
    if sent.min() == sent.max():
        raise MeasureError("the bits are all equal")
    delays = np.arange((max_lag + 1) * phases) * (bit_period / phases)
    ones = np.empty(delays.size)
    zeros = np.empty(delays.size)
    for number, delay in enumerate(delays):
        samples = np.interp(t_first + index * bit_period + delay, t, v)
        ones[number] = samples[sent == 1].min()
        zeros[number] = samples[sent == 0].max()
    return delays, ones, zeros


def eye(t, v, bits, bit_period, t_first, t_start, max_lag=8, phases=50, t_stop=None):
    """Eye of a waveform carrying bits[k] from t_first + k * bit_period.

    At each delay the samples after t_start must put every one above every zero.
    Returns height (V, negative when closed), width (s, the open span of delays
    around the best one), the best delay in whole bits and the best delay's phase
    within its bit (s).
    """
    delays, ones, zeros = eye_samples(t, v, bits, bit_period, t_first, t_start, max_lag, phases,
                                      t_stop)
    step = bit_period / phases
    openings = ones - zeros
    best = int(np.argmax(openings))
    width = 0
    if openings[best] > 0:
        low = best
        while low > 0 and openings[low - 1] > 0:
            low -= 1
        high = best
        while high < delays.size - 1 and openings[high + 1] > 0:
            high += 1
        # Interpolate the zero crossings on either side
        width = float(high - low)
        if low > 0:
            width += openings[low] / (openings[low] - openings[low - 1])
        if high < delays.size - 1:
            width += openings[high] / (openings[high] - openings[high + 1])
        width = min(width, phases)
    return openings[best], width * step, best // phases, (best % phases) * step


def eye_about_zero(t, v, bits, bit_period, t_first, t_start, max_lag=8, phases=50, t_stop=None):
    """Opening that a slicer at 0 V sees, at its best delay: 2 min(min(ones), -max(zeros)) (V).

    An eye that is open but shifted off zero by its half-height or more reads zero or negative.
    """
    _, ones, zeros = eye_samples(t, v, bits, bit_period, t_first, t_start, max_lag, phases, t_stop)
    return float(np.max(2 * np.minimum(ones, -zeros)))


# CODE STEPS

def peak_to_peak(t, v, start, stop):
    window = (t >= start) & (t < stop)
    if np.count_nonzero(window) < 2:
        raise MeasureError(f"no samples from {start:g} to {stop:g} s")
    return v[window].max() - v[window].min()


def step_glitch(t, v, t_step, t_next, span=100e-9):
    """Peak-to-peak in the span after a step over the larger of the settled ones, in dB.

    The settled peak-to-peaks are those of the span before the step and of the span
    before t_next (the next step, or the end of the record).
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t_step - span < t[0] or t_next > t[-1] + 1e-12 or t_next - span < t_step + span:
        raise MeasureError("the record does not hold the settled spans around the step")
    old = peak_to_peak(t, v, t_step - span, t_step)
    new = peak_to_peak(t, v, t_next - span, t_next)
    glitch = peak_to_peak(t, v, t_step, t_step + span)
    settled = max(old, new)
    if settled <= 0:
        raise MeasureError("the output does not move before or after the step")
    return 20 * math.log10(glitch / settled)


# COMMANDS

def run_dir():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if not os.path.isdir(folder):
        raise MeasureError(f"{folder}: no such folder")
    return folder


def command_gainlaw(args):
    table = read_columns(args.data or os.path.join(run_dir(), "gainlaw.txt"), 2)
    codes, gains = table[:, 0], table[:, 1]
    lo, hi = args.codes
    keep = (codes >= lo) & (codes <= hi)
    codes, gains = codes[keep], gains[keep]
    if codes.size != hi - lo + 1:
        raise MeasureError(f"the data lack codes of {lo}:{hi}")
    span, slope, first, last = linear_range(codes, gains, args.tolerance)
    slope_all, intercept = line_fit(codes, gains)
    deviation = np.abs(gains - (slope_all * codes + intercept)).max()
    if args.csv:
        with open(args.csv, "w") as handle:
            handle.write("code,gain_db\n")
            for code, gain in zip(codes, gains):
                handle.write(f"{int(code)},{gain:.4f}\n")
    print(f"linear_range_db = {span:.4f}")
    print(f"slope_db_per_code = {slope:.5f}")
    print(f"window_first_code = {first}")
    print(f"window_last_code = {last}")
    print(f"worst_deviation_db = {deviation:.4f}")


def command_thd(args):
    table = read_columns(args.data or os.path.join(run_dir(), "thd.txt"), 2)
    amplitudes = harmonic_amplitudes(table[:, 0], table[:, 1], args.f0, args.start, 5)
    print(f"thd_dbc = {thd_dbc(table[:, 0], table[:, 1], args.f0, args.start):.3f}")
    for order, amplitude in enumerate(amplitudes, 1):
        print(f"hd{order}_mv = {1e3 * amplitude:.5f}")


def command_eye(args):
    table = read_columns(args.data or os.path.join(run_dir(), "eye.txt"), 2)
    t, v = table[:, 0], table[:, 1]
    bits = stream(1, args.runs)
    height, width, lag, phase = eye(t, v, bits, args.bit_period, args.first, args.start)
    window = t >= args.start
    print(f"eye_height_mv = {1e3 * height:.3f}")
    print(f"eye_width_ps = {1e12 * width:.1f}")
    print(f"eye_lag_bits = {lag}")
    zero = eye_about_zero(t, v, bits, args.bit_period, args.first, args.start)
    print(f"eye_zero_mv = {1e3 * zero:.3f}")
    print(f"swing_mv = {1e3 * (v[window].max() - v[window].min()):.3f}")
    print(f"offset_mv = {1e3 * np.mean(v[window]):.3f}")


def eye_traces(t, v, bit_period, t_start, points=201):
    """The record after t_start cut into two-bit traces, the mean crossings a quarter and
    three quarters across, so one whole eye is centred: (span, [(times from 0, volts)])."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    window = t >= t_start
    t, v = t[window], v[window]
    level = v - np.mean(v)
    turns = np.nonzero(np.sign(level[:-1]) * np.sign(level[1:]) < 0)[0]
    if turns.size == 0:
        raise MeasureError("the output never crosses its mean")
    times = t[turns] - level[turns] * (t[turns + 1] - t[turns]) / (level[turns + 1] - level[turns])
    angle = 2 * math.pi * times / bit_period
    crossing = bit_period * math.atan2(np.sin(angle).mean(), np.cos(angle).mean()) / (2 * math.pi)
    span = 2 * bit_period
    origin = crossing + bit_period / 2
    traces = []
    first = math.floor((t[0] - origin) / span)
    last = math.ceil((t[-1] - origin) / span)
    for k in range(first, last):
        start = origin + k * span
        grid = np.linspace(start, start + span, points)
        inside = (grid >= t[0]) & (grid <= t[-1])
        if np.count_nonzero(inside) < 2:
            continue
        traces.append((grid[inside] - start, np.interp(grid[inside], t, v)))
    return span, traces


def eye_svg(t, v, bit_period, t_start, path, width=480, height=320):
    """Eye diagram as SVG, from eye_traces."""
    span, folded = eye_traces(t, v, bit_period, t_start)
    v = np.asarray(v, dtype=float)[np.asarray(t, dtype=float) >= t_start]
    top, bottom = v.max(), v.min()
    pad = 0.1 * (top - bottom or 1.0)
    top, bottom = top + pad, bottom - pad

    def x(time):
        return 40 + (width - 60) * time / span

    def y(volts):
        return 20 + (height - 60) * (top - volts) / (top - bottom)

    traces = []
    for times, volts in folded:
        points = " ".join(f"{x(g):.1f},{y(u):.1f}" for g, u in zip(times, volts))
        traces.append(f'<polyline points="{points}" fill="none" stroke="#1f5fa8" '
                      'stroke-opacity="0.35" stroke-width="1"/>')
    ticks = []
    for volts in np.linspace(bottom + pad, top - pad, 5):
        ticks.append(f'<text x="36" y="{y(volts) + 4:.1f}" font-size="10" '
                     f'text-anchor="end">{1e3 * volts:.0f}</text>')
    lines = [
        f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}">',
        f'<rect width="{width}" height="{height}" fill="white"/>',
        f'<line x1="40" y1="{y(0):.1f}" x2="{width - 20}" y2="{y(0):.1f}" stroke="#999"/>',
        *traces, *ticks,
        f'<text x="{width / 2:.0f}" y="{height - 12}" font-size="11" text-anchor="middle">'
        f'time over two bits, {1e12 * span:.0f} ps</text>',
        '<text x="12" y="14" font-size="11">OUTP - OUTN (mV)</text>',
        "</svg>", ""]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


def command_summary(args):
    folder = args.folder
    log = os.path.join(folder, "run.log")
    code = None
    if os.path.isfile(log):
        with open(log) as handle:
            for line in handle:
                fields = line.split()
                if len(fields) == 3 and fields[0] == "agc_code" and fields[1] == "=":
                    code = int(float(fields[2]))
    if code is None:
        raise MeasureError(f"{log}: no agc_code line")
    table = read_columns(os.path.join(folder, "eye.txt"), 2)
    t, v = table[:, 0], table[:, 1]
    height, width, _, _ = eye(t, v, prbs7(127), args.bit_period, args.first, args.start)
    window = t >= args.start
    print(f"AGC code          {code}")
    print(f"eye height        {1e3 * height:.1f} mV")
    print(f"eye width         {1e12 * width:.0f} ps of {1e12 * args.bit_period:.0f}")
    zero = eye_about_zero(t, v, prbs7(127), args.bit_period, args.first, args.start)
    print(f"eye about zero    {1e3 * zero:.1f} mV")
    print(f"output swing      {1e3 * (v[window].max() - v[window].min()):.1f} mV p-p")
    print(f"output offset     {1e3 * np.mean(v[window]):.1f} mV")
    if args.svg:
        eye_svg(t, v, args.bit_period, args.start, args.svg)
        print(f"eye diagram       {args.svg}")


def command_codestep(args):
    folder = run_dir()
    bits = prbs7(127)
    steps = (args.first_step, args.second_step)
    for name, direction in (("1", ("up", "down")), ("30", ("down", "up"))):
        table = read_columns(os.path.join(folder, f"codestep_{name}.txt"), 2)
        t, v = table[:, 0], table[:, 1]
        ends = (steps[1], t[-1])
        for step, end, way in zip(steps, ends, direction):
            print(f"glitch_{name}_{way}_db = {step_glitch(t, v, step, end):.3f}")
            if name == "1":
                height = eye(t, v, bits, args.bit_period, args.first, step, t_stop=end)[0]
                print(f"eye_1_{way}_mv = {1e3 * height:.3f}")


def command_pwl(args):
    """PWL photocurrent of args.periods PRBS7 periods, starting at the mean."""
    bits = stream(args.periods, args.runs)
    high, low = args.mean + args.peak / 2, args.mean - args.peak / 2
    edge = args.edge
    points = [(0.0, args.mean)]
    level = args.mean
    for index, bit in enumerate(bits):
        start = args.first + index * args.bit_period
        target = high if bit else low
        if target != level:
            points.append((start - edge / 2, level))
            points.append((start + edge / 2, target))
            level = target
    points.append((args.first + len(bits) * args.bit_period, level))
    runs = f", runs of {args.runs} ones and {args.runs} zeros between periods" if args.runs > 0 else ""
    print(f"* Generated by: python3 benches/measure.py pwl{' --runs %d' % args.runs if args.runs > 0 else ''} "
          f"(PRBS7 from bit time {args.first:g} s, "
          f"{args.bit_period:g} s a bit, {args.mean:g} A mean, {args.peak:g} A peak-to-peak, "
          f"{args.edge:g} s edges{runs}); do not edit.")
    print(f"Ipd 0 pd dc {args.mean:.6e} ac 1 pwl(")
    for time, value in points:
        print(f"+ {time:.6e} {value:.6e}")
    print("+ )")


def command_noise(args):
    path = args.data or os.path.join(run_dir(), "noise_parts.txt")
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        total, shares = noise_shares(handle.readlines())
    summed = math.sqrt(sum(value ** 2 for value in shares.values()))
    if abs(summed - total) > 0.02 * total:
        raise MeasureError(f"the shares add to {summed:.4g} A, the total is {total:.4g} A")
    for block in sorted(shares):
        print(f"in_{block.removeprefix('x')}_na = {1e9 * shares[block]:.3f}")


def code_range(text):
    try:
        lo, hi = (int(part) for part in text.split(":"))
    except ValueError:
        raise argparse.ArgumentTypeError(f"CODES must read first:last, such as 0:63, not '{text}'")
    if not 0 <= lo < hi <= 63 or hi - lo < 2:
        raise argparse.ArgumentTypeError(f"CODES {text}: need 0 <= first < last <= 63, three codes at least")
    return lo, hi


def add_bit_timing(command):
    command.add_argument("--bit-period", type=float, default=2.5e-9)
    command.add_argument("--first", type=float, default=10e-9)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    gain = commands.add_parser("gainlaw")
    gain.add_argument("--data")
    gain.add_argument("--codes", type=code_range, default=(0, 63))
    gain.add_argument("--tolerance", type=float, default=1.5)
    gain.add_argument("--csv")
    gain.set_defaults(run=command_gainlaw)
    thd = commands.add_parser("thd")
    thd.add_argument("--data")
    thd.add_argument("--f0", type=float, default=50e6)
    thd.add_argument("--start", type=float, default=200e-9)
    thd.set_defaults(run=command_thd)
    eyes = commands.add_parser("eye")
    eyes.add_argument("--data")
    add_bit_timing(eyes)
    eyes.add_argument("--start", type=float, default=400e-9)
    eyes.add_argument("--runs", type=int, default=0)
    eyes.set_defaults(run=command_eye)
    summary = commands.add_parser("summary")
    summary.add_argument("--folder", required=True)
    summary.add_argument("--svg")
    add_bit_timing(summary)
    summary.add_argument("--start", type=float, default=400e-9)
    summary.set_defaults(run=command_summary)
    codestep = commands.add_parser("codestep")
    add_bit_timing(codestep)
    codestep.add_argument("--first-step", type=float, default=300e-9)
    codestep.add_argument("--second-step", type=float, default=630e-9)
    codestep.set_defaults(run=command_codestep)
    pwl = commands.add_parser("pwl")
    pwl.add_argument("--periods", type=int, default=3)
    add_bit_timing(pwl)
    pwl.add_argument("--mean", type=float, default=50e-6)
    pwl.add_argument("--peak", type=float, default=80e-6)
    pwl.add_argument("--edge", type=float, default=100e-12)
    pwl.add_argument("--runs", type=int, default=0)
    pwl.set_defaults(run=command_pwl)
    noise = commands.add_parser("noise")
    noise.add_argument("--data")
    noise.set_defaults(run=command_noise)
    check = commands.add_parser("codes")
    check.add_argument("codes", type=code_range)
    check.set_defaults(run=lambda args: print(f"{args.codes[0]}:{args.codes[1]}"))
    args = parser.parse_args(argv)
    try:
        args.run(args)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
