"""Measurement arithmetic shared by the Eiscap benches and the trim procedure."""

from .linearity import (
    EndpointError,
    endpoint_error,
    endpoint_line,
    inl_endpoint,
    segment_error,
)
from .ngspice import read_figures, read_table

__all__ = [
    "EndpointError",
    "endpoint_error",
    "endpoint_line",
    "inl_endpoint",
    "read_figures",
    "read_table",
    "segment_error",
]
