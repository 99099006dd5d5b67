# ------------------------------------------------------------------------------
# __main__.py : figures of one bench run, printed as name = value
# ------------------------------------------------------------------------------

import sys

from . import frontend, linearity, loop, noise, pulse, replica, sequencing, settle, supply
from .waveform import WaveformError, read, run_dir

OUTPUT = "v(out)"
CHARGE = "i(vcharge)"
RANGES = ("fast", "slow")
DETECTORS_PF = (5, 10, 15)


def second_column(table):
    return table[list(table)[1]]


def pulse_bench(folder):
    return pulse.figures(read(folder / "pulse.txt", ["time", OUTPUT, CHARGE]), OUTPUT, CHARGE)


def linearity_bench(folder):
    files = sorted(folder.glob("linearity_*.txt"))
    if not files:
        raise WaveformError("no linearity tables")
    charges, peaks = [], []
    for path in files:
        found = pulse.single(read(path, ["time", OUTPUT, CHARGE]), OUTPUT, CHARGE)
        charges.append(found.charge)
        peaks.append(found.peak)
    return {"deviation_pct": linearity.deviation(charges, peaks) * 100}


SERVO = "v(xchan.vgf)"
HELD_GATES = ("v(xchan.xcore.xpre.gf)", "v(xchan.xcore.xsh.gi)")


def wakeup_bench(folder):
    table = read(folder / "wakeup.txt", ["time", OUTPUT, CHARGE, "v(en)", SERVO, *HELD_GATES])
    settled = sequencing.settled_pulse(read(folder / "settled.txt", ["time", OUTPUT, CHARGE]), OUTPUT, CHARGE)
    time = table["time"]
    enable = settle.rising_edge(time, table["v(en)"])
    found = sequencing.pulses_after(table, enable, OUTPUT, CHARGE)
    if len(found) != 2:
        raise WaveformError(f"{len(found)} charge pulses, two expected")
    sys.stderr.write(f"first pulse {1e6 * (found[0].centroid - enable):.3f} us after enable\n")
    late_start = pulse.charge_pulses(time, table[CHARGE])[1][0]
    offset = sequencing.gate_offset(time, [table[gate] for gate in HELD_GATES], table[SERVO], late_start)
    errors = [("error_pct", sequencing.against_settled(each, settled)[0] * 100) for each in found]
    peakings = [("peaking_ns", each.peaking * 1e9) for each in found]
    return errors + peakings + [("gate_offset_mv", offset * 1e3)]


def settle_bench(folder):
    figures = []
    for name in RANGES:
        table = read(folder / f"settle_{name}.txt", ["time", "v(en)"])
        time = table.pop("time")
        edge = settle.rising_edge(time, table.pop("v(en)"))
        node, seconds = settle.slowest(time, table, edge)
        sys.stderr.write(f"{name} range: slowest node {node}\n")
        figures.append(("settle_us", seconds * 1e6))
    return figures


def loop_bench(folder):
    margins = []
    for name in RANGES:
        voltage = read(folder / f"loop_{name}_v.txt")
        current = read(folder / f"loop_{name}_i.txt")
        frequency = voltage["frequency"].real
        if current["frequency"].size != frequency.size:
            raise WaveformError("the two probe runs have different frequency grids")
        gain = loop.loop_gain(second_column(voltage), second_column(current))
        margins.append(loop.worst_margin(frequency, gain))
    return [("phase_margin_deg", margin) for margin in margins]


def power_bench(folder):
    table = read(folder / "supply.txt", ["time", "v(vdd)", "i(vdd)"])
    return {"active_mw": supply.power_mw(table["time"], table["v(vdd)"], table["i(vdd)"])}


def powerdown_bench(folder):
    table = read(folder / "supply.txt", ["time", "i(vdd)", "i(vref_sense)"])
    return {
        "supply_ua": supply.current_ua(table["time"], table["i(vdd)"]),
        "iref_ua": -supply.current_ua(table["time"], table["i(vref_sense)"]),
    }


def baseline_bench(folder):
    table = read(folder / "baseline.txt", ["time", OUTPUT])
    return {"baseline_mv": supply.level_mv(table["time"], table[OUTPUT])}


def enc_bench(folder):
    encs = {}
    for picofarads in DETECTORS_PF:
        spectrum = read(folder / f"noise_{picofarads}.txt")
        found = pulse.single(read(folder / f"pulse_{picofarads}.txt", ["time", OUTPUT, CHARGE]), OUTPUT, CHARGE)
        encs[picofarads] = noise.enc(spectrum["frequency"], second_column(spectrum), found.peak, found.charge)
    return {
        "enc_e": encs[10],
        "slope_e_per_pf": noise.slope([c * 1e-12 for c in encs], list(encs.values())),
    }


