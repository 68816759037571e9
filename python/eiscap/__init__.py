"""Measurement arithmetic shared by the Eiscap benches and the trim procedure."""

from .linearity import (
    CodeDensity,
    EndpointError,
    density_linearity,
    endpoint_error,
    endpoint_line,
    histogram_linearity,
    inl_endpoint,
    segment_error,
)
from .ngspice import read_figures, read_table

__all__ = [
    "CodeDensity",
    "EndpointError",
    "density_linearity",
    "endpoint_error",
    "endpoint_line",
    "histogram_linearity",
    "inl_endpoint",
    "read_figures",
    "read_table",
    "segment_error",
]
