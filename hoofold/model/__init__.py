"""Python model of the converter: offsets, trim, folder and ring curves, comparators and hold."""

from .converter import (ModelError, convert, crossings_mv, draw, held_sine, linearity, linearity_yield, ring_slopes,
                        search, sine_record, spectrum, transitions_mv)
from .parameters import ParameterError, check, ideal_parameters, load, ring_weights_from_lengths, save

__all__ = ["ModelError", "ParameterError", "check", "convert", "crossings_mv", "draw", "held_sine", "ideal_parameters",
           "linearity", "linearity_yield", "load", "ring_slopes", "ring_weights_from_lengths", "save", "search",
           "sine_record", "spectrum", "transitions_mv"]
