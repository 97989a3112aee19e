class MeasurementError(Exception):
    """An input that is missing, unreadable, garbled or incomplete."""
