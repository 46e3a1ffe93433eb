"""eurypa measurement library"""

from eurypa.errors import MeasurementError

__all__ = ["MeasurementError"]
