# ------------------------------------------------------------------------------
# test_replica.py : servo loop margins and vgf headroom
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from measure import __main__ as benches
from measure import replica
from measure.waveform import WaveformError
from tests.cases.make_cases import write

FREQUENCY = np.logspace(3, 10, 141)
UNITY = 3e6


def two_pole(second_pole):
    return UNITY / (1j * FREQUENCY) / (1 + 1j * FREQUENCY / second_pole)


def expected_margin(second_pole):
    # |T| = 1 where (w/wu)^2 (1 + (w/p)^2) = 1
    ratio = UNITY / second_pole
    square = (-1 + math.sqrt(1 + 4 * ratio ** 2)) / (2 * ratio ** 2)
    return 90 - math.degrees(math.atan(math.sqrt(square) * ratio))


def write_probe(folder, state, gain):
    """What the two Tian runs see around a loop of gain T, as in make_cases.py."""
    source, load = 1e3, 2e3
    amplifier = gain * (source + load) / load
    denominator = amplifier * load + load + source
    write(folder / f"loop_{state}_v.txt", {"frequency": FREQUENCY, "v(vgf)": -load / denominator})
    write(folder / f"loop_{state}_i.txt",
          {"frequency": FREQUENCY, "i(vprobe)": -load * (amplifier + 1) / denominator})


# ------------------------------------------------------------------------------
# Loop margins
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("poles", [(12e6, 6e6, 3e6, 1.5e6), (1.5e6, 3e6, 6e6, 12e6)])
def test_margins_in_state_order(tmp_path, poles):
    for state, pole in zip(replica.STATES, poles):
        write_probe(tmp_path, state, two_pole(pole))
    figures = benches.replica_loop_bench(tmp_path)
    assert [name for name, _ in figures] == ["phase_margin_deg"] * 4
    for (_, margin), pole in zip(figures, poles):
        assert margin == pytest.approx(expected_margin(pole), abs=0.3)


def test_margin_of_a_known_loop():
    # second pole at the unity frequency: 90 - atan(0.786) = 51.8 degrees
    assert expected_margin(UNITY) == pytest.approx(51.83, abs=0.01)


def test_missing_state_fails(tmp_path):
    for state in replica.STATES[:-1]:
        write_probe(tmp_path, state, two_pole(UNITY))
    with pytest.raises(WaveformError):
        replica.margins(tmp_path)


def garble(lines):
    lines[20] = lines[20].replace("e", "x", 1)
    return lines


def shorten(lines):
    return lines[:-10]


@pytest.mark.parametrize("table, damage", [(f"loop_{replica.STATES[1]}_i.txt", garble),
                                           (f"loop_{replica.STATES[2]}_v.txt", shorten)])
def test_damaged_probe_fails(tmp_path, table, damage):
    for state in replica.STATES:
        write_probe(tmp_path, state, two_pole(UNITY))
    path = tmp_path / table
    path.write_text("\n".join(damage(path.read_text().splitlines())) + "\n")
    with pytest.raises(WaveformError):
        replica.margins(tmp_path)


# ------------------------------------------------------------------------------
# Headroom
# ------------------------------------------------------------------------------

def headroom_table(path, gate_start, gate_end):
    time = np.linspace(0, 1e-6, 201)
    gate = np.interp(time, [0, 0.5e-6, 1e-6], [gate_start, gate_end, gate_end])
    write(path, {"time": time, "v(vdd)": np.full(time.size, 1.62), "v(xchan.vgf)": gate})


def test_headroom_of_a_known_line(tmp_path):
    # the first half is ignored, so the start at VDD must not count
    headroom_table(tmp_path / "headroom.txt", 1.62, 1.47)
    assert benches.headroom_bench(tmp_path)["headroom_mv"] == pytest.approx(150.0, abs=1e-6)


def test_headroom_sign(tmp_path):
    headroom_table(tmp_path / "headroom.txt", 1.5, 1.65)
    assert benches.headroom_bench(tmp_path)["headroom_mv"] == pytest.approx(-30.0, abs=1e-6)


def test_headroom_without_the_line_fails(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    write(tmp_path / "headroom.txt", {"time": time, "v(vdd)": np.full(time.size, 1.62)})
    with pytest.raises(WaveformError):
        benches.headroom_bench(tmp_path)


def test_headroom_without_a_table_fails(tmp_path):
    with pytest.raises(WaveformError):
        benches.headroom_bench(tmp_path)
