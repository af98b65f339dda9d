import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402


# GAIN LAW

def test_straight_law_spans_all_codes():
    codes = np.arange(64)
    span, slope, first, last = measure.linear_range(codes, -24.0 + 0.76 * codes)
    assert (first, last) == (0, 63)
    assert span == pytest.approx(63 * 0.76)
    assert slope == pytest.approx(0.76)


def test_doubled_slope_doubles_span():
    codes = np.arange(64)
    span, slope, _, _ = measure.linear_range(codes, 1.52 * codes)
    assert span == pytest.approx(63 * 1.52)
    assert slope == pytest.approx(1.52)


def test_falling_law_keeps_its_sign():
    codes = np.arange(64)
    span, slope, _, _ = measure.linear_range(codes, -0.76 * codes)
    assert slope == pytest.approx(-0.76)
    assert span == pytest.approx(63 * 0.76)


def bent(top_bend, bottom_bend):
    codes = np.arange(64)
    gains = 0.76 * codes
    gains[codes > 55] += top_bend * (codes[codes > 55] - 55)
    gains[codes < 8] -= bottom_bend * (8 - codes[codes < 8])
    return codes, gains


@pytest.mark.parametrize("top, bottom", [(1.5, 0.1), (0.1, 1.5)])
def test_window_drops_the_worse_end(top, bottom):
    codes, gains = bent(top, bottom)
    span, _, first, last = measure.linear_range(codes, gains)
    dropped_top, dropped_bottom = 63 - last, first
    if top > bottom:
        assert dropped_top > dropped_bottom
    else:
        assert dropped_bottom > dropped_top
    assert span < gains.max() - gains.min()


def test_tolerance_is_in_db_not_ratio():
    codes = np.arange(64)
    gains = 0.76 * codes + 2.0 * np.sin(codes / 3.0)
    assert measure.linear_range(codes, gains, 1.5)[0] < 0.76 * 63


def test_gaps_in_codes_fail():
    with pytest.raises(measure.MeasureError):
        measure.linear_range([0, 1, 3, 4], [0, 1, 3, 4])


# DISTORTION

def distorted(h2, h3, points=4001, uneven=True):
    t = np.linspace(0, 400e-9, points)
    if uneven:
        t = t + 0.3 * (t[1] - t[0]) * np.sin(np.arange(points))
        t[0], t[-1] = 0, 400e-9
    phase = 2 * math.pi * 50e6 * t
    return t, 0.1 * np.sin(phase) + 0.1 * h2 * np.sin(2 * phase + 0.4) + 0.1 * h3 * np.cos(3 * phase)


def test_thd_of_known_harmonics():
    t, v = distorted(0.01, 0.005)
    expected = 20 * math.log10(math.hypot(0.01, 0.005))
    assert measure.thd_dbc(t, v, 50e6, 200e-9) == pytest.approx(expected, abs=0.05)


def test_thd_doubles_with_doubled_harmonics():
    t, v = distorted(0.02, 0.01)
    expected = 20 * math.log10(math.hypot(0.02, 0.01))
    assert measure.thd_dbc(t, v, 50e6, 200e-9) == pytest.approx(expected, abs=0.05)


