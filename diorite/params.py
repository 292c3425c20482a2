# ------------------------------------------------------------------------------
# params.py    kit-form parameter strings, parsed and named
# ------------------------------------------------------------------------------
"""Parameters arrive as strings in the kit's PCell form (w="2u", nf="16").

Lengths become integers in nm. A value that is missing, garbled or out of
range raises ParameterError, whose text names the cell and the parameter.
"""

import re
from decimal import Decimal, InvalidOperation

from . import pdk

_LENGTH = re.compile(r"^((?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(u|n)?$")
_COUNT = re.compile(r"^[0-9]+$")
_SPICE_VALUE = re.compile(r"^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(f|p|n|u|m|k|meg)?$")
_SPICE_SCALE = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
_SCALE_NM = {"u": Decimal(1000), "n": Decimal(1), None: Decimal(10) ** 9}


class ParameterError(ValueError):
    pass


def _text(cell, name, value):
    if value is None:
        raise ParameterError(f"{cell}: parameter {name} is missing")
    if not isinstance(value, str):
        raise ParameterError(f"{cell}: parameter {name} = {value!r} must be a string in the kit's form")
    return value.strip()


def length(cell, name, value, least_nm, most_nm, step_nm=pdk.GRID):
    """A length such as "2u", "0.13u" or "130n", in nm."""
    text = _text(cell, name, value)
    match = _LENGTH.match(text)
    if not match:
        raise ParameterError(f"{cell}: parameter {name} = {value!r} is not a length such as '2u' or '130n'")
    try:
        nm = Decimal(match.group(1)) * _SCALE_NM[match.group(2)]
    except (InvalidOperation, ArithmeticError):
        raise ParameterError(f"{cell}: parameter {name} = {value!r} is not a number") from None
    if nm != nm.to_integral_value() or int(nm) % step_nm:
        raise ParameterError(f"{cell}: parameter {name} = {value!r} is not a multiple of {step_nm} nm")
    return _within(cell, name, value, int(nm), least_nm, most_nm, name_length)


def count(cell, name, value, least, most):
    """A whole number such as "16"."""
    text = _text(cell, name, value)
    if not _COUNT.match(text):
        raise ParameterError(f"{cell}: parameter {name} = {value!r} is not a whole number")
    return _within(cell, name, value, int(text), least, most, str)


def spice_value(text):
    """A SPICE number such as '6.48n', '-2e-3' or '1.5meg', or None if it is not one."""
    match = _SPICE_VALUE.match(text.strip().lower())
    if not match:
        return None
    return float(match[1]) * _SPICE_SCALE[match[2]]


def _within(cell, name, value, number, least, most, shown):
    if number < least:
        raise ParameterError(f"{cell}: parameter {name} = {value!r} is below the least value {shown(least)}")
    if number > most:
        raise ParameterError(f"{cell}: parameter {name} = {value!r} is above the greatest value {shown(most)}")
    return number


def choice(cell, name, value, choices):
    text = _text(cell, name, value)
    if text not in choices:
        raise ParameterError(f"{cell}: parameter {name} = {value!r} is not one of {', '.join(choices)}")
    return text


def flag(cell, name, value):
    return choice(cell, name, value, ("1", "0")) == "1"


def unknown(cell, given, known):
    extra = sorted(set(given) - set(known))
    if extra:
        raise ParameterError(f"{cell}: unknown parameter {', '.join(extra)}")


# ------------------------------------------------------------------------------
# Naming
# ------------------------------------------------------------------------------

def same_name(generator, name):
    """A name in another spelling would build a cell unlike its file's name."""
    if generator.name != name:
        raise ParameterError(f"{name} is spelt {generator.name} in this library")
    return generator


def name_length(nm):
    """2000 -> '2u', 130 -> '130n': whole um where exact, else nm."""
    return f"{nm // 1000}u" if nm % 1000 == 0 else f"{nm}n"


def spice_length(nm):
    """2000 -> '2u', 130 -> '0.13u', for netlists."""
    text = f"{Decimal(nm) / Decimal(1000):f}"
    if "." in text:
        text = text.rstrip("0").rstrip(".")
    return text + "u"
