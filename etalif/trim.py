import argparse
import math
import numbers
import sys

CLOCK_HZ = 16.368e6
WINDOW_CYCLES = 256
WINDOW_SECONDS = WINDOW_CYCLES / CLOCK_HZ   # 15.64 us
FULL_SCALE = 511
COUNT_RANGE = (75, 165)

RHO = 0.848             # normal-mode edge over oscillation frequency, code 7, typical corner, extracted L2 core
TARGET_HZ = 3.0e6
SLICE_EXPONENT = 1.108   # edge against enabled units, fitted over codes 0 to 15 at tt, extracted L2 core
CORE_UNITS = 25
NOMINAL_UNITS = 32      # code 7
CODES = range(16)


class TrimError(ValueError):
    """The read-back cannot give a trim code."""


# READ-BACK CHECKS
def as_count(value):
    """The counter read-back as an int, or TrimError if it is garbled or impossible."""
    if isinstance(value, str) and value.strip().isdigit():
        value = int(value)
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise TrimError("count %r is not a number" % (value,))
    if not math.isfinite(value) or value != int(value):
        raise TrimError("count %r is not an integer" % (value,))
    count = int(value)
    if count < 0:
        raise TrimError("count %d is negative" % count)
    if count > FULL_SCALE:
        raise TrimError("count %d is above the counter's full scale of %d" % (count, FULL_SCALE))
    return count


def as_flag(name, value):
    if isinstance(value, str) and value.strip() in ("0", "1"):
        value = int(value)
    if isinstance(value, numbers.Integral) and value in (0, 1):
        return bool(value)
    raise TrimError("%s flag %r is neither 0 nor 1" % (name, value))


# SLICE LAW
def count_hz(count):
    """Oscillation frequency in Hz from a count of both its edges over the window."""
    return as_count(count) / (2 * WINDOW_SECONDS)


def predict_edge(count):
    """Normal-mode -3 dB edge at code 7 in Hz, from a count of both oscillation edges."""
    return RHO * count_hz(count)


def edge_at(edge7, code):
    """Edge in Hz at `code`, given the edge at code 7."""
    if isinstance(code, bool) or not isinstance(code, numbers.Integral) or code not in CODES:
        raise TrimError("code %r is not in 0..15" % (code,))
    if isinstance(edge7, bool) or not isinstance(edge7, numbers.Real) or not math.isfinite(edge7) or edge7 <= 0:
        raise TrimError("edge %r is not a positive frequency" % (edge7,))
    return edge7 * ((CORE_UNITS + code) / NOMINAL_UNITS) ** SLICE_EXPONENT


def nearest_code(edge7):
    """Code whose edge lies nearest the target, given the edge at code 7."""
    return min(CODES, key=lambda code: abs(edge_at(edge7, code) - TARGET_HZ))


def pick_code(count, done=True, overflow=False, fail=False):
    """Trim code 0..15 from a finished test-mode measurement."""
    count = as_count(count)
    if not as_flag("done", done):
        raise TrimError("the measurement did not finish (done is low)")
    if as_flag("fail", fail):
        raise TrimError("the oscillation never became valid (fail is set)")
    if as_flag("overflow", overflow):
        raise TrimError("the counter overflowed (count %d)" % count)
    low, high = COUNT_RANGE
    if not low <= count <= high:
        raise TrimError("count %d is outside %d..%d, so the oscillator is dead or off its range" % (count, low, high))
    return nearest_code(predict_edge(count))


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m etalif.trim", description="Trim code from a test-mode count.")
    parser.add_argument("count")
    parser.add_argument("--done", default="1")
    parser.add_argument("--overflow", default="0")
    parser.add_argument("--fail", default="0")
    arguments = parser.parse_args(argv)
    try:
        code = pick_code(arguments.count, arguments.done, arguments.overflow, arguments.fail)
    except TrimError as error:
        print("trim: %s" % error, file=sys.stderr)
        return 1
    print(code)
    return 0


if __name__ == "__main__":
    sys.exit(main())