def test_thd_needs_a_whole_period():
    t, v = distorted(0.01, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.thd_dbc(t, v, 50e6, 390e-9)


# EYE

def prbs_wave(amplitude, lag_bits, polarity=1, period=2.5e-9, edge=100e-12, count=400, jitter=0.0):
    """Bits with linear edges; with jitter, every third bit starts `jitter` s late."""
    bits = measure.prbs7(127)
    t = np.arange(0, count * period, 10e-12)
    levels = np.array([bits[k % 127] for k in range(count)], dtype=float)
    position = (t - 10e-9) / period - lag_bits
    if jitter:
        late = (np.floor(position).astype(int) % 3 == 0) & (position % 1 < jitter / period)
        position = np.where(late, np.floor(position) - 1e-9, position)
    index = np.clip(np.floor(position).astype(int), 0, count - 1)
    previous = np.clip(index - 1, 0, count - 1)
    ramp = np.clip((position - index) * period / edge, 0, 1)
    value = levels[previous] + (levels[index] - levels[previous]) * ramp
    return t, polarity * amplitude * (value - 0.5), bits


def test_prbs7_period_and_balance():
    bits = measure.prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64


def test_eye_of_clean_bits():
    t, v, bits = prbs_wave(0.2, 3)
    height, width, lag, _ = measure.eye(t, v, bits, 2.5e-9, 10e-9, 100e-9)
    assert height == pytest.approx(0.2, rel=0.02)
    assert lag == 3
    assert width == pytest.approx(2.5e-9, abs=60e-12)


def test_eye_width_loses_the_jitter():
    t, v, bits = prbs_wave(0.2, 1, jitter=300e-12)
    height, width, _, _ = measure.eye(t, v, bits, 2.5e-9, 10e-9, 100e-9)
    assert height == pytest.approx(0.2, rel=0.02)
    assert width == pytest.approx(2.5e-9 - 300e-12, abs=60e-12)


@pytest.mark.parametrize("lag", [0.02, 1.5, 2.98])
def test_eye_across_a_bit_boundary(lag):
    t, v, bits = prbs_wave(0.2, lag)
    height, width, _, _ = measure.eye(t, v, bits, 2.5e-9, 10e-9, 100e-9)
    assert height == pytest.approx(0.2, rel=0.02)
    assert width == pytest.approx(2.5e-9, abs=60e-12)


def test_eye_scales_with_amplitude():
    t, v, bits = prbs_wave(0.4, 1)
    assert measure.eye(t, v, bits, 2.5e-9, 10e-9, 100e-9)[0] == pytest.approx(0.4, rel=0.02)


def test_inverted_output_is_a_closed_eye():
    t, v, bits = prbs_wave(0.2, 1, polarity=-1)
    height, width, _, _ = measure.eye(t, v, bits, 2.5e-9, 10e-9, 100e-9)
    assert height < 0 and width == 0


def test_eye_about_zero_of_a_centred_eye():
    t, v, bits = prbs_wave(0.2, 1)
    assert measure.eye_about_zero(t, v, bits, 2.5e-9, 10e-9, 100e-9) == pytest.approx(0.2, rel=0.02)
    t, v, bits = prbs_wave(0.4, 1)
    assert measure.eye_about_zero(t, v, bits, 2.5e-9, 10e-9, 100e-9) == pytest.approx(0.4, rel=0.02)


@pytest.mark.parametrize("offset", [0.03, -0.03])
def test_eye_about_zero_loses_twice_the_offset(offset):
    # +30 mV leaves the zeros 70 mV from the slicer, -30 mV the ones: 140 mV either way
    t, v, bits = prbs_wave(0.2, 1)
    height = measure.eye(t, v + offset, bits, 2.5e-9, 10e-9, 100e-9)[0]
    zero = measure.eye_about_zero(t, v + offset, bits, 2.5e-9, 10e-9, 100e-9)
    assert height == pytest.approx(0.2, rel=0.02)
    assert zero == pytest.approx(0.14, abs=0.004)


@pytest.mark.parametrize("offset", [0.15, -0.15])
def test_eye_off_zero_is_closed_to_the_slicer(offset):
    t, v, bits = prbs_wave(0.2, 1)
    assert measure.eye_about_zero(t, v + offset, bits, 2.5e-9, 10e-9, 100e-9) == pytest.approx(-0.1, abs=0.004)


def test_eye_command_prints_the_opening_about_zero(tmp_path, capsys):
    t, v, _ = prbs_wave(0.2, 1)
    np.savetxt(tmp_path / "eye.txt", np.column_stack([t, v - 0.03]))
    assert measure.main(["eye", "--data", str(tmp_path / "eye.txt"), "--start", "100e-9"]) == 0
    out = capsys.readouterr().out
    assert "eye_height_mv = 200" in out
    value = float(out.split("eye_zero_mv = ")[1].split()[0])
    assert value == pytest.approx(140, abs=4)


def test_eye_command_without_its_data_fails(tmp_path):
    assert measure.main(["eye", "--data", str(tmp_path / "none.txt")]) == 1


# TYPICAL RUN SUMMARY

def write_typ_run(folder, lag_bits):
    t, v, _ = prbs_wave(0.2, lag_bits)
    np.savetxt(folder / "eye.txt", np.column_stack([t, v]))
    (folder / "run.log").write_text("agc_code = 46\n")


@pytest.mark.parametrize("lag", [0.3, 1.7])
def test_summary_centres_the_eye(tmp_path, capsys, lag):
    write_typ_run(tmp_path, lag)
    svg = tmp_path / "eye.svg"
    args = ["summary", "--folder", str(tmp_path), "--svg", str(svg), "--start", "100e-9"]
    assert measure.main(args) == 0
    out = capsys.readouterr().out
    assert "AGC code          46" in out and "eye height        200.0 mV" in out
    text = svg.read_text()
    assert text.count("<polyline") > 100
    # the trace crosses zero a quarter and three quarters across the two-bit span
    rows = [line for line in text.splitlines() if line.startswith("<polyline")]
    zero_y = float(text.split('y1="')[1].split('"')[0])
    xs = []
    for row in rows[:60]:
        points = [tuple(map(float, p.split(","))) for p in row.split('"')[1].split()]
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            if (y0 - zero_y) * (y1 - zero_y) < 0:
                xs.append((x0 + x1) / 2)
    fractions = [(x - 40) / 420 for x in xs]
    assert all(min(abs(f - 0.25), abs(f - 0.75)) < 0.04 for f in fractions)


def test_summary_without_agc_code_fails(tmp_path):
    write_typ_run(tmp_path, 1)
    (tmp_path / "run.log").write_text("nothing here\n")
    assert measure.main(["summary", "--folder", str(tmp_path)]) == 1


# INPUTS

def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_columns(str(tmp_path / "none.txt"), 2)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("0 1\n1 nan\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(str(path), 2)
    path.write_text("0 1\n1 2 3\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(str(path), 2)
    path.write_text("")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(str(path), 2)


def test_command_fails_on_garbled_data(tmp_path, capsys):
    path = tmp_path / "gainlaw.txt"
    path.write_text("0 1.0\n1 oops\n")
    assert measure.main(["gainlaw", "--data", str(path)]) == 1


@pytest.mark.parametrize("codes", ["63:0", "0:64", "a:b", "5", "-1:10", "3:4"])
def test_bad_code_ranges_are_refused(codes):
    with pytest.raises(SystemExit):
        measure.main(["gainlaw", "--codes", codes, "--data", "none"])


def test_gainlaw_command_writes_csv(tmp_path, capsys):
    data = tmp_path / "gainlaw.txt"
    data.write_text("".join(f"{code} {0.76 * code:.4f}\n" for code in range(64)))
    csv = tmp_path / "law.csv"
    assert measure.main(["gainlaw", "--data", str(data), "--codes", "10:40", "--csv", str(csv)]) == 0
    assert csv.read_text().splitlines()[0] == "code,gain_db"
    assert len(csv.read_text().splitlines()) == 32
    assert "linear_range_db = 22.8" in capsys.readouterr().out


# NOISE SHARES

LISTING = """inoise_total = 5.000000e-07
inoise_total.m.xafe.xtia.xmn.msky130_fd_pr__nfet_01v8 = 3.000000e-07
inoise_total.m.xafe.xtia.xmn.msky130_fd_pr__nfet_01v8.1overf = 2.000000e-07
inoise_total.m.xafe.xtia.xmn.msky130_fd_pr__nfet_01v8.id = 2.000000e-07
inoise_total_r.xafe.xref.xr1.x0.rbody = 4.000000e-07
inoise_total_r.xafe.xref.xr1.x0.rbody_thermal = 4.000000e-07
inoise_total_rpd = 0.000000e+00
onoise_total = 1.0e-03
"""


def test_noise_shares_add_in_power():
    total, shares = measure.noise_shares(LISTING.splitlines())
    assert total == pytest.approx(5e-7)
    assert shares["xtia"] == pytest.approx(3e-7)
    assert shares["xref"] == pytest.approx(4e-7)
    assert shares["bench"] == 0


def test_noise_shares_in_either_order():
    lines = LISTING.splitlines()
    swapped = [lines[0]] + lines[4:6] + lines[1:4] + lines[6:]
    assert measure.noise_shares(swapped)[1] == measure.noise_shares(lines)[1]


def test_noise_listing_without_total_fails():
    with pytest.raises(measure.MeasureError):
        measure.noise_shares(LISTING.splitlines()[1:])


def test_garbled_noise_listing_fails(tmp_path):
    path = tmp_path / "noise_parts.txt"
    path.write_text(LISTING.replace("4.000000e-07\ninoise_total_r", "four\\ninoise_total_r", 1))
    with pytest.raises(measure.MeasureError):
        measure.noise_shares(path.read_text().splitlines())
    path.write_text(LISTING.replace("inoise_total = 5.000000e-07", "inoise_total = 9.000000e-07"))
    assert measure.main(["noise", "--data", str(path)]) == 1


# STIMULUS

def test_pwl_levels_and_mean(capsys):
    assert measure.main(["pwl", "--periods", "1"]) == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if line.startswith("+ ") and len(line.split()) == 3]
    points = np.array([[float(value) for value in line.split()[1:]] for line in lines])
    assert np.all(np.diff(points[:, 0]) > 0)
    assert points[:, 1].max() == pytest.approx(90e-6)
    assert points[:, 1].min() == pytest.approx(10e-6)
    t, i = points[:, 0], points[:, 1]
    window = (t >= 10e-9)
    average = np.trapezoid(i[window], t[window]) / (t[-1] - 10e-9)
    assert average == pytest.approx(50e-6 + 40e-6 / 127, rel=0.01)


# CODE STEPS

def stepped_square(before, after, spike, t_step=300e-9, end=640e-9):
    t = np.arange(0, end, 0.1e-9)
    level = np.where(t < t_step, before, after)
    v = level * np.sign(np.sin(2 * np.pi * t / 5e-9) + 1e-9)
    v[(t >= t_step + 20e-9) & (t < t_step + 22e-9)] = spike
    return t, v


def test_glitch_of_a_spike_over_the_larger_envelope():
    t, v = stepped_square(0.1, 0.2, 0.3)
    # 0.3 - (-0.2) = 0.5 V peak-to-peak in the glitch span against 0.4 V settled
    assert measure.step_glitch(t, v, 300e-9, 630e-9) == pytest.approx(20 * math.log10(0.5 / 0.4), abs=1e-6)


@pytest.mark.parametrize("before, after", [(0.2, 0.1), (0.1, 0.2)])
def test_glitch_takes_the_larger_side_in_either_order(before, after):
    t, v = stepped_square(before, after, 0.0)
    # a step with no spike: the glitch span holds the new level only
    expected = 20 * math.log10(2 * after / (2 * max(before, after)))
    assert measure.step_glitch(t, v, 300e-9, 630e-9) == pytest.approx(expected, abs=1e-6)


def test_glitch_needs_the_settled_spans():
    t, v = stepped_square(0.1, 0.2, 0.3)
    with pytest.raises(measure.MeasureError):
        measure.step_glitch(t, v, 50e-9, 630e-9)
    with pytest.raises(measure.MeasureError):
        measure.step_glitch(t, v, 300e-9, 800e-9)


def test_flat_record_has_no_glitch_figure():
    t = np.arange(0, 630e-9, 0.1e-9)
    with pytest.raises(measure.MeasureError):
        measure.step_glitch(t, np.zeros_like(t), 300e-9, 630e-9)


def test_eye_stop_limits_the_window():
    bits = measure.prbs7(127)
    period = 2.5e-9
    t = np.arange(0, 127 * 3 * period, period / 20)
    index = np.floor(t / period).astype(int) % 127
    v = np.where(np.array(bits)[index] == 1, 0.1, -0.1)
    v[t > 600e-9] *= -1
    open_height = measure.eye(t, v, bits, period, 0.0, 100e-9, t_stop=550e-9)[0]
    closed_height = measure.eye(t, v, bits, period, 0.0, 100e-9)[0]
    assert open_height == pytest.approx(0.2)
    assert closed_height < 0


def test_codestep_without_its_records_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["codestep"]) == 1


def test_eye_traces_centre_the_eye():
    # NRZ of alternating pairs, edges at 0.3 of a bit: every two-bit trace must cross
    # its mean a quarter and three quarters across, the eye's centre half-way
    period = 2.5e-9
    t = np.linspace(0, 200 * period, 200 * 100 + 1)
    bits = [(k // 2) % 2 for k in range(201)]
    v = np.array([bits[int((x - 0.3 * period) // period) + 1] if x >= 0.3 * period else 1
                  for x in t], dtype=float) - 0.5
    span, traces = measure.eye_traces(t, v, period, 10 * period)
    assert span == pytest.approx(2 * period)
    assert len(traces) > 50
    for times, volts in traces[1:-1]:
        crossings = times[1:][np.sign(volts[1:]) != np.sign(volts[:-1])]
        for c in crossings:
            assert min(abs(c - 0.5 * period), abs(c - 1.5 * period)) < 0.02 * period
