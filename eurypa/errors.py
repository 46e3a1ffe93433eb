"""Measurement errors"""


class MeasurementError(ValueError):
    """A figure cannot be taken from the input that was given."""
