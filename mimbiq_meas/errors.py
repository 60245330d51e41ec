"""Measurement errors"""


class MeasurementError(ValueError):
    pass
