"""JiaSurroundRow model and measurement helpers: the 16-node diffusor ladder,
the space-constant fit, ngspice raw-file reading and a profile plot."""

from .fit import FitError, FitResult, fit_space_constant, fitted_profile, tracking_error
from .ladder import (NODES, alpha_for_space_constant, decay_ratio, outputs, solve,
                     space_constant)
from .profile_plot import plot_profile
from .rawfile import Plot, RawFileError, last_plot, read_raw, vector

__all__ = ["NODES", "decay_ratio", "space_constant", "alpha_for_space_constant",
           "solve", "outputs", "FitError", "FitResult", "fit_space_constant",
           "fitted_profile", "tracking_error", "Plot", "RawFileError", "read_raw",
           "last_plot", "vector", "plot_profile"]
