import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import agc  # noqa: E402
from measure import MeasureError, prbs7  # noqa: E402


# FIT'S FIGURES AND THE CARD

def fit_output(**changes):
    figures = {figure: 1.0 for _, figure, _ in agc.CARD}
    figures.update(changes)
    return "model_check: model_tia.sp 0.4 s\n" + "".join(f"{k} = {v}\n" for k, v in figures.items())


def test_card_takes_each_figure_in_its_unit(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(fit_output(ilsb_ua=1.0077, tia_f0_mhz=1075.75, stage2_miller_ff=11.41, tia_z_ohm=828.1))
    card = agc.model_card(agc.read_figures(path))
    assert card["ilsb"] == pytest.approx(1.0077e-6)
    assert card["tia_f0"] == pytest.approx(1.07575e9)
    assert card["stage2_miller"] == pytest.approx(11.41e-15)
    assert card["tia_z"] == pytest.approx(828.1)
    assert len(card) == len(agc.CARD)


def test_card_needs_every_figure(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(fit_output().replace("tia_q = 1.0\n", ""))
    with pytest.raises(MeasureError, match="tia_q"):
        agc.model_card(agc.read_figures(path))


def test_garbled_figure_fails(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(fit_output().replace("tia_q = 1.0", "tia_q = nope"))
    with pytest.raises(MeasureError):
        agc.read_figures(path)


def test_missing_fit_fails(tmp_path):
    with pytest.raises(MeasureError):
        agc.read_figures(tmp_path / "command.log")


def test_corner_conditions_from_the_limits():
    assert agc.corner_conditions("tt") == (1.8, 27.0)
    assert agc.corner_conditions("ff_cold") == (1.89, -40.0)
    with pytest.raises(MeasureError):
        agc.corner_conditions("typical")


# SETTLING

GRID = 1e-9


def stepped_code(steps, end):
    """Code on a 1 ns grid: steps is a list of (time, code), the first at 0."""
    t = np.arange(0, end + GRID / 2, GRID)
    code = np.zeros_like(t)
    for time, value in steps:
        code[t >= time - GRID / 2] = value
    return t, code


def test_settling_time_is_the_entry_within_one_code():
    t, code = stepped_code([(0, 32), (100e-9, 36), (300e-9, 39), (700e-9, 40)], 2e-6)
    swing = np.full_like(t, agc.TARGET)
    final, t_code, t_swing = agc.settling(t, code, swing, 0, 2e-6)
    assert final == 40
    assert t_code == pytest.approx(300e-9)
    assert t_swing == 0


def test_overshoot_beyond_one_code_counts_in_settling():
    t, code = stepped_code([(0, 32), (100e-9, 45), (900e-9, 41), (1000e-9, 40)], 3e-6)
    final, t_code, _ = agc.settling(t, code, np.full_like(t, agc.TARGET), 0, 3e-6)
    assert final == 40
    assert t_code == pytest.approx(900e-9)
    assert agc.overshoot(t, code, final, 0, 3e-6, rising=True) == 5
    assert agc.overshoot(t, code, final, 0, 3e-6, rising=False) == 8


def test_settling_is_measured_from_the_step():
    t, code = stepped_code([(0, 50), (6e-6 + 400e-9, 44)], 12e-6)
    _, t_code, _ = agc.settling(t, code, np.full_like(t, agc.TARGET), 6e-6, 12e-6)
    assert t_code == pytest.approx(400e-9)


def test_swing_settles_within_one_db():
    t = np.arange(0, 2e-6, GRID)
    swing = np.where(t < 500e-9, 2 * agc.TARGET, 1.1 * agc.TARGET)
    _, _, t_swing = agc.settling(t, np.full_like(t, 40.0), swing, 0, 2e-6)
    assert t_swing == pytest.approx(500e-9)
    swing = np.where(t < 500e-9, 0.5 * agc.TARGET, 0.9 * agc.TARGET)
    _, _, t_swing = agc.settling(t, np.full_like(t, 40.0), swing, 0, 2e-6)
    assert t_swing == pytest.approx(500e-9)


def test_code_still_moving_is_not_settled():
    t, code = stepped_code([(0, 30), (1.5e-6, 32), (1.7e-6, 34)], 2e-6)
    with pytest.raises(MeasureError):
        agc.settling(t, code, np.full_like(t, agc.TARGET), 0, 2e-6)


def test_empty_window_fails():
    t, code = stepped_code([(0, 30)], 1e-6)
    with pytest.raises(MeasureError):
        agc.last_outside(t, code == 30, 2e-6, 3e-6)


def test_spread_in_either_order():
    assert agc.spread([600e-9, 900e-9, 700e-9]) == pytest.approx(300e-9)
    assert agc.spread([900e-9, 600e-9]) == pytest.approx(300e-9)
    with pytest.raises(MeasureError):
        agc.spread([600e-9])


def test_law_code_is_the_nearest_swing():
    codes = np.arange(64)
    law = 30 + 0.75 * codes
    code = agc.law_code(codes, law, 100e-6)
    assert 100e-6 * 10 ** (law[code] / 20) == pytest.approx(agc.TARGET, rel=0.05)
    # twice the current: 6 dB less gain, 8 codes down at 0.75 dB a code
    assert agc.law_code(codes, law, 200e-6) == code - 8


# A WHOLE RECORD

def ladder_record(rise_ns, fall_ns):
    """Record of SEQUENCE with each level's code 8 apart and the given step times."""
    finals = [60 - 8 * level for level in agc.SEQUENCE]
    steps = [(0, agc.START_CODE), (500e-9, finals[0])]
    rises = iter(rise_ns)
    falls = iter(fall_ns)
    for segment in range(1, len(agc.SEQUENCE)):
        start = segment * agc.T_LEVEL
        took = next(rises) if finals[segment] < finals[segment - 1] else next(falls)
        steps.append((start, (finals[segment] + finals[segment - 1]) // 2))
        steps.append((start + took * 1e-9, finals[segment]))
    t, code = stepped_code(steps, len(agc.SEQUENCE) * agc.T_LEVEL)
    return t, code, finals


def test_record_figures_and_spreads():
    t, code, finals = ladder_record([600, 650, 700, 800], [1200, 1000, 1100, 1300])
    codes = np.arange(64)
    figures = agc.analyse(t, code, np.full_like(t, agc.TARGET), codes, 30 + 0.75 * codes)
    assert figures["start_1_code"] == finals[0]
    assert figures["start_1_settle_ns"] == pytest.approx(500)
    assert figures["rise_2_code"] == finals[1]
    assert figures["rise_5_settle_ns"] == pytest.approx(800)
    assert figures["fall_1_settle_ns"] == pytest.approx(1300)
    assert figures["rise_settle_spread_ns"] == pytest.approx(200)
    assert figures["fall_settle_spread_ns"] == pytest.approx(300)
    assert figures["fall_settle_mean_ns"] == pytest.approx(1150)
    assert figures["overshoot_codes"] == 0
    assert figures["law_slope_db_per_code"] == pytest.approx(0.75)


def test_spread_follows_the_slowest_step_in_either_order():
    t, code, _ = ladder_record([800, 600, 600, 600], [1000, 1000, 1000, 1000])
    codes = np.arange(64)
    figures = agc.analyse(t, code, np.full_like(t, agc.TARGET), codes, 30 + 0.75 * codes)
    assert figures["rise_settle_spread_ns"] == pytest.approx(200)
    assert figures["fall_settle_spread_ns"] == pytest.approx(0, abs=1e-6)


def test_short_record_fails():
    t, code, _ = ladder_record([600] * 4, [1000] * 4)
    keep = t < 5 * agc.T_LEVEL
    codes = np.arange(64)
    with pytest.raises(MeasureError):
        agc.analyse(t[keep], code[keep], np.full(keep.sum(), agc.TARGET), codes, 30 + 0.75 * codes)


# STIMULUS

def test_bits_repeat_prbs7_from_their_mean():
    text = agc.bits_include()
    lines = text.splitlines()
    points = np.array([[float(v) for v in line.split()[1:]] for line in lines if line.startswith("+ ") and
                       ")" not in line])
    start = agc.FIRST_BIT + agc.EDGE / 2
    assert lines[-1] == f"+ ) r={start:.6e}"
    assert points[0, 1] == 0.5
    assert np.all(np.diff(points[:, 0]) > 0)
    assert points[-1, 0] == pytest.approx(start + 127 * agc.BIT_PERIOD)
    assert points[-1, 1] == points[np.argmin(np.abs(points[:, 0] - start)), 1]
    t, v = points[:, 0], points[:, 1]
    centres = agc.FIRST_BIT + (np.arange(127) + 0.5) * agc.BIT_PERIOD
    assert list(np.interp(centres, t, v).astype(int)) == prbs7(127)


def test_local_slope_reads_a_bend():
    codes = np.arange(64)
    law = np.where(codes < 50, 0.8 * codes, 40 + 0.5 * (codes - 50))
    assert agc.local_slope(codes, law, 30) == pytest.approx(0.8)
    assert agc.local_slope(codes, law, 60) == pytest.approx(0.5)
    assert agc.local_slope(codes, law, 63) == pytest.approx(0.5)
    with pytest.raises(MeasureError):
        agc.local_slope(codes, law, 80)
