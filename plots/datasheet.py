# Plots of a block's datasheet: python3 plots/datasheet.py BLOCK DATASHEET_FOLDER MC_FOLDER OUT_FOLDER
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

import mc_histogram

DPI = 100
HISTOGRAMS = {
    "on_time": "on_time_mismatch",
    "threshold": "trip_mismatch",
}


def fail(message):
    sys.exit(f"datasheet plots: {message}")


def read_figures(path):
    if not path.is_file():
        fail(f"no {path}")
    figures = {}
    for line in path.read_text().splitlines():
        fields = line.split("\t")
        if len(fields) != 2:
            fail(f"{path}: garbled line '{line}'")
        figures[fields[0]] = fields[1].split()
    return figures


# Columns of a wrdata file written with wr_singlescale and wr_vecnames
def read_waveform(path, names):
    if not path.is_file():
        fail(f"no {path}")
    lines = path.read_text().splitlines()
    header = lines[0].split()
    for name in names:
        if name not in header:
            fail(f"{path} has no column {name}")
    rows = [[float(word) for word in line.split()] for line in lines[1:] if line.strip()]
    if len(rows) < 2:
        fail(f"{path} holds no waveform")
    return {name: [row[header.index(name)] for row in rows] for name in ["time"] + names}


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, pil_kwargs={"optimize": True})
    plt.close(figure)
    print(f"datasheet plots: {path}")


def hbm(folder, out):
    figure, axes = plt.subplots(2, 2, figsize=(8, 5.5), sharex=True)
    for column, wave in enumerate(["hbm_2kv", "hbm_4kv"]):
        run = folder / "run" / wave
        figures = read_figures(run / "figures.tsv")
        for edge, name in zip(figures["edge_uh"], figures["files"]):
            data = read_waveform(run / name, ["v(vdd)", "i(Lhbm)"])
            time = [t * 1e9 for t in data["time"]]
            axes[0][column].plot(time, data["v(vdd)"], label=f"{edge} uH")
            axes[1][column].plot(time, data["i(Lhbm)"], label=f"{edge} uH")
        limit = float(figures["limit"][0])
        axes[0][column].axhline(limit, color="tab:red", linestyle="--", linewidth=1, label=f"limit {limit:g} V")
        axes[0][column].set_title(f"{figures['hbm_kv'][0]} kV at {figures['corner'][0]}")
        axes[0][column].set_ylabel("VDD (V)")
        axes[1][column].set_ylabel("current into VDD (A)")
        axes[1][column].set_xlabel("time (ns)")
        axes[1][column].set_xscale("log")
        axes[1][column].set_xlim(0.01, 1000)
        for row in axes:
            row[column].grid(True, which="major", alpha=0.3)
            row[column].legend(fontsize=8)
    save(figure, out / "hbm.png")


def step(folder, out):
    run = folder / "run" / "step"
    figures = read_figures(run / "figures.tsv")
    data = read_waveform(run / figures["files"][0], ["v(vdd)", "v(xdut.timer)", "v(xdut.gate)"])
    time = [t * 1e6 for t in data["time"]]
    figure, axes = plt.subplots(figsize=(7, 4))
    axes.plot(time, data["v(vdd)"], label="VDD")
    axes.plot(time, data["v(xdut.timer)"], label="timer")
    axes.plot(time, data["v(xdut.gate)"], label="gate")
    half = data["v(vdd)"][-1] / 2
    above = [t for t, v in zip(time, data["v(xdut.gate)"]) if v > half]
    on_time = float(figures["on_time_us"][0])
    if above:
        axes.axvspan(above[0], above[-1], color="tab:green", alpha=0.12)
        axes.annotate(f"on-time {on_time:.3g} us (gate above VDD/2)", xy=(above[0], half),
                      xytext=(above[0] + 0.05 * time[-1], half * 1.15), fontsize=9)
    axes.axhline(half, color="grey", linestyle=":", linewidth=1)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("V")
    axes.set_title(f"supply step at {figures['corner'][0]}, extracted block")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, loc="center right")
    save(figure, out / "step.png")


def ramp(folder, out):
    run = folder / "run" / "ramp"
    figures = read_figures(run / "figures.tsv")
    data = read_waveform(run / figures["files"][0], ["v(vdd)", "i(Vdd)"])
    time = [t * 1e6 for t in data["time"]]
    supply = [-i * 1e6 for i in data["i(Vdd)"]]
    figure, axes = plt.subplots(figsize=(7, 4))
    axes.plot(time, supply, color="tab:blue", label="supply current")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("supply current (uA)")
    peak = float(figures["clamp_peak_ma"][0]) * 1e3
    at = time[supply.index(max(supply))]
    axes.axhline(peak, color="tab:blue", linestyle=":", linewidth=1)
    axes.annotate(f"peak {peak:.3g} uA", xy=(at, peak), xytext=(at + 0.04 * time[-1], peak * 1.02), fontsize=9)
    axes.set_ylim(top=peak * 1.15)
    other = axes.twinx()
    other.plot(time, data["v(vdd)"], color="tab:orange", label="VDD")
    other.set_ylabel("VDD (V)")
    axes.set_title(f"power-up ramp at {figures['corner'][0]}, extracted block")
    axes.grid(True, alpha=0.3)
    lines = axes.get_lines()[:1] + other.get_lines()
    axes.legend(lines, [line.get_label() for line in lines], fontsize=8, loc="center right")
    save(figure, out / "ramp.png")


def standby(folder, out):
    path = folder / "standby.tsv"
    if not path.is_file():
        fail(f"no {path}")
    lines = path.read_text().splitlines()
    if lines[0].split("\t") != ["process", "temp", "value", "corners"]:
        fail(f"{path} does not start with process, temp, value, corners")
    series = {}
    for line in lines[1:]:
        process, temp, value, corners = line.split("\t")
        series.setdefault((process, corners), []).append((float(temp), float(value)))
    figures = read_figures(folder / "plot.tsv")
    unit = figures["standby_unit"][0]
    figure, axes = plt.subplots(figsize=(7, 4))
    for (process, corners), points in series.items():
        axes.plot([p[0] for p in points], [p[1] for p in points], marker="o",
                  label=f"{process} ({corners.replace(',', ', ')})")
    limit = float(figures["standby_limit"][0])
    axes.axhline(limit, color="tab:red", linestyle="--", linewidth=1, label=f"limit {limit:g} {unit}")
    axes.set_yscale("log")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel(f"standby current ({unit})")
    axes.set_title("standby current, extracted block, worst over the corners of each process")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, out / "standby.png")


def histograms(block, mc, out):
    for name, target in HISTOGRAMS.items():
        path = mc / f"{name}.tsv"
        if not path.is_file():
            fail(f"no {path}")
        mc_histogram.histogram(mc_histogram.read_values(path), mc_histogram.FIGURES[name],
                               out / f"{target}.png", DPI, block)


def main(block, folder, mc, out):
    out.mkdir(parents=True, exist_ok=True)
    hbm(folder, out)
    step(folder, out)
    ramp(folder, out)
    standby(folder, out)
    histograms(block, mc, out)


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit("usage: python3 plots/datasheet.py BLOCK DATASHEET_FOLDER MC_FOLDER OUT_FOLDER")
    main(sys.argv[1], Path(sys.argv[2]), Path(sys.argv[3]), Path(sys.argv[4]))
