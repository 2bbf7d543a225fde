# ---------------------------------------------------------------------------------------------
# __init__.py: the sopifn measurement package
# ---------------------------------------------------------------------------------------------
"""sopifn measurement code: ngspice output, spike rates, linearity, dead time and the trim search.

Modules:
    spice   read_wrdata, parse_figures (ngspice wrdata files and logs)
    rates   edge_times, rate_hz and the figures built from rates
    trim    trim_search, vthr_table
Every function raises MeasureError (never returns a zero or a NaN) when its input cannot give
a trustworthy figure.
"""
from .errors import MeasureError

__all__ = ["MeasureError"]
