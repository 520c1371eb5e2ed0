"""A small PNG of a measured profile against its fitted ladder."""

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from .fit import fitted_profile


def plot_profile(outputs, inputs, fit, path_png, title):
    """Semilog plot of |Iv| = |inputs - outputs| per node with the fitted curve."""
    iv = np.abs(np.asarray(inputs, dtype=float) - np.asarray(outputs, dtype=float))
    nodes = np.arange(1, iv.size + 1)
    used = np.isin(nodes, fit.nodes_used)
    shown = iv > 0  # a log axis cannot show zero

    fig = Figure(figsize=(5, 3.2), dpi=100)
    FigureCanvasAgg(fig)
    ax = fig.add_subplot()
    ax.semilogy(nodes, fitted_profile(inputs, fit), "-", color="tab:blue",
                label=f"ladder, alpha {fit.alpha:.3g}, lambda {fit.space_constant:.3g}")
    ax.semilogy(nodes[used & shown], iv[used & shown], "o", color="tab:red",
                label="|Iv|, fitted nodes")
    ax.semilogy(nodes[~used & shown], iv[~used & shown], "o", mfc="none",
                color="tab:red", label="|Iv|, not used")
    ax.set_xlabel("node")
    ax.set_ylabel("vertical current (A)")
    ax.set_xticks(nodes)
    ax.set_title(title, fontsize=9)
    ax.legend(fontsize=7)
    ax.grid(True, which="both", alpha=0.3)
    fig.tight_layout()
    fig.savefig(path_png)
    return path_png
