"""Numbers read from simulator logs and tables."""
import math
import re


def number(text, what, error=ValueError):
    """The finite value of text, or error naming what was read."""
    try:
        value = float(text)
    except ValueError:
        raise error(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise error(f"{what} is not finite: {text!r}")
    return value


def printed(text, names, error=ValueError):
    """Values printed once each as `name = number`; a name printed twice or not at all fails."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([a-z_]+)\s*=\s*(\S+)\s*$", line)
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        if name in found:
            raise error(f"{name} printed twice")
        found[name] = number(match.group(2), name, error)
    missing = [name for name in names if name not in found]
    if missing:
        raise error(f"no {', '.join(missing)} printed")
    return found
