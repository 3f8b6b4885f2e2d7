# Stack current against the top share of stack_clamp_3v3: python3 plots/stack_sweep.py PLOT_TSV OUT_PNG
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

COLUMNS = ["source", "corner", "share", "current_a"]
SOURCES = {
    "sweep": {"label": "sweep", "style": "-", "marker": "o"},
    "engine": {"label": "tables", "style": "--", "marker": None},
}


def fail(message):
    sys.exit(f"stack_sweep: {message}")


def read_points(path):
    if not path.is_file():
        fail(f"no {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split("\t") != COLUMNS:
        fail(f"{path} does not start with {', '.join(COLUMNS)}")
    series = {}
    title = None
    for number, line in enumerate(lines[1:], start=2):
        if line.startswith("# "):
            title = line[2:]
            continue
        fields = line.split("\t")
        if len(fields) != len(COLUMNS) or fields[0] not in SOURCES:
            fail(f"{path} line {number}: garbled line '{line}'")
        try:
            share, current = float(fields[2]), float(fields[3])
        except ValueError:
            fail(f"{path} line {number}: share or current is no number in '{line}'")
        series.setdefault((fields[0], fields[1]), []).append((share, current))
    if not series:
        fail(f"{path} holds no points")
    if title is None:
        fail(f"{path} has no title line")
    return title, series


def main(source, target):
    title, series = read_points(Path(source))
    corners = []
    for _, corner in series:
        if corner not in corners:
            corners.append(corner)
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    figure, axes = plt.subplots(figsize=(7, 4.5))
    for index, corner in enumerate(corners):
        for name, look in SOURCES.items():
            points = series.get((name, corner))
            if not points:
                fail(f"no {name} points at {corner}")
            shares = [share for share, _ in points]
            currents = [current for _, current in points]
            axes.plot(shares, currents, look["style"], marker=look["marker"], markersize=4,
                      color=colours[index % len(colours)], label=f"{corner}, {look['label']}")
    axes.set_xlabel("top device's share of the total width")
    axes.set_ylabel("stack current (A)")
    axes.set_title(title, fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=100)
    plt.close(figure)
    print(f"stack_sweep: {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 plots/stack_sweep.py PLOT_TSV OUT_PNG")
    main(sys.argv[1], sys.argv[2])
