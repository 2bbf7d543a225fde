# ---------------------------------------------------------------------------------------------
# errors.py: the measurement error
# ---------------------------------------------------------------------------------------------
"""The one error every measurement raises: a figure that cannot be trusted is never a number."""


class MeasureError(Exception):
    """A measurement failed: missing or garbled simulator output, too few edges, an impossible rate.

    best: optional partial result a caller may still use (the trim search puts its best
    (code, gain, trace) here when the range cannot bracket the target).
    """

    def __init__(self, message, best=None):
        super().__init__(message)
        self.best = best
