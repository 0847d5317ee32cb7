"""Supply power from simulated supply currents."""

import math


class PowerError(ValueError):
    pass


def average_power(time, volts, amps, start, stop):
    """Mean power a supply delivers between start and stop.

    amps is the current ngspice reports for a voltage source, which flows into its
    positive terminal, so a source that feeds the circuit reports it negative."""
    if not stop > start:
        raise PowerError("the window must end after it starts")
    if not len(time) == len(volts) == len(amps):
        raise PowerError("time, voltage and current differ in length")
    if len(time) < 2 or time[0] > start or time[-1] < stop:
        raise PowerError(f"the waveform does not cover {start:g} to {stop:g} s")
    for value in list(time) + list(volts) + list(amps):
        if not math.isfinite(value):
            raise PowerError("a sample is not a finite number")
    energy = 0.0
    for index in range(1, len(time)):
        left, right = max(time[index - 1], start), min(time[index], stop)
        if right <= left:
            continue
        span = time[index] - time[index - 1]
        if span <= 0:
            raise PowerError(f"time does not increase at sample {index}")

        def power_at(moment):
            share = (moment - time[index - 1]) / span
            volt = volts[index - 1] + share * (volts[index] - volts[index - 1])
            amp = amps[index - 1] + share * (amps[index] - amps[index - 1])
            return -volt * amp

        middle = 0.5 * (left + right)
        energy += (power_at(left) + 4 * power_at(middle) + power_at(right)) / 6 * (right - left)
    return energy / (stop - start)
