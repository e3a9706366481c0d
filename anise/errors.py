"""Error raised by every measurement in the package."""


class MeasurementError(Exception):
    """A figure could not be measured from the data given."""
