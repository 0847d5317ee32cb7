"""Constants of the logic, read from its SystemVerilog package."""

import re
from pathlib import Path

PACKAGE = Path(__file__).resolve().parent.parent / "rtl" / "pll_pkg.sv"
FINE_CAP = 12


class ConstantError(ValueError):
    pass


def localparam(name, source=PACKAGE):
    """The value of an integer localparam, which must be a plain decimal number."""
    try:
        text = Path(source).read_text()
    except OSError as exc:
        raise ConstantError(f"cannot read {name}: {exc}") from exc
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", "", text)
    found = re.findall(rf"\blocalparam\s+(?:int\s+)?(?:(?:unsigned|signed)\s+)?{name}\s*=\s*([^;]*);", text)
    if not found:
        raise ConstantError(f"{source} declares no localparam {name}")
    if len(found) > 1:
        raise ConstantError(f"{source} declares {name} {len(found)} times")
    value = found[0].strip()
    if not re.fullmatch(r"\d+", value):
        raise ConstantError(f"{source} sets {name} to {value!r}, not a decimal number")
    return int(value)


def lock_half_steps(source=PACKAGE):
    """The default lock point, in half fine steps past Ts. It must lie inside the fine window."""
    value = localparam("LockHalfSteps", source)
    if not 0 < value < 2 * FINE_CAP:
        raise ConstantError(f"{source} puts the lock point {value} half steps past Ts, "
                            f"outside the {FINE_CAP}-step fine window")
    return value
