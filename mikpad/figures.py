"""Numbers read from simulator logs and tables."""
import math


def number(text, what, error=ValueError):
    """The finite value of text, or error naming what was read."""
    try:
        value = float(text)
    except ValueError:
        raise error(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise error(f"{what} is not finite: {text!r}")
    return value
