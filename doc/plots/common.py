import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402

WIDTH_IN = 6.4
DPI = 100


def figure(rows=1, height_in=4.0, share=True):
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3, "lines.linewidth": 1.0})
    figure, axes = plt.subplots(rows, 1, figsize=(WIDTH_IN, height_in), sharex=share, squeeze=False)
    return figure, axes[:, 0]


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
