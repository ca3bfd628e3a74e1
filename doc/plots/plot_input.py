"""Reading numbers for the datasheet's plot scripts."""

import math


class InputError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise InputError(f"{where}: {text} is not a finite number")
    return value
