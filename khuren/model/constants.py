# ==============================================================================
# constants.py: constants shared with the logic package
# ==============================================================================
import functools
import re
from dataclasses import dataclass
from pathlib import Path

PACKAGE = Path(__file__).resolve().parents[2] / "rtl" / "khuren_pkg.sv"
STATE_NAMES = ("StateReg", "StateBias", "StateDco", "StateBand", "StateAcquire",
               "StateNorm", "StateHopcal", "StateTrack", "StateFail")

_LITERAL = r"[-+]?\s*(?:\d+\s*)?'[sS]?[bBoOdDhH]\s*[0-9a-fA-F_xXzZ?]+|[-+]?\s*\d[\d_]*"
_RADIX = {"b": 2, "o": 8, "d": 10, "h": 16}


class ConstantsError(ValueError):
    pass


@dataclass(frozen=True)
class Constants:
    dither_sign: int
    lfsr_width: int
    lfsr_seed: int
    states: dict
    lfsr_track_seed: int


def _strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def literal(text):
    """Value of a SystemVerilog integer literal (1, -1, 15'h1, 4'sd7)."""
    text = re.sub(r"\s+", "", text)
    match = re.fullmatch(r"([-+]?)(?:(\d+)?'[sS]?([bBoOdDhH])([0-9a-fA-F_]+)|(\d[\d_]*))", text)
    if not match:
        raise ConstantsError(f"cannot read the literal {text!r}")
    sign, width, radix, digits, decimal = match.groups()
    if decimal is not None:
        value = int(decimal.replace("_", ""))
    else:
        try:
            value = int(digits.replace("_", ""), _RADIX[radix.lower()])
        except ValueError as error:
            raise ConstantsError(f"cannot read the literal {text!r}") from error
        if width is not None and value >= 2 ** int(width):
            raise ConstantsError(f"literal {text!r} does not fit its width")
    return -value if sign == "-" else value


def _value(text, name):
    # A name may be a localparam or an enum member, so any assignment that is
    # not a comparison counts, and a second differing definition is an error.
    pattern = rf"(?<![\w.$]){name}\s*=(?!=)\s*({_LITERAL})\s*(?=[;,}}\)])"
    found = {literal(match.group(1)) for match in re.finditer(pattern, text)}
    if not found:
        if re.search(rf"(?<![\w.$]){name}\s*=(?!=)", text):
            raise ConstantsError(f"{name} is assigned something other than an integer literal")
        raise ConstantsError(f"{name} is not defined in the package")
    if len(found) > 1:
        raise ConstantsError(f"{name} has more than one value: {sorted(found)}")
    return found.pop()


def load(path=PACKAGE):
    path = Path(path)
    if not path.is_file():
        raise ConstantsError(f"package {path} does not exist")
    text = _strip_comments(path.read_text())

    dither_sign = _value(text, "DitherSign")
    if dither_sign not in (-1, 1):
        raise ConstantsError(f"DitherSign must be 1 or -1, not {dither_sign}")
    lfsr_width = _value(text, "LfsrWidth")
    if lfsr_width < 3:
        raise ConstantsError(f"LfsrWidth {lfsr_width} is too short for a three-bit dither")
    lfsr_seed = _value(text, "LfsrSeed")
    if not 0 < lfsr_seed < 2 ** lfsr_width:
        raise ConstantsError(f"LfsrSeed {lfsr_seed} is zero or wider than {lfsr_width} bits")

    lfsr_track_seed = _value(text, "LfsrTrackSeed")
    if not 0 < lfsr_track_seed < 2 ** lfsr_width:
        raise ConstantsError(f"LfsrTrackSeed {lfsr_track_seed} is zero or wider than {lfsr_width} bits")

    states = {name: _value(text, name) for name in STATE_NAMES}
    if len(set(states.values())) != len(states):
        raise ConstantsError(f"state codes are not distinct: {states}")
    return Constants(dither_sign, lfsr_width, lfsr_seed, states, lfsr_track_seed)


@functools.lru_cache(maxsize=None)
def package():
    """Constants of rtl/khuren_pkg.sv, read once."""
    return load(PACKAGE)
