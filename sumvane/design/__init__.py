# Stage design

from .common import DesignError, Levels, bias_lines, levels
from .equations import Equations, size_stage
from .mismatch import MismatchError
from .procedure import Design, Prediction, design, predict, rebuild, start
from .report import render, render_mismatch, write_mismatch, write_report
from .sizes import SizesError
from .transfer import Measurement, measure

__all__ = ["Design", "DesignError", "Equations", "Levels", "Measurement", "MismatchError", "Prediction",
           "SizesError", "bias_lines", "design", "levels", "measure", "predict", "rebuild", "render",
           "render_mismatch", "size_stage", "start", "write_mismatch", "write_report"]
