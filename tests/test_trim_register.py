import pytest

from trim import TrimError, decode, frame, through_register, trim, word


@pytest.mark.parametrize("code, gain, expected", [
    (0, 0, 0x80),
    (5, 0, 0x85),
    (-5, 0, 0xA5),
    (16, 1, 0xD0),
    (-31, 1, 0xFF),
    (31, 0, 0x9F),
])
def test_known_words(code, gain, expected):
    assert word(code, gain) == expected


def test_frame_is_msb_first():
    assert frame(-5) == [1, 0, 1, 0, 0, 1, 0, 1]
    assert frame(2) == [1, 0, 0, 0, 0, 0, 1, 0]


@pytest.mark.parametrize("code", [-31, -16, -1, 0, 1, 2, 17, 31])
@pytest.mark.parametrize("gain", [0, 1])
def test_readback_decodes_what_was_written(code, gain):
    assert decode(frame(code, gain)) == (True, gain, code)


@pytest.mark.parametrize("code", [32, -32, 1.5, "3", None, True])
def test_bad_codes_are_refused(code):
    with pytest.raises(ValueError):
        word(code)


@pytest.mark.parametrize("bits", [[1, 0, 1], [1, 0, 1, 0, 0, 1, 0, 1, 0], [1, 0, 2, 0, 0, 1, 0, 1], [1, 0, None, 0, 0, 1, 0, 1]])
def test_garbled_readbacks_are_refused(bits):
    with pytest.raises(ValueError):
        decode(bits)


class Part:
    """A channel behind its register: offset plus the code's steps, in volts."""

    def __init__(self, offset_v, step_v=0.44e-3):
        self.offset_v = offset_v
        self.step_v = step_v
        self.frames = []

    def write(self, bits):
        self.frames.append(list(bits))
        value = int("".join(str(bit) for bit in bits), 2)
        assert value & 0x80, "the register must be selected"
        magnitude = value & 0x1F
        self.code = -magnitude if value & 0x20 else magnitude

    def measure(self):
        return self.offset_v + self.code * self.step_v


@pytest.mark.parametrize("offset_v, expected", [(1.30e-3, -3), (-1.30e-3, 3), (4.0e-3, -9)])
def test_trim_through_the_register(offset_v, expected):
    part = Part(offset_v)
    result = trim(through_register(part.write, part.measure))
    assert result.passed
    assert result.code == expected
    assert all(len(bits) == 8 for bits in part.frames)


def test_missing_reading_through_the_register_fails():
    part = Part(1.30e-3)
    with pytest.raises(TrimError):
        trim(through_register(part.write, lambda: None))
