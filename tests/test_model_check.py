import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import model_check  # noqa: E402
from measure import MeasureError  # noqa: E402

VT = model_check.BOLTZMANN_OVER_CHARGE * 300.15


# TIA

def second_order(freq, z0, f0, q):
    s = 2j * math.pi * np.asarray(freq) / (2 * math.pi * f0)
    return -z0 / (1 + s / q + s * s)


def test_second_order_fit_returns_its_parameters():
    freq = np.geomspace(1e6, 2e10, 200)
    z0, f0, q = model_check.fit_second_order(freq, second_order(freq, 830.0, 1.2e9, 0.75))
    assert z0 == pytest.approx(830.0, rel=1e-4)
    assert f0 == pytest.approx(1.2e9, rel=1e-3)
    assert q == pytest.approx(0.75, rel=1e-3)


def test_second_order_fit_follows_a_halved_natural_frequency():
    freq = np.geomspace(1e6, 2e10, 200)
    _, f0, _ = model_check.fit_second_order(freq, second_order(freq, 830.0, 0.6e9, 0.75))
    assert f0 == pytest.approx(0.6e9, rel=1e-3)


def test_second_order_fit_refuses_a_non_inverting_response():
    freq = np.geomspace(1e6, 2e10, 200)
    with pytest.raises(MeasureError):
        model_check.fit_second_order(freq, -second_order(freq, 830.0, 1.2e9, 0.75))


def test_second_order_fit_needs_points_in_band():
    freq = np.geomspace(1e9, 2e10, 20)
    with pytest.raises(MeasureError):
        model_check.fit_second_order(freq, second_order(freq, 830.0, 0.1e9, 0.75))


# DAC AND GAIN CORE

def test_dac_fit_returns_step_and_mid_code():
    codes = np.arange(64)
    ilsb, code_mid, residual = model_check.fit_dac(codes, 1e-6 * (codes - 31.5))
    assert ilsb == pytest.approx(1e-6)
    assert code_mid == pytest.approx(31.5)
    assert residual < 1e-15


def test_dac_fit_refuses_a_falling_current():
    codes = np.arange(64)
    with pytest.raises(MeasureError):
        model_check.fit_dac(codes, -1e-6 * (codes - 31.5))


def test_dac_fit_refuses_unequal_lengths():
    with pytest.raises(MeasureError):
        model_check.fit_dac(np.arange(64), np.zeros(63))


def test_gain_core_fit_returns_k():
    ictrl = 1e-6 * (np.arange(64) - 31.5)
    ic1, ic2 = model_check.gain_core_currents(ictrl, 22e-6, 1.0, 10e-6)
    ibias, steer, i0, residual = model_check.fit_gain_core(ictrl, ic1, ic2)
    assert ibias == pytest.approx(22e-6)
    assert steer == pytest.approx(1.0)
    assert i0 == pytest.approx(10e-6)
    assert ibias / (4 * i0) == pytest.approx(0.55)
    assert residual < 1e-9


def test_gain_core_fit_refuses_swapped_outputs():
    ictrl = 1e-6 * (np.arange(64) - 31.5)
    ic1, ic2 = model_check.gain_core_currents(ictrl, 22e-6, 1.0, 10e-6)
    with pytest.raises(MeasureError):
        model_check.fit_gain_core(ictrl, ic2, ic1)


# STAGE

def test_stage_fit_returns_its_parameters():
    ictrl = 1e-6 * (np.arange(64) - 31.5)
    ic1, ic2 = model_check.gain_core_currents(ictrl, 22e-6, 1.0, 10e-6)
    truth = (40e-6, 0.35, 0.95)
    gain = model_check.stage_gain(truth, ic1, ic2, VT)
    params, errors_db = model_check.fit_stage(ic1, ic2, gain, VT)
    assert params == pytest.approx(truth, rel=1e-3)
    assert np.max(np.abs(errors_db)) < 1e-3


def test_stage_gain_follows_the_current_ratio():
    gain_up = model_check.stage_gain((40e-6, 0.0, 1.0), 5e-6, 60e-6, VT)
    gain_down = model_check.stage_gain((40e-6, 0.0, 1.0), 60e-6, 5e-6, VT)
    assert gain_up > 1 > gain_down
    assert gain_up * gain_down == pytest.approx(1.0)


def test_stage_fit_refuses_a_negative_gain():
    ictrl = 1e-6 * (np.arange(64) - 31.5)
    ic1, ic2 = model_check.gain_core_currents(ictrl, 22e-6, 1.0, 10e-6)
    gain = model_check.stage_gain((40e-6, 0.35, 0.95), ic1, ic2, VT)
    gain[10] = -gain[10]
    with pytest.raises(MeasureError):
        model_check.fit_stage(ic1, ic2, gain, VT)


# CORNER FREQUENCY AND WORST ERROR

def test_corner_frequency_of_one_pole():
    freq = np.geomspace(1e6, 1e10, 400)
    magnitude = 3.0 / np.abs(1 + 1j * freq / 100e6)
    assert model_check.corner_frequency(freq, magnitude) == pytest.approx(100e6, rel=2e-3)


def test_corner_frequency_needs_a_fall():
    freq = np.geomspace(1e6, 1e7, 40)
    with pytest.raises(MeasureError):
        model_check.corner_frequency(freq, np.ones_like(freq))


