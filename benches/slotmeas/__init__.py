"""slot-tune's own measurements: the figures that the benches hand to the sign-off.

Each function takes plain numbers or arrays and raises MeasurementError when its input is
missing, garbled or cannot give a meaningful figure; none of them returns a default in place
of a figure that could not be measured.
"""


class MeasurementError(ValueError):
    """An input that cannot give the figure asked for."""
