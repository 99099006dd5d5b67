# ------------------------------------------------------------------------------
# test_sequencing.py : pulse error after enable, range and supply events
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from measure import __main__ as benches
from measure import sequencing
from measure.pulse import ELECTRON, MIP_ELECTRONS
from measure.waveform import WaveformError

TAU = 25e-9
MIP_CURRENT = MIP_ELECTRONS * ELECTRON / 1e-9
EVENT = 1e-6
FIRST = 3e-6
SECOND = 11e-6
STOP = 11.8e-6


def two_pulses(early, late, baseline=0.7, taus=(TAU, TAU)):
    """A CR-RC pulse of amplitude early at 3 us and late at 11 us, with a 1 ns charge each."""
    time = np.union1d(np.arange(0, STOP, 5e-9),
                      np.concatenate([np.arange(at - 0.2e-6, at + 0.6e-6, 0.2e-9) for at in (FIRST, SECOND)]))
    current = np.zeros_like(time)
    output = np.full_like(time, baseline)
    for at, amplitude, tau in ((FIRST, early, taus[0]), (SECOND, late, taus[1])):
        current[(time > at) & (time < at + 1e-9)] = MIP_CURRENT
        after = np.clip(time - at - 0.5e-9, 0, None) / tau
        output += amplitude * after * np.exp(1 - after)
    return time, output, current


def write(path, names, columns):
    rows = np.column_stack(columns)
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def logic_step(time, at, rising):
    level = np.clip((time - at) / 1e-9, 0, 1)
    return 1.8 * (level if rising else 1 - level)


# ------------------------------------------------------------------------------
# Crossings and edges
# ------------------------------------------------------------------------------

def test_crossing_of_a_ramp():
    time = np.linspace(0, 20e-6, 2001)
    vdd = np.clip((time - 0.5e-6) / 10e-6, 0, 1) * 1.8
    assert sequencing.crossing(time, vdd, 1.62) == pytest.approx(0.5e-6 + 9e-6, rel=1e-6)


@pytest.mark.parametrize("final, expected", [(1.8, 0.5e-6 + 9e-6), (1.62, 10.5e-6), (1.6195, 10.5e-6)])
def test_supply_ready(final, expected):
    time = np.linspace(0, 20e-6, 2001)
    vdd = np.clip((time - 0.5e-6) / 10e-6, 0, 1) * final
    assert sequencing.supply_ready(time, vdd) == pytest.approx(expected, abs=15e-9)


def test_supply_ready_refuses_a_low_supply():
    time = np.linspace(0, 20e-6, 2001)
    with pytest.raises(WaveformError):
        sequencing.supply_ready(time, np.clip(time / 10e-6, 0, 1) * 1.6)


def test_crossing_fails_when_never_reached_or_already_above():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(WaveformError):
        sequencing.crossing(time, np.full_like(time, 1.5), 1.62)
    with pytest.raises(WaveformError):
        sequencing.crossing(time, np.full_like(time, 1.8), 1.62)


@pytest.mark.parametrize("rising", [True, False])
def test_edge_in_either_direction(rising):
    time = np.linspace(0, 4e-6, 40001)
    assert sequencing.edge(time, logic_step(time, 1e-6, rising)) == pytest.approx(1e-6 + 0.5e-9, abs=0.1e-9)


def test_edge_refuses_a_flat_signal_and_two_edges():
    time = np.linspace(0, 4e-6, 4001)
    with pytest.raises(WaveformError):
        sequencing.edge(time, np.full_like(time, 1.8))
    with pytest.raises(WaveformError):
        sequencing.edge(time, logic_step(time, 1e-6, True) - logic_step(time, 2e-6, True) + 1.8)


def test_window_length():
    time = np.linspace(0, 4e-6, 40001)
    fast_start = logic_step(time, 1.2e-6, True) - logic_step(time, 2.3e-6, True)
    assert sequencing.window(time, fast_start, 1e-6) == pytest.approx(1.1e-6, abs=0.2e-9)


def test_window_refuses_one_that_never_closes():
    time = np.linspace(0, 4e-6, 40001)
    with pytest.raises(WaveformError):
        sequencing.window(time, logic_step(time, 1.2e-6, True), 1e-6)


def test_window_that_never_opens_has_no_length():
    time = np.linspace(0, 4e-6, 40001)
    fast_start = logic_step(time, 0.5e-6, True) - logic_step(time, 0.8e-6, True)
    assert sequencing.window(time, fast_start, 1e-6) == 0.0


