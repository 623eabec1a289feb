import math
import os
import re
import sys
from pathlib import Path

SLICERS = ("ep", "em", "op", "om", "err")
MID_CODE = 32
SWEEP_LEVELS = 7  # stair_first to stair_last in the deck
TRIM_STEP_MV = 1.5  # the trim's design step at the slicer input
LINE = re.compile(r"^\s*([a-z]\w*)\s*=(.*)$")


class OffsetError(ValueError):
    pass


# LOG

def values(text):
    """The deck's 'name = number' lines. A name printed twice, or a value that is empty or not a finite number, is an
    error, because the deck prints every observation once and ngspice prints no other line of this form."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        name, word = match[1], match[2].strip()
        try:
            number = float(word)
        except ValueError:
            raise OffsetError(f"{name} = {word} is not a number") from None
        if not math.isfinite(number):
            raise OffsetError(f"{name} = {word} is not finite")
        if name in found:
            raise OffsetError(f"{name} is printed twice")
        found[name] = number
    return found


def need(found, name):
    if name not in found:
        raise OffsetError(f"the log has no line '{name} = number'")
    return found[name]


def decision(found, name):
    value = need(found, name)
    if value not in (0.0, 1.0):
        raise OffsetError(f"{name} = {value:g} is not a decision")
    return int(value)


# THRESHOLDS

def sweep(found):
    """The sweep levels in mV at the slicer input, ascending, and each slicer's decision at every level."""
    indices = sorted(int(match[1]) for name in found if (match := re.fullmatch(r"sweep(\d+)_mv", name)))
    if indices != list(range(SWEEP_LEVELS)):
        raise OffsetError(f"the sweep levels are numbered {indices}, not 0 to {SWEEP_LEVELS - 1}")
    levels = [need(found, f"sweep{index}_mv") for index in indices]
    if any(high <= low for low, high in zip(levels, levels[1:])):
        raise OffsetError(f"the sweep levels {levels} do not rise")
    decisions = {slicer: [decision(found, f"sweep{index}_{slicer}") for index in indices] for slicer in SLICERS}
    return levels, decisions


def bracket(levels, decisions):
    """(low, high] in mV around the threshold, from a rising sweep: the last level that decides 0 and the next
    level. None when the sweep does not decide 0 at its lowest level and 1 at its highest."""
    if decisions[0] != 0 or decisions[-1] != 1:
        return None
    last_zero = max(index for index, value in enumerate(decisions) if value == 0)
    return levels[last_zero], levels[last_zero + 1]


def thresholds(found):
    """Each slicer's final code and the bracket of its threshold at that code, from the sweep or else from the
    fallback search."""
    levels, decisions = sweep(found)
    result = {}
    for slicer in SLICERS:
        code = need(found, f"final_{slicer}_code")
        if code != int(code) or not 0 <= code < 64:
            raise OffsetError(f"final_{slicer}_code = {code:g} is not a 6-bit code")
        low_name, high_name = f"fallback_{slicer}_low_mv", f"fallback_{slicer}_high_mv"
        if low_name in found or high_name in found:
            low, high = need(found, low_name), need(found, high_name)
        else:
            found_bracket = bracket(levels, decisions[slicer])
            if found_bracket is None:
                raise OffsetError(f"slicer {slicer} is not bracketed by the sweep and has no fallback search")
            low, high = found_bracket
        if high <= low:
            raise OffsetError(f"slicer {slicer}: threshold bracket ({low:g}, {high:g}] is empty")
        result[slicer] = {"code": int(code), "low": low, "high": high}
    return result


# FIGURES

def residual_mv(low, high):
    """Largest magnitude the threshold can have inside (low, high]."""
    return max(abs(low), abs(high))


def untrimmed_mv(code, low, high, step_mv=TRIM_STEP_MV):
    """Threshold at code 100000: the middle of the bracket at the final code, moved back by the code distance.
    A higher code lowers the threshold, so T(32) = T(code) + (code - 32) step."""
    return abs((low + high) / 2 + (code - MID_CODE) * step_mv)


def figures(found):
    # A gain of the wrong sign or scale turns the staircase round or stretches it, so the brackets would be wrong.
    gain = need(found, "sweep_gain")
    if not 0.01 < gain < 0.1:
        raise OffsetError(f"sweep_gain = {gain:g} lies outside 0.01 to 0.1")
    per_slicer = thresholds(found)
    rows = {slicer: {"residual_mv": residual_mv(item["low"], item["high"]),
                     "untrimmed_mv": untrimmed_mv(item["code"], item["low"], item["high"])}
            for slicer, item in per_slicer.items()}
    worst = {name: max(row[name] for row in rows.values()) for name in ("residual_mv", "untrimmed_mv")}
    return rows, {"trimmed_mv": worst["residual_mv"], "untrimmed_mv": worst["untrimmed_mv"]}


def main(folder):
    log = Path(folder) / "run.log"
    if not log.exists():
        raise OffsetError(f"{log} is missing")
    rows, worst = figures(values(log.read_text(errors="replace")))
    for slicer, row in rows.items():
        print(f"residual_{slicer}_mv = {row['residual_mv']:.3f}")
        print(f"untrimmed_{slicer}_mv = {row['untrimmed_mv']:.3f}")
    print(f"trimmed_mv = {worst['trimmed_mv']:.3f}")
    print(f"untrimmed_mv = {worst['untrimmed_mv']:.3f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except OffsetError as error:
        sys.exit(f"offset: {error}")
