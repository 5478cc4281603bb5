"""himtherm temperature back-end reference"""

import re
from pathlib import Path

CONSTANTS = Path(__file__).resolve().parent.parent / "rtl" / "himtherm_backend_constants.svh"

TRIM_FRACTION_BITS = 13
CODE_MAX = (1 << 22) - 1
TRIM_MIN = -(1 << 11)
TRIM_MAX = (1 << 11) - 1
TEMPERATURE_MIN = -(1 << 19)
TEMPERATURE_MAX = (1 << 19) - 1

NAMES = ("HIMTHERM_SLOPE", "HIMTHERM_OFFSET")
DEFINE = re.compile(r"`define\s+(\w+)(?:\s+(.*?))?\s*(?://.*)?$")
NUMBER = re.compile(r"-?\d+")


def n_sum(n_conv):
    return n_conv * (n_conv + 1) // 2


def temperature_code(code, trim, slope, offset, n_conv=2500):
    """Return the back-end's temperature in 1/1024 degC for a code and trim word."""
    if not 0 <= code <= CODE_MAX:
        raise ValueError(f"code {code} is outside 0 to {CODE_MAX}")
    if not TRIM_MIN <= trim <= TRIM_MAX:
        raise ValueError(f"trim {trim} is outside {TRIM_MIN} to {TRIM_MAX}")
    if slope <= 0:
        raise ValueError(f"slope {slope} must be positive")

    numerator = slope * code << TRIM_FRACTION_BITS
    divisor = (n_sum(n_conv) << TRIM_FRACTION_BITS) + trim * code

    # A divisor of zero or below only comes from a code beyond 4 N_sum, and reads as overflow
    if divisor <= 0:
        return TEMPERATURE_MAX
    return max(TEMPERATURE_MIN, min(TEMPERATURE_MAX, numerator // divisor - offset))


def read_constants(path=CONSTANTS):
    """Return (slope, offset) from the back-end's constants header."""
    values = {}
    with open(path, encoding="utf-8") as header:
        for number, line in enumerate(header, 1):
            match = DEFINE.match(line.strip())
            if not match or match.group(1) not in NAMES:
                continue
            name, value = match.group(1), match.group(2) or ""
            if not NUMBER.fullmatch(value):
                raise ValueError(f"{path}:{number}: {name} is not an integer: {line.strip()}")
            if name in values:
                raise ValueError(f"{path}:{number}: {name} is defined twice")
            values[name] = int(value)

    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ValueError(f"{path}: no {' or '.join(missing)}")
    if values["HIMTHERM_SLOPE"] <= 0:
        raise ValueError(f"{path}: HIMTHERM_SLOPE must be positive")
    return values["HIMTHERM_SLOPE"], values["HIMTHERM_OFFSET"]
