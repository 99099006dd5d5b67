# ------------------------------------------------------------------------------
# replica.py : resistance servo margins and gate-line headroom
# ------------------------------------------------------------------------------

from . import loop
from .supply import quiet_mean
from .waveform import WaveformError, read

STATES = ("window_fast", "window_slow", "hold_fast", "hold_slow")


def margins(folder):
    """Worst phase margin of the servo loop in each state, in the order of STATES."""
    found = []
    for state in STATES:
        voltage = read(folder / f"loop_{state}_v.txt", ["frequency", "v(vgf)"])
        current = read(folder / f"loop_{state}_i.txt", ["frequency", "i(vprobe)"])
        frequency = voltage["frequency"].real
        if current["frequency"].size != frequency.size:
            raise WaveformError(f"{state}: the two probe runs have different frequency grids")
        gain = loop.loop_gain(voltage["v(vgf)"], current["i(vprobe)"])
        found.append(loop.worst_margin(frequency, gain))
    return found


def headroom_mv(time, supply, gate):
    """Mean distance of the gate line under VDD over the quiet second half, in mV."""
    return quiet_mean(time, supply - gate) * 1e3
