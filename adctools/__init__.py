"""Measurement and bench code of the cyclic ADC's transistor benches."""


class MeasurementError(Exception):
    """A measurement that can't be made from what it was given."""
