"""Trim codes as frames of the on-chip trim register."""

from numbers import Integral

from .procedure import FULL_SCALE

SEL = 0x80
GAIN = 0x40
SIGN = 0x20


def word(code, gain=0):
    """The register word that selects the register and holds a signed code and a range."""
    if isinstance(code, bool) or not isinstance(code, Integral):
        raise ValueError(f"code must be a whole number, not {code!r}")
    if not -FULL_SCALE <= code <= FULL_SCALE:
        raise ValueError(f"code {code} is outside -{FULL_SCALE} to +{FULL_SCALE}")
    if gain not in (0, 1) or isinstance(gain, bool):
        raise ValueError(f"gain must be 0 or 1, not {gain!r}")

    # sign 0 raises out, so a positive code keeps it clear
    value = SEL | abs(code)
    if code < 0:
        value |= SIGN
    if gain:
        value |= GAIN
    return value


def frame(code, gain=0):
    """The eight sdi bits of that word, MSB first."""
    value = word(code, gain)
    return [(value >> bit) & 1 for bit in range(7, -1, -1)]


def decode(bits):
    """sel, gain and signed code from eight bits read back on sdo, MSB first."""
    bits = list(bits)
    if len(bits) != 8 or any(bit not in (0, 1) or isinstance(bit, bool) for bit in bits):
        raise ValueError(f"a readback is eight bits of 0 or 1, not {bits!r}")
    value = 0
    for bit in bits:
        value = (value << 1) | bit
    magnitude = value & FULL_SCALE
    code = -magnitude if value & SIGN else magnitude
    return bool(value & SEL), (value >> 6) & 1, code


def through_register(write, measure, gain=0):
    """A read function for trim() that applies each code by a register frame.

    write takes the eight bits of a frame and sends them on sdi; measure returns
    out - ref in volts once the channel has settled.
    """
    def read(code):
        write(frame(code, gain))
        return measure()

    return read
