"""Units shared by the circuit generators."""

import hdl21 as h


def micro(value_um):
    """A length in um as an Hdl21 prefixed number, rounded to 1 nm."""
    return h.Prefixed(number=h.prefix.Decimal(str(round(value_um, 3))), prefix=h.Prefix.MICRO)
