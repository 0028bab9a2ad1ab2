"""Production trim of the sadmpd input offset."""

from .procedure import LIMIT_V, TrimError, TrimResult, trim
from .register import decode, frame, through_register, word

__all__ = ["LIMIT_V", "TrimError", "TrimResult", "decode", "frame", "through_register", "trim", "word"]
