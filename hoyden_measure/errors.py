"""Exception raised by every measurement in this package."""


class MeasurementError(Exception):
    """A waveform or figure that cannot be measured, or a result that cannot be trusted."""


class SettlingError(MeasurementError):
    """A staircase step whose supply current still moves over its measuring window."""