# ------------------------------------------------------------------------------
# Pulses against the settled channel
# ------------------------------------------------------------------------------

def one_pulse(amplitude, tau=TAU, at=FIRST, mips=1):
    """A table of one CR-RC pulse at 3 us, as the settled runs write it."""
    time = np.union1d(np.arange(0, 3.5e-6, 5e-9), np.arange(at - 0.2e-6, at + 0.45e-6, 0.2e-9))
    current = np.where((time > at) & (time < at + 1e-9), mips * MIP_CURRENT, 0.0)
    after = np.clip(time - at - 0.5e-9, 0, None) / tau
    return {"time": time, "v(out)": 0.7 + amplitude * after * np.exp(1 - after), "i(vcharge)": current}


def first_pulse(early, taus=(TAU, TAU)):
    time, output, current = two_pulses(early, 25e-3, taus=taus)
    return sequencing.pulses_after({"time": time, "v(out)": output, "i(vcharge)": current}, EVENT)[0]


@pytest.mark.parametrize("early, settled, expected", [(24.25e-3, 25e-3, 3.0), (25e-3, 24.25e-3, 3.0928),
                                                      (-24.25e-3, -25e-3, 3.0)])
def test_amplitude_against_settled_both_orders_and_signs(early, settled, expected):
    reference = sequencing.settled_pulse(one_pulse(settled))
    error, _ = sequencing.against_settled(first_pulse(early), reference)
    assert error * 100 == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("taus, expected", [((75e-9, 25e-9), 200.0), ((25e-9, 75e-9), 66.667),
                                            ((25e-9, 25e-9), 0.0)])
def test_peaking_against_settled_both_orders(taus, expected):
    reference = sequencing.settled_pulse(one_pulse(25e-3, tau=taus[1]))
    _, error = sequencing.against_settled(first_pulse(25e-3, taus=(taus[0], TAU)), reference)
    assert error * 100 == pytest.approx(expected, abs=2.0)


def test_pulses_after_the_event_each_with_its_own_peak():
    time, output, current = two_pulses(20e-3, -25e-3)
    found = sequencing.pulses_after({"time": time, "v(out)": output, "i(vcharge)": current}, EVENT)
    assert [each.peak for each in found] == pytest.approx([20e-3, -25e-3], rel=1e-3)
    assert found[0].centroid == pytest.approx(FIRST + 0.5e-9, abs=0.2e-9)


def test_pulses_after_refuses_a_pulse_before_the_event():
    time, output, current = two_pulses(25e-3, 25e-3)
    with pytest.raises(WaveformError):
        sequencing.pulses_after({"time": time, "v(out)": output, "i(vcharge)": current}, 4e-6)


def test_settled_record_must_hold_one_pulse():
    time, output, current = two_pulses(25e-3, 25e-3)
    with pytest.raises(WaveformError):
        sequencing.settled_pulse({"time": time, "v(out)": output, "i(vcharge)": current})


def test_against_settled_refuses_another_charge():
    reference = sequencing.settled_pulse(one_pulse(50e-3, mips=2))
    with pytest.raises(WaveformError):
        sequencing.against_settled(first_pulse(25e-3), reference)


# ------------------------------------------------------------------------------
# Bench handlers
# ------------------------------------------------------------------------------

RANGE_COLUMNS = ["time", "v(out)", "i(vcharge)", "v(range)", "v(xchan.xcore.fs)"]
SETTLED_COLUMNS = ["time", "v(out)", "i(vcharge)"]


def write_settled(path, amplitude, tau=TAU):
    table = one_pulse(amplitude, tau)
    write(path, SETTLED_COLUMNS, [table[name] for name in SETTLED_COLUMNS])


def range_table(path, early, rising, length, tau=TAU):
    table = one_pulse(early, tau)
    time = table["time"]
    fast_start = logic_step(time, EVENT + 5e-9, True) - logic_step(time, EVENT + 5e-9 + length, True)
    write(path, RANGE_COLUMNS, [time, table["v(out)"], table["i(vcharge)"], logic_step(time, EVENT, rising),
                                fast_start])


