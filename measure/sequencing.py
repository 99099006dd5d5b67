# ------------------------------------------------------------------------------
# sequencing.py : pulse error after enable, range and supply events
# ------------------------------------------------------------------------------

import numpy as np

from . import pulse
from .waveform import WaveformError, window_mean

SUPPLY_MIN = 1.62
SUPPLY_TOLERANCE = 1e-3
MIN_SWING = 0.1
SEARCH = 0.3e-6
GATE_WINDOW = 100e-9
CHARGE_TOLERANCE = 0.01


def crossing(time, signal, level):
    """First time the signal reaches the level from below."""
    above = signal >= level
    if above[0]:
        raise WaveformError(f"the record starts above {level:g}")
    if not np.any(above):
        raise WaveformError(f"the signal never reaches {level:g}")
    index = int(np.argmax(above))
    return float(np.interp(level, signal[index - 1:index + 1], time[index - 1:index + 1]))


def supply_ready(time, vdd):
    """First time VDD reaches the bottom of its operating range.

    The ss corner's supply ends exactly at that level, so a supply that stops
    within 1 mV under it counts as reaching it where it stops.
    """
    top = float(np.max(vdd))
    if top < SUPPLY_MIN - SUPPLY_TOLERANCE:
        raise WaveformError(f"VDD stops at {top:.3f} V, under {SUPPLY_MIN} V")
    return crossing(time, vdd, min(SUPPLY_MIN, top))


def edge(time, signal):
    """Time of the one transition of a logic signal, in either direction."""
    low, high = np.min(signal), np.max(signal)
    if high - low < MIN_SWING:
        raise WaveformError("no edge: the signal hardly moves")
    middle = 0.5 * (low + high)
    above = signal > middle
    changes = np.flatnonzero(np.diff(above.astype(int)))
    if changes.size != 1:
        raise WaveformError(f"{changes.size} edges, one expected")
    index = int(changes[0])
    segment = signal[index:index + 2]
    if segment[0] > segment[1]:
        segment, times = segment[::-1], time[index:index + 2][::-1]
    else:
        times = time[index:index + 2]
    return float(np.interp(middle, segment, times))


def window(time, signal, after):
    """Length of the first high pulse of a logic signal that starts after the given time."""
    level = 0.5 * np.max(signal)
    later = time > after
    high = signal[later] > level
    rises = np.flatnonzero(~high[:-1] & high[1:])
    if rises.size == 0:
        # A window that never opens has no length, which its row reads as a miss.
        return 0.0
    falls = np.flatnonzero(high[:-1] & ~high[1:])
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise WaveformError("the window never closes")
    times = time[later]
    return float(times[falls[0] + 1] - times[rises[0] + 1])


def pulses_after(table, event, output="v(out)", current="i(vcharge)"):
    """Every pulse of a table, the first of which must come after the event."""
    time = table["time"]
    edges = pulse.charge_pulses(time, table[current])
    if edges[0][0] <= event:
        raise WaveformError("the first pulse comes before the event")

    # The peak is looked for within 300 ns of each pulse, four slow-range
    # peaking times, so a baseline still drifting after a supply ramp is not
    # taken for it.
    found = []
    for index, (start, stop) in enumerate(edges):
        until = stop + SEARCH
        if index + 1 < len(edges):
            until = min(until, edges[index + 1][0])
        found.append(pulse.measure(time, table[output], table[current], start, stop, until=until))
    return found


def settled_pulse(table, output="v(out)", current="i(vcharge)"):
    """The one pulse of the settled channel."""
    edges = pulse.charge_pulses(table["time"], table[current])
    if len(edges) != 1:
        raise WaveformError(f"{len(edges)} charge pulses in the settled record, one expected")
    start, stop = edges[0]
    return pulse.measure(table["time"], table[output], table[current], start, stop, until=stop + SEARCH)


def against_settled(found, settled):
    """(|found - settled| / |settled| of the peaks, the same of the peaking times)."""
    if abs(found.charge - settled.charge) > CHARGE_TOLERANCE * abs(settled.charge):
        raise WaveformError("the pulse and the settled pulse carry different charges")
    return (abs(found.peak - settled.peak) / abs(settled.peak),
            abs(found.peaking - settled.peaking) / settled.peaking)


def gate_offset(time, gates, servo, before):
    """Largest distance of a held gate from the servo output, each averaged over the
    100 ns before the given time."""
    if not gates:
        raise WaveformError("no held gate in the record")
    start = before - GATE_WINDOW
    return max(abs(window_mean(time, gate - servo, start, before)) for gate in gates)
