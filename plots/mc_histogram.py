# Histograms of the mismatch Monte Carlo: python3 plots/mc_histogram.py build/mc [BLOCK]
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.ticker import MaxNLocator

FIGURES = {
    "on_time": "clamp on-time after a 10 ns step (us)",
    "threshold": "switching threshold of the timer input (V)",
}


def read_values(path):
    lines = path.read_text().split("\n")
    if lines[0].split("\t") != ["sample", "seed", "value"]:
        sys.exit(f"mc_histogram: {path} does not start with sample, seed, value")
    values = [float(line.split("\t")[2]) for line in lines[1:] if line]
    if not values:
        sys.exit(f"mc_histogram: {path} holds no samples")
    return values


def histogram(values, label, path, dpi, block="clamp_1v2"):
    figure, axes = plt.subplots(figsize=(6, 4))
    axes.hist(values, bins="auto", color="tab:blue", edgecolor="white")
    axes.set_xlabel(label)
    axes.set_ylabel("samples")
    axes.yaxis.set_major_locator(MaxNLocator(integer=True))
    axes.set_title(f"{block}, tt 27 C, mismatch, {len(values)} samples")
    figure.tight_layout()
    figure.savefig(path, dpi=dpi)
    plt.close(figure)
    print(f"mc_histogram: {path}")


def main(folder, block):
    for name, label in FIGURES.items():
        histogram(read_values(folder / f"{name}.tsv"), label, folder / f"{name}.png", 120, block)


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        sys.exit("usage: python3 plots/mc_histogram.py MC_FOLDER [BLOCK]")
    main(Path(sys.argv[1]), sys.argv[2] if len(sys.argv) == 3 else "clamp_1v2")