def supply_bench(folder):
    rejections, steps = [], []
    for name in RANGES:
        response = read(folder / f"supply_{name}_ac.txt", ["frequency", OUTPUT])
        rejections.append(("rejection_db", frontend.rejection_db(response["frequency"], response[OUTPUT])))
        table = read(folder / f"supply_{name}_step.txt", ["time", OUTPUT, "v(vchip)"])
        steps.append(("step_mv", frontend.step_disturbance(table["time"], table[OUTPUT], table["v(vchip)"]) * 1e3))
    return rejections + steps


def overload_bench(folder):
    figures = []
    for sign in ("positive", "negative"):
        table = read(folder / f"overload_{sign}.txt", ["time", OUTPUT, CHARGE])
        gain, peaking, seconds = frontend.recovery(table["time"], table[CHARGE], table[OUTPUT])
        figures += [("gain_change_pct", gain), ("peaking_change_pct", peaking), ("recovery_us", seconds * 1e6)]
    return figures


def range_bench(folder):
    errors, peaking_errors, windows, peakings = [], [], [], []
    for name, new_range in (("up", "slow"), ("down", "fast")):
        table = read(folder / f"range_{name}.txt", ["time", OUTPUT, CHARGE, "v(range)", "v(xchan.xcore.fs)"])
        settled = sequencing.settled_pulse(read(folder / f"settled_{new_range}.txt", ["time", OUTPUT, CHARGE]),
                                           OUTPUT, CHARGE)
        switch = sequencing.edge(table["time"], table["v(range)"])
        found = sequencing.pulses_after(table, switch, OUTPUT, CHARGE)
        if len(found) != 1:
            raise WaveformError(f"{len(found)} charge pulses after the edge, one expected")
        error, peaking = sequencing.against_settled(found[0], settled)
        sys.stderr.write(f"range {name}: first pulse {1e6 * (found[0].centroid - switch):.3f} us after the edge\n")
        errors.append(("error_pct", error * 100))
        peaking_errors.append(("peaking_error_pct", peaking * 100))
        windows.append(("window_us", sequencing.window(table["time"], table["v(xchan.xcore.fs)"], switch) * 1e6))
        peakings.append((f"peaking_{new_range}_ns", found[0].peaking * 1e9))
    return errors + peaking_errors + windows + peakings


def power_on_bench(folder):
    errors = []
    for name in RANGES:
        table = read(folder / f"power_on_{name}.txt", ["time", OUTPUT, CHARGE, "v(vdd)"])
        settled = sequencing.settled_pulse(read(folder / f"settled_{name}.txt", ["time", OUTPUT, CHARGE]),
                                           OUTPUT, CHARGE)
        ready = sequencing.supply_ready(table["time"], table["v(vdd)"])
        found = sequencing.pulses_after(table, ready, OUTPUT, CHARGE)
        if len(found) != 1:
            raise WaveformError(f"{len(found)} charge pulses after the supply ramp, one expected")
        sys.stderr.write(f"{name} range: pulse {1e6 * (found[0].centroid - ready):.3f} us after VDD reaches "
                         f"{sequencing.SUPPLY_MIN} V\n")
        errors.append(("error_pct", sequencing.against_settled(found[0], settled)[0] * 100))
    return errors


def replica_loop_bench(folder):
    return [("phase_margin_deg", margin) for margin in replica.margins(folder)]


def headroom_bench(folder):
    table = read(folder / "headroom.txt", ["time", "v(vdd)", "v(xchan.vgf)"])
    return {"headroom_mv": replica.headroom_mv(table["time"], table["v(vdd)"], table["v(xchan.vgf)"])}


BENCHES = {
    "pulse": pulse_bench,
    "linearity": linearity_bench,
    "wakeup": wakeup_bench,
    "settle": settle_bench,
    "loop": loop_bench,
    "power": power_bench,
    "powerdown": powerdown_bench,
    "baseline": baseline_bench,
    "enc": enc_bench,
    "supply": supply_bench,
    "overload": overload_bench,
    "range_switch": range_bench,
    "power_on": power_on_bench,
    "replica_loop": replica_loop_bench,
    "headroom": headroom_bench,
}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        sys.stderr.write(f"usage: python3 -m measure {{{','.join(BENCHES)}}}\n")
        return 2
    try:
        result = BENCHES[argv[0]](run_dir())
    except WaveformError as error:
        sys.stderr.write(f"measure {argv[0]}: {error}\n")
        return 1
    for name, value in (result.items() if isinstance(result, dict) else result):
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
