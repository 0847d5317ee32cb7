"""Writes the waveform cases in this folder (generated files; rerun to renew them)."""

import math
from pathlib import Path

HERE = Path(__file__).resolve().parent


def edge(time, at, rise=30e-12, vdd=1.2):
    """A linear edge from 0 to vdd that reaches vdd/2 at time `at`."""
    share = (time - at) / rise + 0.5
    return vdd * min(1.0, max(0.0, share))


def clock(time, first, period, high, rise=30e-12, vdd=1.2):
    """A clock whose rising crossings at vdd/2 lie at first + k * period."""
    if time < first - period:
        return 0.0
    phase = (time - first + rise) % period - rise
    if phase < high / 2:
        return edge(phase, 0.0, rise, vdd)
    return vdd - edge(phase, high, rise, vdd)


def tank(time, step_at, step_hz, settle_s):
    """A 4 GHz tank wave drifting up 0.5 MHz a ns, with a frequency step_hz low before step_at
    that decays over settle_s after it."""
    if time < step_at:
        behind = time
    else:
        behind = step_at + settle_s * (1 - math.exp(-(time - step_at) / settle_s))
    phase = 4e9 * time + 2.5e14 * time ** 2 - step_hz * behind
    return math.sin(2 * math.pi * phase)


def main():
    # Start every 8 ns from 1 ns; Stop 300 ps after each Start, 285 ps lock point.
    lines = []
    steps = 3000
    for index in range(steps + 1):
        time = 40e-9 * index / steps
        start = clock(time, 1e-9, 8e-9, 4e-9)
        stop = clock(time, 1.3e-9, 8e-9, 4e-9)
        lines.append(f"{time:.6e} {start:.6e} {time:.6e} {stop:.6e}")
    (HERE / "start_stop_300ps.wrdata").write_text("\n".join(lines) + "\n")
    garbled = lines[:10] + ["1.0e-9 0.6 1.0e-9 nan-ish"] + lines[10:20]
    (HERE / "start_stop_garbled.wrdata").write_text("\n".join(garbled) + "\n")
    short = lines[:10] + ["1.0e-9 0.6 1.0e-9"] + lines[10:20]
    (HERE / "start_stop_short_row.wrdata").write_text("\n".join(short) + "\n")

    # Fine step at 1.5 ns: held, settling over 0.4 ns, and settling over 3 ns, 5 ps steps to 5.5 ns.
    lines = []
    for index in range(1081):
        time = 0.1e-9 + 5e-12 * index
        waves = [tank(time, 1.5e-9, 0.0, 1e-9), tank(time, 1.5e-9, 450e3, 0.4e-9), tank(time, 1.5e-9, 450e3, 3e-9)]
        lines.append(f"{time:.9e} " + " ".join(f"{wave:.7e}" for wave in waves))
    (HERE / "fine_step.wrdata").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
