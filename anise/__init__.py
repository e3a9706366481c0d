"""Measurements for the anise-downmix post scripts."""

from anise.errors import MeasurementError

__all__ = ["MeasurementError"]
