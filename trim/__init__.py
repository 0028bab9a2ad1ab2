"""Production trim of the sadmpd input offset."""

from .procedure import LIMIT_V, TrimError, TrimResult, trim

__all__ = ["LIMIT_V", "TrimError", "TrimResult", "trim"]