def test_range_bench_prints_both_directions(tmp_path):
    range_table(tmp_path / "range_up.txt", 24.5e-3, True, 1.0e-6, tau=75e-9)
    write_settled(tmp_path / "settled_slow.txt", 25e-3, tau=75e-9)
    range_table(tmp_path / "range_down.txt", 23e-3, False, 1.3e-6, tau=25e-9)
    write_settled(tmp_path / "settled_fast.txt", 25e-3, tau=30e-9)
    figures = benches.range_bench(tmp_path)
    assert [name for name, _ in figures] == ["error_pct", "error_pct", "peaking_error_pct", "peaking_error_pct",
                                             "window_us", "window_us", "peaking_slow_ns", "peaking_fast_ns"]
    values = [value for _, value in figures]
    assert values[0] == pytest.approx(2.0, rel=2e-3)
    assert values[1] == pytest.approx(8.0, rel=2e-3)
    assert values[2] == pytest.approx(0.0, abs=1.0)
    assert values[3] == pytest.approx(100 * 5 / 30, abs=1.0)
    assert values[4] == pytest.approx(1.0, abs=1e-3)
    assert values[5] == pytest.approx(1.3, abs=1e-3)
    assert values[6] == pytest.approx(75.0, abs=1.0)
    assert values[7] == pytest.approx(25.0, abs=1.0)


def test_range_bench_needs_every_table(tmp_path):
    range_table(tmp_path / "range_up.txt", 25e-3, True, 1.0e-6)
    range_table(tmp_path / "range_down.txt", 25e-3, False, 1.0e-6)
    write_settled(tmp_path / "settled_slow.txt", 25e-3)
    with pytest.raises(WaveformError):
        benches.range_bench(tmp_path)


def power_on_table(path, amplitude):
    table = one_pulse(amplitude)
    vdd = np.clip(table["time"] / 1.2e-6, 0, 1) * 1.8
    write(path, ["time", "v(out)", "i(vcharge)", "v(vdd)"], [table["time"], table["v(out)"], table["i(vcharge)"], vdd])


def test_power_on_bench_both_ranges(tmp_path):
    power_on_table(tmp_path / "power_on_fast.txt", 24e-3)
    power_on_table(tmp_path / "power_on_slow.txt", 26e-3)
    write_settled(tmp_path / "settled_fast.txt", 25e-3)
    write_settled(tmp_path / "settled_slow.txt", 20e-3)
    figures = benches.power_on_bench(tmp_path)
    assert [name for name, _ in figures] == ["error_pct", "error_pct"]
    assert [value for _, value in figures] == pytest.approx([4.0, 30.0], rel=2e-3)


def test_power_on_bench_refuses_a_garbled_table(tmp_path):
    (tmp_path / "power_on_fast.txt").write_text("time v(out) i(vcharge) v(vdd)\n0 0.7 0 0\n1e-9 0.7 x 0.1\n")
    power_on_table(tmp_path / "power_on_slow.txt", 25e-3)
    write_settled(tmp_path / "settled_fast.txt", 25e-3)
    write_settled(tmp_path / "settled_slow.txt", 25e-3)
    with pytest.raises(WaveformError):
        benches.power_on_bench(tmp_path)


def test_power_on_bench_needs_the_supply_column(tmp_path):
    table = one_pulse(25e-3)
    for name in ("fast", "slow"):
        write(tmp_path / f"power_on_{name}.txt", SETTLED_COLUMNS, [table[column] for column in SETTLED_COLUMNS])
        write_settled(tmp_path / f"settled_{name}.txt", 25e-3)
    with pytest.raises(WaveformError):
        benches.power_on_bench(tmp_path)


# ------------------------------------------------------------------------------
# Held gates
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(3e-3, -5e-3), (-5e-3, 3e-3)])
def test_gate_offset_takes_the_larger_distance(first, second):
    time = np.linspace(0, 2e-6, 2001)
    servo = 1.3 + 0.01 * time / 2e-6
    gates = [servo + first, servo + second]
    assert sequencing.gate_offset(time, gates, servo, 1.5e-6) == pytest.approx(5e-3, rel=1e-9)


def test_gate_offset_averages_only_before_the_pulse():
    time = np.linspace(0, 2e-6, 2001)
    servo = np.full(time.size, 1.3)
    gate = servo + np.where(time < 1.5e-6, 2e-3, 50e-3)
    assert sequencing.gate_offset(time, [gate], servo, 1.5e-6) == pytest.approx(2e-3, rel=1e-6)


def test_gate_offset_needs_a_gate_and_a_record():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(WaveformError):
        sequencing.gate_offset(time, [], np.ones(11), 0.5e-6)
    with pytest.raises(WaveformError):
        sequencing.gate_offset(time, [np.ones(11)], np.ones(11), 0.05e-6)
