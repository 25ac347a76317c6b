# Stage design

from .common import DesignError, Levels, bias_lines, levels
from .equations import Equations, size_stage
from .mismatch import MismatchError
from .procedure import Design, Prediction, design, predict
from .report import render, write_report
from .transfer import Measurement, measure

__all__ = ["Design", "DesignError", "Equations", "Levels", "Measurement", "MismatchError", "Prediction",
           "bias_lines", "design", "levels", "measure", "predict", "render", "size_stage", "write_report"]
