# ------------------------------------------------------------------------------
# frontend.py : supply rejection and recovery from overload
# ------------------------------------------------------------------------------

import numpy as np

from . import pulse
from .waveform import WaveformError, window_mean

RIPPLE_FREQUENCY = 1e6
QUIET_BEFORE = 100e-9
STEP_FRACTION = 0.1
RECOVERY_BAND = 1e-3
PEAK_WINDOW = 5e-9
PEAK_SHARE = 0.2
PROBE_FRACTION = 1e-3


# ------------------------------------------------------------------------------
# Supply
# ------------------------------------------------------------------------------

def rejection_db(frequency, response, at=RIPPLE_FREQUENCY):
    """Rejection of a unit AC source on the supply, -20 log10 |OUT|, at one frequency."""
    frequency = np.real(np.asarray(frequency))
    magnitude = np.abs(np.asarray(response))
    if frequency.size < 2 or not frequency[0] <= at <= frequency[-1]:
        raise WaveformError(f"{at:g} Hz outside the sweep")
    if np.any(frequency <= 0) or np.any(magnitude <= 0):
        raise WaveformError("zero frequency or zero response in the sweep")
    level = np.interp(np.log(at), np.log(frequency), np.log(magnitude))
    return -20 * level / np.log(10)


def step_start(time, supply):
    """Last sample before the supply has moved by a tenth of its swing."""
    swing = np.max(supply) - np.min(supply)
    if swing <= 0:
        raise WaveformError("the supply never steps")
    index = int(np.argmax(np.abs(supply - supply[0]) > STEP_FRACTION * swing))
    return time[index - 1]


def step_disturbance(time, output, supply):
    """Largest |OUT - baseline| after the first supply step, baseline just before it."""
    start = step_start(time, supply)
    if start - QUIET_BEFORE < time[0]:
        raise WaveformError("no quiet record before the supply step")
    baseline = window_mean(time, output, start - QUIET_BEFORE, start)
    return np.max(np.abs(output[time >= start] - baseline))


# ------------------------------------------------------------------------------
# Overload
# ------------------------------------------------------------------------------

def refined_peak(time, output, found):
    """Peak time and height from a cubic through the samples near the extremum.

    The window is a fifth of the pulse's own peaking time, and never under 5 ns, so
    a slow-range pulse recorded with a coarser step still has samples to fit."""
    scale = max(PEAK_WINDOW, PEAK_SHARE * (found.peak_time - found.centroid))
    near = np.abs(time - found.peak_time) <= scale
    if np.count_nonzero(near) < 7:
        raise WaveformError("too few samples around the peak")
    offset = time[near] - found.peak_time
    shape = np.polyfit(offset / scale, output[near] - found.baseline, 3)
    roots = np.roots(np.polyder(shape))
    roots = roots[np.isreal(roots)].real
    roots = roots[np.abs(roots) <= 1]
    if roots.size == 0:
        raise WaveformError("no extremum near the peak")
    shift = roots[np.argmin(np.abs(roots))]
    return found.peak_time + shift * scale, np.polyval(shape, shift)


def recovery(time, current, output):
    """Probe, overload and probe: gain and peaking change in %, recovery time in s."""
    edges = pulse.charge_pulses(time, current, fraction=PROBE_FRACTION)
    if len(edges) != 3:
        raise WaveformError(f"{len(edges)} charge pulses, three expected")
    before = pulse.measure(time, output, current, *edges[0], until=edges[1][0])
    overload = pulse.measure(time, output, current, *edges[1], until=edges[2][0])
    after = pulse.measure(time, output, current, *edges[2])
    if abs(overload.charge) < 10 * max(abs(before.charge), abs(after.charge)):
        raise WaveformError("the middle pulse is no overload")

    outside = (time >= edges[1][0]) & (time < edges[2][0]) \
        & (np.abs(output - overload.baseline) > RECOVERY_BAND)
    if not np.any(outside):
        raise WaveformError("the overload never moved OUT")
    last = time[np.flatnonzero(outside)[-1]]
    if last > edges[2][0] - QUIET_BEFORE:
        raise WaveformError("OUT is not back within 1 mV before the last probe")

    gains, peakings = [], []
    for found in (before, after):
        peak_time, height = refined_peak(time, output, found)
        gains.append(height / found.charge)
        peakings.append(peak_time - found.centroid)
    return (abs(gains[1] / gains[0] - 1) * 100,
            abs(peakings[1] / peakings[0] - 1) * 100,
            last - edges[1][0])
