# Fresma stage levels

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STAGE_LEVELS = ROOT / "benches" / "stage_levels.inc"
SETTLING_BODY = ROOT / "benches" / "settle_body.inc"

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
          "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*", re.I)
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\S+)")


class LevelError(RuntimeError):
    pass


def spice_number(text):
    """Value of a SPICE number such as 200n, 0.8m or 1.5meg."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise LevelError(f"'{text}' is not a SPICE number")
    return float(match[1]) * SCALES.get((match[2] or "").lower(), 1.0)


def parameters(path):
    """Every name=value of the .param lines of a deck, as written."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LevelError(f"cannot read {path.name}: {error.strerror}") from None
    found = {}
    for line in text.splitlines():
        words = line.split(None, 1)
        if len(words) == 2 and words[0].lower() == ".param":
            found.update((name.lower(), value) for name, value in ASSIGNMENT.findall(words[1]))
    return found


def read(path, *names):
    """Numbers of the named parameters of a deck, failing on any that is missing or not a plain number."""
    given = parameters(path)
    values = []
    for name in names:
        if name.lower() not in given:
            raise LevelError(f"{Path(path).name} defines no .param {name}")
        try:
            values.append(spice_number(given[name.lower()]))
        except LevelError as error:
            raise LevelError(f"{Path(path).name}: .param {name}: {error}") from None
    return values


# Read the shared levels once
VREF06, VREF09, FAST_PERIOD, SLOW_PERIOD, SETTLE_BAND = read(
    STAGE_LEVELS, "vref06", "vref09", "fast_period", "slow_period", "settle_band")
(HOLD,) = read(SETTLING_BODY, "hold")
