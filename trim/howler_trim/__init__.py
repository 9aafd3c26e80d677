"""Production offset trim of the howler-rx IF output."""

from .measure import TrimError, read_wrdata, tone, window_mean, check_log
from .search import binary_search, drift_mv, pick_code, spare_pct

__all__ = ["TrimError", "read_wrdata", "tone", "window_mean", "check_log", "pick_code", "spare_pct", "drift_mv", "binary_search"]
