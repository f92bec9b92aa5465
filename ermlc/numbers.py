"""Numbers read from tool reports and tables"""

import math


def finite(text, where, error=ValueError):
    """The float that text spells, or error when it is not a finite number."""
    try:
        value = float(text)
    except ValueError:
        raise error(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise error(f"{where}: '{text}' is not finite")
    return value
