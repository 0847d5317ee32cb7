"""Edge times from sampled waveforms, and the loop's phase error from them."""

import math


class EdgeError(ValueError):
    pass


def _check_series(time, values):
    if len(time) != len(values):
        raise EdgeError(f"time has {len(time)} samples but the signal has {len(values)}")
    if len(time) < 2:
        raise EdgeError("a waveform needs at least two samples")
    for index in range(1, len(time)):
        if not time[index] > time[index - 1]:
            raise EdgeError(f"time does not increase at sample {index}")
    for value in list(time) + list(values):
        if not math.isfinite(value):
            raise EdgeError("waveform holds a value that is not a finite number")


def crossings(time, values, level, rising=True):
    """Times where the signal crosses level, linearly interpolated between samples."""
    _check_series(time, values)
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1], values[index]
        if rising and before < level <= after or not rising and before > level >= after:
            share = (level - before) / (after - before)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def phase_errors(start_times, stop_times, lock_point, wrap=None):
    """Stop minus Start, less the lock point, for each Start that a Stop follows.

    Each Start pairs with the first Stop at or after it, as the TDC does. With wrap
    (the reference period) the error is folded into [-wrap/2, wrap/2), as the logic
    folds it. Returns a list of (start time, error) in the units given."""
    if wrap is not None and not wrap > 0:
        raise EdgeError("the wrap period must be positive")
    if not start_times:
        raise EdgeError("no Start edge")
    if not stop_times:
        raise EdgeError("no Stop edge")
    for name, edges in (("Start", start_times), ("Stop", stop_times)):
        for index in range(1, len(edges)):
            if not edges[index] > edges[index - 1]:
                raise EdgeError(f"{name} edges are not in time order at edge {index}")
    errors = []
    cursor = 0
    for start in start_times:
        while cursor < len(stop_times) and stop_times[cursor] < start:
            cursor += 1
        if cursor == len(stop_times):
            break
        error = stop_times[cursor] - start - lock_point
        if wrap is not None:
            error = (error + wrap / 2) % wrap - wrap / 2
        errors.append((start, error))
    return errors


def periods(edge_times):
    """Spacing of consecutive edges."""
    if len(edge_times) < 2:
        raise EdgeError("a period needs at least two edges")
    return [later - earlier for earlier, later in zip(edge_times, edge_times[1:])]
