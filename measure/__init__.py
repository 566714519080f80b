"""Modulator output measurement"""

from .edges import (
    DutySummary,
    MeasureError,
    Periods,
    count_edges,
    crossings,
    measure,
    read_values,
    read_vectors,
    read_wrdata,
    select,
    summarize,
    whole_periods,
)
from .simlog import check_operating_point
from .sine import SineFit, fit_sine, fit_sine_uniform
