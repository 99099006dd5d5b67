# ------------------------------------------------------------------------------
# test_frontend.py : supply rejection and overload recovery
# ------------------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import __main__ as benches
from measure import frontend
from measure.waveform import WaveformError
from tests.cases.make_cases import write

ROOT = Path(__file__).resolve().parent.parent
ELECTRON = 1.602176634e-19
MIP = 11000 * ELECTRON
BASELINE = 0.7


def low_pass(frequency, gain, corner):
    return gain / (1 + 1j * frequency / corner)


def charge_current(time, start, mips):
    level = mips * MIP / 1e-9
    points = [start, start + 0.2e-9, start + 1.0e-9, start + 1.2e-9]
    return np.interp(time, points, [0, level, level, 0], left=0, right=0)


def crrc(time, centroid, amplitude, tau):
    age = np.clip(time - centroid, 0, None) / tau
    return amplitude * age * np.exp(1 - age)


def overload_record(sign=1, gain_after=25e-3, tau_after=25e-9, tail=20e-3, tail_tau=2e-6, last_at=14e-6,
                    tau_before=25e-9, step=0.5e-9):
    """Probe at 0.5 us, 100 MIP at 1.5 us clipped at 0.5 V with a slow tail, probe at last_at."""
    end = last_at + 0.5e-6
    corners = [start + edge for start in (0.5e-6, 1.5e-6, last_at) for edge in (0, 0.2e-9, 1.0e-9, 1.2e-9)]
    time = np.unique(np.round(np.concatenate([np.arange(0, end, step), [end], corners]), 13))
    current = sign * (charge_current(time, 0.5e-6, 1) + charge_current(time, 1.5e-6, 100)
                      + charge_current(time, last_at, 1))
    overload = np.clip(crrc(time, 1.5006e-6, sign * 2.5, tau_before), -0.5, 0.5)
    overload += np.where(time > 1.5e-6, sign * tail * np.exp(-(time - 1.5e-6) / tail_tau), 0)
    output = (BASELINE + crrc(time, 0.5006e-6, sign * 25e-3, tau_before) + overload
              + crrc(time, last_at + 0.6e-9, sign * gain_after, tau_after))
    return time, current, output


# ------------------------------------------------------------------------------
# Supply rejection
# ------------------------------------------------------------------------------

def test_rejection_of_a_known_response():
    frequency = np.logspace(5, 7, 41)
    # 0.1 at 1 MHz: 20 dB
    response = low_pass(frequency, 0.1 * math.sqrt(2), 1e6)
    assert frontend.rejection_db(frequency, response) == pytest.approx(20.0, abs=0.01)


def test_rejection_between_grid_points():
    frequency = np.array([0.5e6, 2e6])
    response = np.array([0.2, 0.05])
    # log-log interpolation of a 1/f slope gives 0.1 at 1 MHz
    assert frontend.rejection_db(frequency, response) == pytest.approx(20.0, abs=1e-9)


def test_rejection_outside_the_sweep_fails():
    frequency = np.logspace(6.5, 8, 10)
    with pytest.raises(WaveformError):
        frontend.rejection_db(frequency, np.full(10, 0.1))


def test_rejection_of_no_response_fails():
    frequency = np.logspace(5, 7, 10)
    with pytest.raises(WaveformError):
        frontend.rejection_db(frequency, np.zeros(10))


@pytest.mark.parametrize("first, second", [(5e-3, -8e-3), (-8e-3, 5e-3)])
def test_step_takes_the_larger_excursion(first, second):
    time = np.linspace(0, 5e-6, 5001)
    supply = 1.8 + np.interp(time, [0, 1e-6, 1.01e-6, 3e-6, 3.01e-6, 5e-6], [0, 0, 0.1, 0.1, 0, 0])
    output = (BASELINE + first * np.exp(-((time - 1.2e-6) / 50e-9) ** 2)
              + second * np.exp(-((time - 3.2e-6) / 50e-9) ** 2))
    assert frontend.step_disturbance(time, output, supply) == pytest.approx(8e-3, rel=1e-3)


def test_step_counts_a_level_shift():
    time = np.linspace(0, 3e-6, 3001)
    supply = 1.8 + np.where(time > 1e-6, 0.1, 0)
    output = BASELINE + np.where(time > 1e-6, 3e-3, 0)
    assert frontend.step_disturbance(time, output, supply) == pytest.approx(3e-3, rel=1e-6)


def test_flat_supply_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(WaveformError):
        frontend.step_disturbance(time, np.full(101, BASELINE), np.full(101, 1.8))


