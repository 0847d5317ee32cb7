"""Value changes of digital nodes from a VCD file, as ngspice's eprvcd writes it."""

from pathlib import Path


class VcdError(ValueError):
    pass


def read(path):
    """Return {name: [(time in s, value as int or None for unknown)]}, in time order."""
    path = Path(path)
    if not path.is_file():
        raise VcdError(f"no VCD file {path}")
    words = path.read_text().split()
    scale = None
    names, widths, changes = {}, {}, {}
    now = None
    index = 0
    while index < len(words):
        word = words[index]
        if word == "$timescale":
            end = words.index("$end", index)
            text = "".join(words[index + 1:end])
            scale = _timescale(text)
            index = end + 1
            continue
        if word == "$var":
            end = words.index("$end", index)
            fields = words[index + 1:end]
            if len(fields) < 4:
                raise VcdError(f"{path}: short $var declaration")
            width, code, name = int(fields[1]), fields[2], fields[3]
            names[code] = name
            widths[code] = width
            changes[name] = []
            index = end + 1
            continue
        if word.startswith("$"):
            if word == "$dumpvars":
                # initial values, before the first time mark
                now = 0.0 if now is None else now
            if word in ("$dumpvars", "$end"):
                index += 1
                continue
            end = words.index("$end", index)
            index = end + 1
            continue
        if word.startswith("#"):
            if scale is None:
                raise VcdError(f"{path}: a time before $timescale")
            try:
                now = int(word[1:]) * scale
            except ValueError as exc:
                raise VcdError(f"{path}: bad time {word}") from exc
            index += 1
            continue
        if now is None:
            raise VcdError(f"{path}: a value before the first time")
        if word[0] in "bBrR":
            if index + 1 >= len(words):
                raise VcdError(f"{path}: vector value without a name")
            code = words[index + 1]
            value = _number(word[1:], word[0] in "rR")
            index += 2
        elif word[0] in "01xXzZ":
            code = word[1:]
            value = _number(word[0], False)
            index += 1
        else:
            raise VcdError(f"{path}: cannot read '{word}'")
        if code not in names:
            raise VcdError(f"{path}: value for undeclared code {code}")
        changes[names[code]].append((now, value))
    if scale is None:
        raise VcdError(f"{path}: no $timescale")
    return changes


def _timescale(text):
    units = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
    for unit in sorted(units, key=len, reverse=True):
        if text.endswith(unit):
            try:
                return float(text[: -len(unit)]) * units[unit]
            except ValueError:
                break
    raise VcdError(f"cannot read timescale '{text}'")


def _number(text, real):
    if real:
        return float(text)
    if any(char in "xXzZ" for char in text):
        return None
    return int(text, 2)


def value_at(changes, moment):
    """Value a node held at the given time (the last change at or before it)."""
    value = None
    for when, level in changes:
        if when > moment:
            break
        value = level
    return value


def word_at(signals, names, moment):
    """Integer made of single-bit nodes given MSB first; None if any bit is unknown."""
    word = 0
    for name in names:
        if name not in signals:
            raise VcdError(f"node {name} is not in the VCD file")
        bit = value_at(signals[name], moment)
        if bit is None:
            return None
        word = word << 1 | bit
    return word
