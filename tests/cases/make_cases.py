# ------------------------------------------------------------------------------
# make_cases.py : writes the analytic waveform cases of the tests
# ------------------------------------------------------------------------------
"""Generator of every table in this folder; run `python3 tests/cases/make_cases.py`.
The tables are committed with it and are rewritten identically."""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ELECTRON = 1.602176634e-19
MIP = 11000 * ELECTRON
TAU = 25e-9
CHARGE_AT = 500e-9
BASELINE = 0.65
GAIN = 25e-3            # V per MIP


def write(path, columns):
    """A wrdata table; a complex vector takes two columns of one name, as ngspice writes it."""
    path.parent.mkdir(parents=True, exist_ok=True)
    names, data = [], []
    for name, values in columns.items():
        parts = (values.real, values.imag) if np.iscomplexobj(values) else (values,)
        for part in parts:
            names.append(name)
            data.append(part)
    data = np.column_stack(data)
    with open(path, "w") as handle:
        handle.write(" ".join(f"{name:<16}" for name in names) + "\n")
        for row in data:
            handle.write(" ".join(f"{value: .9e}" for value in row) + "\n")


def charge_current(time, start, mips):
    """1 ns trapezoid with 0.2 ns edges carrying `mips` MIP."""
    level = mips * MIP / 1e-9
    points = [start, start + 0.2e-9, start + 1.0e-9, start + 1.2e-9]
    return np.interp(time, points, [0, level, level, 0], left=0, right=0)


def crrc(time, centroid, amplitude, tau=TAU):
    """CR-RC response peaking at centroid + tau with the given amplitude."""
    age = np.clip(time - centroid, 0, None) / tau
    return amplitude * age * np.exp(1 - age)


def time_grid(stop, fine_from=(CHARGE_AT,), fine=0.2e-9, coarse=5e-9):
    """Coarse steps, with fine ones from 5 ns before each charge to 300 ns after it."""
    pieces = [np.arange(0, stop, coarse), [stop]]
    for start in fine_from:
        pieces.append(np.arange(start - 5e-9, min(start + 300e-9, stop), fine))
    return np.unique(np.round(np.concatenate(pieces), 13))


def pulse_case(name, mips, tau=TAU, stop=1.8e-6):
    time = time_grid(stop)
    centroid = CHARGE_AT + 0.6e-9
    output = BASELINE + crrc(time, centroid, mips * GAIN, tau)
    write(HERE / name / "pulse.txt", {"time": time, "v(out)": output,
                                      "i(vcharge)": charge_current(time, CHARGE_AT, mips)})


def linearity_case(name, compression):
    """Peaks of the +-1..10 MIP pulses; +10 MIP is short by `compression`."""
    for mips in (-10, -7, -4, -2, -1, 1, 2, 4, 7, 10):
        time = time_grid(1.0e-6)
        amplitude = mips * GAIN * (1 - compression if mips == 10 else 1)
        output = BASELINE + crrc(time, CHARGE_AT + 0.6e-9, amplitude)
        write(HERE / name / f"linearity_{mips}.txt", {"time": time, "v(out)": output,
                                                      "i(vcharge)": charge_current(time, CHARGE_AT, mips)})


def wakeup_case(name, early_share, late_share):
    """Enable at 1 us, 1 MIP at 3 us and at 11 us scaled by early_share and late_share,
    the held gates 2 mV above and 4 mV under the servo, and the settled channel's 1 MIP
    at 3 us."""
    time = time_grid(11.8e-6, fine_from=(3e-6, 11e-6))
    enable = np.interp(time, [1e-6, 1.001e-6], [0, 1.8])
    current = charge_current(time, 3e-6, 1) + charge_current(time, 11e-6, 1)
    output = (BASELINE + crrc(time, 3e-6 + 0.6e-9, early_share * GAIN)
              + crrc(time, 11e-6 + 0.6e-9, late_share * GAIN))
    servo = np.full(time.size, 1.3)
    write(HERE / name / "wakeup.txt", {"time": time, "v(out)": output,
                                       "i(vcharge)": current, "v(en)": enable, "v(xchan.vgf)": servo,
                                       "v(xchan.xcore.xpre.gf)": servo + 2e-3,
                                       "v(xchan.xcore.xsh.gi)": servo - 4e-3})
    time = time_grid(3.5e-6, fine_from=(3e-6,))
    write(HERE / name / "settled.txt", {"time": time, "v(out)": BASELINE + crrc(time, 3e-6 + 0.6e-9, GAIN),
                                        "i(vcharge)": charge_current(time, 3e-6, 1)})


def settle_case(name, first, second):
    """Two nodes settling exponentially after an enable edge at 1 us."""
    time = time_grid(11.5e-6, fine_from=(1e-6,), fine=1e-9)
    enable = np.interp(time, [1e-6, 1.001e-6], [0, 1.8])
    age = np.clip(time - 1e-6, 0, None)
    columns = {"time": time, "v(en)": enable}
    for node, (level, tau) in {"v(first)": first, "v(second)": second}.items():
        columns[node] = level * (1 - np.exp(-age / tau))
    for range_name in ("fast", "slow"):
        write(HERE / name / f"settle_{range_name}.txt", columns)


def loop_case(name):
    """Integrator with a second pole at the unity frequency, seen through a Tian probe."""
    frequency = np.logspace(3, 10, 141)
    unity = 10e6
    gain = unity / (1j * frequency) / (1 + 1j * frequency / unity)
    source, load = 1e3, 2e3
    amplifier = gain * (source + load) / load
    denominator = amplifier * load + load + source
    voltage_y = -load / denominator
    current = -load * (amplifier + 1) / denominator
    for range_name in ("fast", "slow"):
        write(HERE / name / f"loop_{range_name}_v.txt", {"frequency": frequency, "v(y)": voltage_y})
        write(HERE / name / f"loop_{range_name}_i.txt", {"frequency": frequency, "i(vprobe)": current})


def broken_cases():
    good = (HERE / "pulse_positive" / "pulse.txt").read_text().splitlines()
    folder = HERE / "broken"
    folder.mkdir(exist_ok=True)
    (folder / "empty.txt").write_text("")
    (folder / "header_only.txt").write_text(good[0] + "\n")
    (folder / "truncated.txt").write_text("\n".join(good[:200]) + "\n" + good[200][:20] + "\n")
    garbled = good[:150] + [good[150].replace("e-", "x-", 1)] + good[151:200]
    (folder / "garbled.txt").write_text("\n".join(garbled) + "\n")
    (folder / "nan.txt").write_text("\n".join(good[:100] + [good[100].split()[0] + " nan 0.0"]) + "\n")


if __name__ == "__main__":
    pulse_case("pulse_positive", 1)
    pulse_case("pulse_negative", -1)
    pulse_case("pulse_slow", 1, tau=75e-9)
    linearity_case("linearity_straight", 0.0)
    linearity_case("linearity_compressed", 0.2)
    wakeup_case("wakeup_short", 0.97, 1.01)
    settle_case("settle_first_slow", (1.0, 200e-9), (0.5, 50e-9))
    settle_case("settle_second_slow", (0.5, 50e-9), (1.0, 200e-9))
    loop_case("loop_two_pole")
    broken_cases()