def test_step_without_quiet_record_fails():
    time = np.linspace(0, 1e-6, 1001)
    supply = 1.8 + np.where(time > 50e-9, 0.1, 0)
    with pytest.raises(WaveformError):
        frontend.step_disturbance(time, np.full(1001, BASELINE), supply)


def test_supply_bench_order(tmp_path):
    frequency = np.logspace(5, 7, 41)
    time = np.linspace(0, 5e-6, 5001)
    supply = 1.8 + np.where((time > 1e-6) & (time < 3e-6), 0.1, 0)
    for name, gain, shift in (("fast", 0.1, 4e-3), ("slow", 0.01, 9e-3)):
        write(tmp_path / f"supply_{name}_ac.txt",
              {"frequency": frequency.astype(complex), "v(out)": low_pass(frequency, gain * math.sqrt(2), 1e6)})
        output = BASELINE + np.where((time > 1e-6) & (time < 3e-6), shift, 0)
        write(tmp_path / f"supply_{name}_step.txt", {"time": time, "v(out)": output, "v(vchip)": supply})
    figures = benches.supply_bench(tmp_path)
    assert [name for name, _ in figures] == ["rejection_db"] * 2 + ["step_mv"] * 2
    values = [value for _, value in figures]
    assert values == pytest.approx([20.0, 40.0, 4.0, 9.0], abs=0.01)


# ------------------------------------------------------------------------------
# Overload
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("sign", [1, -1])
def test_recovery_of_an_undamaged_channel(sign):
    gain, peaking, seconds = frontend.recovery(*overload_record(sign))
    assert gain == pytest.approx(0.0, abs=0.01)
    assert peaking == pytest.approx(0.0, abs=0.05)
    # 20 mV decaying with 2 us falls under 1 mV after 2 us * ln 20
    assert seconds == pytest.approx(2e-6 * math.log(20), abs=2e-9)


@pytest.mark.parametrize("gain_after, tau_after, expected_gain",
                         [(24e-3, 25.5e-9, 4.0), (26e-3, 24.5e-9, 4.0)])
def test_recovery_reports_both_changes(gain_after, tau_after, expected_gain):
    time, current, output = overload_record(-1, gain_after, tau_after)
    gain, peaking, _ = frontend.recovery(time, current, output)
    assert gain == pytest.approx(expected_gain, abs=0.02)
    assert peaking == pytest.approx(2.0, abs=0.05)


@pytest.mark.parametrize("tau_after, expected_peaking", [(75e-9, 0.0), (76.5e-9, 2.0)])
def test_recovery_of_a_slow_pulse_on_a_coarse_step(tau_after, expected_peaking):
    # 75 ns peaking recorded every 2 ns, as in the slow-range bench
    time, current, output = overload_record(1, gain_after=25e-3 * 0.97, tau_after=tau_after, last_at=30e-6,
                                            tau_before=75e-9, step=2e-9)
    gain, peaking, _ = frontend.recovery(time, current, output)
    assert gain == pytest.approx(3.0, abs=0.05)
    assert peaking == pytest.approx(expected_peaking, abs=0.1)


def test_probe_before_recovery_fails():
    time, current, output = overload_record(1, last_at=4e-6)
    with pytest.raises(WaveformError):
        frontend.recovery(time, current, output)


def test_missing_probe_fails():
    time, current, output = overload_record(1)
    current = np.where(time > 10e-6, 0, current)
    with pytest.raises(WaveformError):
        frontend.recovery(time, current, output)


def test_overload_bench_order(tmp_path):
    for sign, name, gain_after in ((1, "positive", 25e-3), (-1, "negative", 24e-3)):
        time, current, output = overload_record(sign, gain_after)
        write(tmp_path / f"overload_{name}.txt", {"time": time, "v(out)": output, "i(vcharge)": current})
    figures = benches.overload_bench(tmp_path)
    assert [name for name, _ in figures] == ["gain_change_pct", "peaking_change_pct", "recovery_us"] * 2
    assert figures[0][1] == pytest.approx(0.0, abs=0.01)
    assert figures[3][1] == pytest.approx(4.0, abs=0.02)


def test_overload_bench_without_tables_prints_nothing(tmp_path):
    (tmp_path / "overload_positive.txt").write_text("time v(out) i(vcharge)\n0 0.7\n")
    result = subprocess.run([sys.executable, "-m", "measure", "overload"], cwd=ROOT,
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"},
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout

