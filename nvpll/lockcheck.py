"""Lock criterion of the closed-loop runs."""

import math


class LockError(ValueError):
    pass


def worst_error(errors, first, count):
    """Largest |error| over count reference cycles from index first (list of (time, error))."""
    if count < 1:
        raise LockError("the window needs at least one cycle")
    if first < 0 or first + count > len(errors):
        raise LockError(f"cycles {first} to {first + count - 1} are not in the run "
                        f"({len(errors)} cycles)")
    return max(abs(error) for _, error in errors[first:first + count])


def mean_error(errors, first, count):
    """Mean signed error over count reference cycles from index first (list of (time, error))."""
    if count < 1:
        raise LockError("the window needs at least one cycle")
    if first < 0 or first + count > len(errors):
        raise LockError(f"cycles {first} to {first + count - 1} are not in the run "
                        f"({len(errors)} cycles)")
    held = [error for _, error in errors[first:first + count]]
    if not all(isinstance(error, (int, float)) and math.isfinite(error) for error in held):
        raise LockError(f"cycles {first} to {first + count - 1} hold an error that is not a finite number")
    return sum(held) / count


def first_locked(errors, limit, hold):
    """Index of the first cycle that starts hold cycles all within limit, or None."""
    run = 0
    for index, (_, error) in enumerate(errors):
        run = run + 1 if abs(error) < limit else 0
        if run == hold:
            return index - hold + 1
    return None


def corrections_agree(errors, corrections, deadband):
    """True when every proportional correction has the sign of its error.

    errors and corrections are paired per cycle; an error within deadband may take
    any correction, since the rounded code may not move for it."""
    if len(errors) != len(corrections):
        raise LockError(f"{len(errors)} errors but {len(corrections)} corrections")
    if not errors:
        raise LockError("no cycle to judge")
    for error, correction in zip(errors, corrections):
        if abs(error) <= deadband:
            continue
        if error * correction <= 0:
            return False
    return True