def test_worst_error_in_both_orders():
    errors = [0.1, -0.3, 0.2, 0.05]
    assert model_check.worst_error([0, 1, 2, 3], errors) == (pytest.approx(0.3), 1)
    assert model_check.worst_error([0, 1, 2, 3], errors[::-1]) == (pytest.approx(0.3), 2)


def test_worst_error_refuses_a_missing_value():
    with pytest.raises(MeasureError):
        model_check.worst_error([0, 1], [0.1, float("nan")])


# READING

def test_code_table_must_exist(tmp_path):
    with pytest.raises(MeasureError):
        model_check.read_code_table(tmp_path / "none.txt", 2)


def test_code_table_refuses_codes_out_of_order(tmp_path):
    path = tmp_path / "chain_ac.txt"
    rows = [f"{code} {50 + code}" for code in range(64)]
    rows[3], rows[4] = rows[4], rows[3]
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(MeasureError):
        model_check.read_code_table(path, 2)


def test_code_table_refuses_a_garbled_line(tmp_path):
    path = tmp_path / "chain_ac.txt"
    rows = [f"{code} {50 + code}" for code in range(64)]
    rows[10] = "10 nan"
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(MeasureError):
        model_check.read_code_table(path, 2)


# THE VERILOG-A MODEL AGAINST THE SAME EQUATIONS

def test_model_gain_is_its_equations(tmp_path):
    # DC_EN = 0 and 100 kHz: the mean-current loop is off and the poles are far
    params = {"ilsb": 1e-6, "code_mid": 31.5, "ibias": 22e-6, "i0": 10e-6, "steer": 1.0,
              "stage1_ispec": 40e-6, "stage1_lambda": 0.3, "stage1_tail_copy": 0.97,
              "stage2_ispec": 50e-6, "stage2_lambda": 0.4, "stage2_tail_copy": 0.98,
              "tia_z": 800.0, "buffer_gain": 0.9}
    osdi = model_check.compile_model(tmp_path)
    top = model_check.write_model_top(tmp_path, params)
    codes = (0, 20, 32, 63)
    deck = tmp_path / "gain.sp"
    lines = ["model gain", f".include {top}", ".param code=0", "VDD vdd 0 1.8", "IREF iref 0 10u",
             "Ipd 0 ipd dc 0 ac 1", "Cp outp 0 200f", "Cn outn 0 200f", "Vten ten 0 0", "Vden den 0 0"]
    lines += [f"VC{bit} c{bit} 0 {{1.8*(floor(code/{2 ** bit}) - 2*floor(code/{2 ** (bit + 1)}))}}" for bit in range(6)]
    lines += ["XAFE vdd 0 iref ipd outp outn c0 c1 c2 c3 c4 c5 ten den ormtia_afe", ".control",
              f"pre_osdi {osdi}"]
    for code in codes:
        lines += [f"alterparam code = {code}", "reset", "ac lin 1 1e5 1e5",
                  "let g = mag(v(outp) - v(outn))", f"echo \"{code} $&g\" >> gain.txt", "destroy all"]
    lines += [".endc", ".end"]
    deck.write_text("\n".join(lines) + "\n")
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, check=True, capture_output=True)
    measured = np.loadtxt(tmp_path / "gain.txt")
    assert measured.shape == (len(codes), 2)
    vt = model_check.BOLTZMANN_OVER_CHARGE * 300.15
    for code, gain in measured:
        ictrl = 1e-6 * (code - 31.5)
        ic1, ic2 = model_check.gain_core_currents(ictrl, 22e-6, 1.0, 10e-6)
        stage1 = model_check.stage_gain((40e-6, 0.3, 0.97), ic1, ic2, vt)
        stage2 = model_check.stage_gain((50e-6, 0.4, 0.98), ic1, ic2, vt)
        assert gain == pytest.approx(800.0 * stage1 * stage2 * 0.9, rel=2e-3), f"code {code:.0f}"


# POLES

def test_capacitance_fit_returns_node_and_miller():
    g_out1 = np.array([4.8e-3, 2.7e-3, 1.4e-3])
    g_out2 = np.array([5.2e-3, 2.9e-3, 1.5e-3])
    gain2 = np.array([0.22, 0.93, 3.2])
    f1 = g_out1 / (2 * math.pi * (200e-15 + 12e-15 * (1 + gain2)))
    f2 = g_out2 / (2 * math.pi * (190e-15 + 12e-15))
    c1, c2, miller = model_check.fit_capacitances(g_out1, g_out2, f1, f2, gain2)
    assert (c1, c2, miller) == pytest.approx((200e-15, 190e-15, 12e-15), rel=1e-6)


def test_capacitance_fit_refuses_a_pole_that_rises_with_gain():
    g_out1 = np.array([4.8e-3, 2.7e-3, 1.4e-3])
    g_out2 = np.array([5.2e-3, 2.9e-3, 1.5e-3])
    gain2 = np.array([0.22, 0.93, 3.2])
    f1 = g_out1 / (2 * math.pi * (300e-15 - 30e-15 * (1 + gain2)))
    f2 = g_out2 / (2 * math.pi * 190e-15)
    with pytest.raises(MeasureError):
        model_check.fit_capacitances(g_out1, g_out2, f1, f2, gain2)
