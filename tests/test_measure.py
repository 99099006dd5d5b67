# ------------------------------------------------------------------------------
# test_measure.py : measurement code against analytic cases
# ------------------------------------------------------------------------------

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import __main__ as benches
from measure import linearity, loop, noise, pulse, settle, supply
from measure.waveform import WaveformError, read

CASES = Path(__file__).resolve().parent / "cases"
ROOT = CASES.parent.parent
E_REMAINDER = 100 * 5 * math.exp(-4)      # CR-RC, tau 25 ns, 100 ns after the peak


# ------------------------------------------------------------------------------
# Pulse
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, sign", [("pulse_positive", 1), ("pulse_negative", -1)])
def test_pulse_both_polarities(case, sign):
    figures = benches.pulse_bench(CASES / case)
    assert figures["peaking_ns"] == pytest.approx(25.0, abs=0.3)
    assert figures["gain_mv"] == pytest.approx(25.0, rel=0.005)
    assert figures["remainder_pct"] == pytest.approx(E_REMAINDER, rel=0.01)


def test_pulse_sign_and_baseline():
    table = read(CASES / "pulse_negative" / "pulse.txt")
    edges = pulse.charge_pulses(table["time"], table["i(vcharge)"])
    found = pulse.measure(table["time"], table["v(out)"], table["i(vcharge)"], *edges[0])
    assert found.peak == pytest.approx(-25e-3, rel=0.005)
    assert found.baseline == pytest.approx(0.65, abs=1e-9)
    assert found.charge == pytest.approx(-11000 * pulse.ELECTRON, rel=1e-3)


def test_pulse_slow_range():
    figures = benches.pulse_bench(CASES / "pulse_slow")
    assert figures["peaking_ns"] == pytest.approx(75.0, abs=0.3)
    assert figures["remainder_pct"] == pytest.approx(100 * (175 / 75) * math.exp(1 - 175 / 75), rel=0.01)


def test_pulse_picks_the_larger_excursion():
    time = np.linspace(0, 2e-6, 20001)
    current = np.where((time > 0.5e-6) & (time < 0.501e-6), 1e-6, 0.0)
    for main, other in ((-30e-3, 10e-3), (30e-3, -10e-3)):
        output = (0.7 + main * np.exp(-((time - 0.6e-6) / 20e-9) ** 2)
                  + other * np.exp(-((time - 0.9e-6) / 50e-9) ** 2))
        found = pulse.measure(time, output, current, 0.5e-6, 0.501e-6)
        assert found.peak == pytest.approx(main, rel=1e-3)
        assert found.peak_time == pytest.approx(0.6e-6, abs=1e-9)


def test_single_pulse_refuses_two():
    table = read(CASES / "wakeup_short" / "wakeup.txt")
    with pytest.raises(WaveformError):
        pulse.single(table)


def test_remainder_needs_the_whole_tail():
    table = read(CASES / "pulse_positive" / "pulse.txt")
    keep = table["time"] < 1.2e-6
    cut = {name: values[keep] for name, values in table.items()}
    with pytest.raises(WaveformError):
        pulse.figures(cut)


# ------------------------------------------------------------------------------
# Linearity
# ------------------------------------------------------------------------------

def test_linearity_by_hand():
    # fit of y = x + [0, .1, .1, 0] is x + 0.05, worst at x = -1: 0.05 / 0.95
    deviation = linearity.deviation([-2, -1, 1, 2], [-2, -0.9, 1.1, 2])
    assert deviation == pytest.approx(0.05 / 0.95, rel=1e-9)
    reverse = linearity.deviation([2, 1, -1, -2], [2, 1.1, -0.9, -2])
    assert reverse == pytest.approx(0.05 / 0.95, rel=1e-9)


def test_linearity_from_tables():
    assert benches.linearity_bench(CASES / "linearity_straight")["deviation_pct"] < 0.05
    compressed = benches.linearity_bench(CASES / "linearity_compressed")["deviation_pct"]
    assert 5 < compressed < 40


def test_linearity_needs_both_polarities():
    with pytest.raises(WaveformError):
        linearity.deviation([1, 2, 4], [1, 2, 4])


# ------------------------------------------------------------------------------
# Wake-up and settling
# ------------------------------------------------------------------------------

def figure(figures, name):
    return [value for key, value in figures if key == name]


def test_wakeup_errors_of_both_pulses_against_the_settled_one():
    errors = figure(benches.wakeup_bench(CASES / "wakeup_short"), "error_pct")
    assert errors == pytest.approx([3.0, 1.0], abs=0.05)


def test_wakeup_peaking_of_both_pulses():
    # the case's pulses peak one time constant, 25 ns, after their charge
    peakings = figure(benches.wakeup_bench(CASES / "wakeup_short"), "peaking_ns")
    assert peakings == pytest.approx([25.0, 25.0], abs=0.6)


def test_wakeup_gate_offset_takes_the_farther_gate():
    assert figure(benches.wakeup_bench(CASES / "wakeup_short"), "gate_offset_mv") == pytest.approx([4.0], abs=1e-6)


def test_wakeup_without_the_gates_fails(tmp_path):
    table = read(CASES / "wakeup_short" / "wakeup.txt", ["time", "v(out)", "i(vcharge)", "v(en)"])
    names = ["time", "v(out)", "i(vcharge)", "v(en)"]
    rows = np.column_stack([table[name] for name in names])
    np.savetxt(tmp_path / "wakeup.txt", rows, header=" ".join(names), comments="")
    shutil.copy(CASES / "wakeup_short" / "settled.txt", tmp_path)
    with pytest.raises(WaveformError):
        benches.wakeup_bench(tmp_path)


def test_wakeup_without_the_settled_record_fails(tmp_path):
    shutil.copy(CASES / "wakeup_short" / "wakeup.txt", tmp_path)
    with pytest.raises(WaveformError):
        benches.wakeup_bench(tmp_path)


def test_wakeup_refuses_a_settled_record_of_two_pulses(tmp_path):
    shutil.copy(CASES / "wakeup_short" / "wakeup.txt", tmp_path)
    shutil.copy(CASES / "wakeup_short" / "wakeup.txt", tmp_path / "settled.txt")
    with pytest.raises(WaveformError):
        benches.wakeup_bench(tmp_path)


@pytest.mark.parametrize("case", ["settle_first_slow", "settle_second_slow"])
def test_settle_takes_the_slowest_node(case):
    # 1 V with 200 ns reaches 1 mV at 200 ns * ln(1000); the 0.5 V node is quicker
    expected = 200e-9 * math.log(1000) * 1e6
    figures = benches.settle_bench(CASES / case)
    assert [name for name, _ in figures] == ["settle_us"] * 2
    for _, value in figures:
        assert value == pytest.approx(expected, abs=0.005)


def test_settle_edge_time():
    table = read(CASES / "settle_first_slow" / "settle_fast.txt")
    assert settle.rising_edge(table["time"], table["v(en)"]) == pytest.approx(1.0005e-6, abs=1e-10)


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

def test_phase_margin_of_two_pole_loop():
    # T = wu/(jw) / (1 + jw/wu): |T| = 1 at x^2 = (sqrt(5) - 1)/2, PM = 90 - atan(x)
    x = math.sqrt((math.sqrt(5) - 1) / 2)
    expected = 90 - math.degrees(math.atan(x))
    margins = benches.loop_bench(CASES / "loop_two_pole")
    assert [name for name, _ in margins] == ["phase_margin_deg"] * 2
    for _, margin in margins:
        assert margin == pytest.approx(expected, abs=0.2)


def test_tian_recovers_the_loop_gain():
    voltage = read(CASES / "loop_two_pole" / "loop_fast_v.txt")
    current = read(CASES / "loop_two_pole" / "loop_fast_i.txt")
    frequency = voltage["frequency"].real
    expected = 10e6 / (1j * frequency) / (1 + 1j * frequency / 10e6)
    gain = loop.loop_gain(voltage["v(y)"], current["i(vprobe)"])
    assert np.allclose(gain, expected, rtol=1e-6)


@pytest.mark.parametrize("margins", [(70.0, 40.0), (40.0, 70.0)])
def test_every_crossing_is_reported(margins):
    frequency = np.array([1e3, 1e4, 1e5, 1e6, 1e7, 1e8])
    magnitude = np.array([10.0, 1.0, 0.5, 2.0, 1.0, 0.1])
    phase = np.array([0.0, margins[0] - 180, -190.0, -200.0, margins[1] - 180, -250.0])
    gain = magnitude * np.exp(1j * np.radians(phase))
    assert loop.phase_margins(frequency, gain) == pytest.approx(list(margins))
    assert loop.worst_margin(frequency, gain) == pytest.approx(40.0)


def test_loop_without_crossing_fails():
    frequency = np.logspace(3, 6, 10)
    with pytest.raises(WaveformError):
        loop.phase_margins(frequency, np.full(10, 10.0 + 0j))


# ------------------------------------------------------------------------------
# Noise and supply
# ------------------------------------------------------------------------------

def test_white_noise_rms_and_enc():
    frequency = np.linspace(1e3, 1e9, 10001)
    density = np.full_like(frequency, 2e-9)
    assert noise.rms(frequency, density) == pytest.approx(2e-9 * math.sqrt(1e9 - 1e3), rel=1e-9)
    charge = 11000 * pulse.ELECTRON
    enc = noise.enc(frequency, density, 25e-3, charge)
    assert enc == pytest.approx(2e-9 * math.sqrt(1e9 - 1e3) / (25e-3 / 11000), rel=1e-9)


def test_enc_slope():
    assert noise.slope([5e-12, 10e-12, 15e-12], [400, 600, 800]) == pytest.approx(40.0)


def test_supply_means():
    time = np.linspace(0, 1e-6, 101)
    current = np.where(time < 0.5e-6, -5e-3, -2e-3)
    assert supply.power_mw(time, np.full_like(time, 1.8), current) == pytest.approx(3.6)
    assert supply.current_ua(time, current) == pytest.approx(2000)
    assert supply.level_mv(time, np.full_like(time, 0.7)) == pytest.approx(700)


# ------------------------------------------------------------------------------
# Broken tables
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["empty", "header_only", "truncated", "garbled", "nan"])
def test_broken_table_raises(name):
    with pytest.raises(WaveformError):
        read(CASES / "broken" / f"{name}.txt")


def test_missing_table_raises(tmp_path):
    with pytest.raises(WaveformError):
        benches.pulse_bench(tmp_path)


@pytest.mark.parametrize("name", ["empty", "truncated", "garbled"])
def test_broken_table_prints_no_figure(tmp_path, name):
    (tmp_path / "pulse.txt").write_text((CASES / "broken" / f"{name}.txt").read_text())
    result = subprocess.run([sys.executable, "-m", "measure", "pulse"], cwd=ROOT,
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"},
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout
