class MeasureError(Exception):
    """A figure that cannot be decided from the traces."""


class FormatError(MeasureError):
    """An input file that is missing or does not parse."""
