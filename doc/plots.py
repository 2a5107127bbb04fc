import csv
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CURVES = ROOT / "runs" / "curves"
PLOTS = ROOT / "doc" / "plots"

BAND_GHZ = (3.1, 4.8)
FIGURE_SIZE = (6.4, 4.2)  # inches at 100 dpi

# Typical is drawn bold and black, the process ends thinner: cold in blue, hot in red,
# slow solid and fast dashed
HELD_CORNERS = {
    "typical": ("black", "-"),
    "slow_cold": ("tab:blue", "-"),
    "slow_hot": ("tab:red", "-"),
    "fast_cold": ("tab:blue", "--"),
    "fast_hot": ("tab:red", "--"),
}
# Label, color of the mean and tint of the samples
CODE_CORNERS = {
    "slow_cold": ("ss (slow_cold)", "tab:blue", "#a8cde6"),
    "typical": ("tt (typical)", "black", "#b4b4b4"),
    "fast_hot": ("ff (fast_hot)", "tab:orange", "#fdbd85"),
}


# READING

def read_curve(name):
    """Columns of one recorded curve by name, and the figures in its header."""
    path = CURVES / name
    figures, lines = {}, []
    for line in path.read_text().splitlines():
        if line.startswith("#"):
            key, equals, value = line[1:].partition(" = ")
            if equals:
                figures[key.strip()] = float(value)
        elif line.strip():
            lines.append(line)
    rows = list(csv.DictReader(lines))
    if not rows:
        raise SystemExit(f"plots: {path} holds no data")
    return {column: [float(row[column]) for row in rows] for column in rows[0]}, figures


def read_codes(corner):
    """Gain at each trim code for every mismatch sample of one corner, from make codes."""
    path = ROOT / "runs" / f"codes_{corner}.csv"
    samples = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            figure = row["figure"]
            if figure.startswith("gain_c") and figure[6:8].isdigit():
                samples.setdefault(row["sample"], {})[int(figure[6:8])] = float(row["value"])
    if not samples:
        raise SystemExit(f"plots: {path} holds no trim code gains")
    for sample, gains in samples.items():
        if sorted(gains) != list(range(16)):
            raise SystemExit(f"plots: {path} lacks codes of {sample}")
    return [[gains[code] for code in range(16)] for gains in samples.values()]


# DRAWING

def new_figure(title, rows=1):
    figure, grid = plt.subplots(rows, 1, sharex=True, squeeze=False, figsize=FIGURE_SIZE, dpi=100)
    panels = [row[0] for row in grid]
    panels[0].set_title(title, fontsize=10)
    for axes in panels:
        axes.grid(True, which="major", color="0.85", linewidth=0.6)
        axes.grid(True, which="minor", color="0.93", linewidth=0.4)
    return figure, panels


def save(figure, name, sources):
    figure.text(0.01, 0.012, f"make datasheet, doc/plots.py, from {sources}, extracted core",
                fontsize=6.5, color="0.35")
    figure.tight_layout(rect=(0, 0.035, 1, 1))
    PLOTS.mkdir(parents=True, exist_ok=True)
    # No software tag, so that a rerun with the same curves writes the same bytes
    figure.savefig(PLOTS / name, dpi=100, metadata={"Software": None},
                   pil_kwargs={"optimize": True})
    plt.close(figure)
    print(f"plots: doc/plots/{name}")


def shade_band(axes):
    axes.axvspan(*BAND_GHZ, color="tab:green", alpha=0.12, linewidth=0,
                 label="3.1 to 4.8 GHz")


def corner_style(corner):
    color, line = HELD_CORNERS[corner]
    bold = corner == "typical"
    return {"color": color, "linestyle": line, "linewidth": 1.8 if bold else 1.1,
            "zorder": 3 if bold else 2}


# PLOTS

def s_parameter_plot(column, label):
    figure, (axes,) = new_figure(f"{label} with the trim code held, 50 ohm ports")
    for corner in HELD_CORNERS:
        curve, figures = read_curve(f"s_parameters_{corner}.csv")
        axes.plot(curve["frequency_ghz"], curve[column],
                  label=f"{corner}, code {figures['code']:.0f}", **corner_style(corner))
    shade_band(axes)
    axes.set_xscale("log")
    axes.set_xlim(0.1, 20)
    axes.set_xticks([0.1, 0.2, 0.5, 1, 2, 3.1, 4.8, 10, 20],
                    ["0.1", "0.2", "0.5", "1", "2", "3.1", "4.8", "10", "20"])
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel(f"{label} (dB)")
    axes.legend(fontsize=7.5, loc="best")
    save(figure, f"{column[:3]}.png", "runs/curves/s_parameters_*.csv")


def noise_figure_plot():
    figure, (axes,) = new_figure("Noise figure with the trim code held, source at 290 K")
    for corner in HELD_CORNERS:
        curve, figures = read_curve(f"noise_figure_{corner}.csv")
        axes.plot(curve["frequency_ghz"], curve["nf_db"], marker=".", markersize=3,
                  label=f"{corner}, code {figures['code']:.0f}", **corner_style(corner))
    axes.set_xlim(*BAND_GHZ)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("noise figure (dB)")
    axes.legend(fontsize=7.5, loc="best")
    save(figure, "noise_figure.png", "runs/curves/noise_figure_*.csv")


def trim_code_plot():
    figure, (axes,) = new_figure("S21 at 4 GHz against trim code, 27 C and 1.2 V")
    codes = list(range(16))
    # The samples are drawn solid and without antialiasing, because 140 blended lines made
    # a PNG of 150 kB. Every mean goes on top of every corner's samples.
    for corner, (label, color, tint) in CODE_CORNERS.items():
        samples = read_codes(corner)
        for gains in samples:
            axes.plot(codes, gains, color=tint, linewidth=0.6, antialiased=False, zorder=1)
        mean = [sum(gains[code] for gains in samples) / len(samples) for code in codes]
        axes.plot(codes, mean, color=color, linewidth=2.2, zorder=3,
                  label=f"{label}, {len(samples)} samples and their mean")
    axes.set_xticks(codes)
    axes.set_xlim(0, 15)
    axes.set_xlabel("trim code")
    axes.set_ylabel("S21 at 4 GHz (dB)")
    axes.legend(fontsize=7.5, loc="lower right")
    save(figure, "trim_codes.png",
         "runs/codes_slow_cold.csv, runs/codes_typical.csv, runs/codes_fast_hot.csv")


def p1db_plot():
    curve, figures = read_curve("p1db_typical.csv")
    powers, gains = curve["power_dbm"], curve["gain_db"]
    point = figures["p1db_dbm"]
    limit = figures["gain_small_db"] - 1
    figure, (axes,) = new_figure(f"Gain against input power at 4 GHz, typical, code "
                                 f"{figures['code']:.0f}")
    axes.plot(powers, gains, color="black", marker=".", markersize=4, linewidth=1.2,
              label="gain at each input level")
    axes.axhline(limit, color="tab:red", linestyle="--", linewidth=0.8,
                 label=f"small-signal gain less 1 dB ({limit:.2f} dB)")
    axes.plot([point], [limit], marker="o", markersize=7, markerfacecolor="none",
              markeredgecolor="tab:red", markeredgewidth=1.5, linestyle="none",
              label=f"input P1dB {point:.1f} dBm")
    axes.set_xlim(min(powers), max(powers))
    axes.set_xlabel("available input power (dBm)")
    axes.set_ylabel("gain at 4 GHz (dB)")
    axes.legend(fontsize=7.5, loc="lower left")
    save(figure, "p1db.png", "runs/curves/p1db_typical.csv")


# The upper panel shows the whole rise, the lower one the settling to within 0.2 dB.
def turn_on_plot():
    curve, figures = read_curve("turn_on_typical.csv")
    times = [time / 1e3 for time in curve["time_ns"]]
    gains = curve["gain_db"]
    settled, turn_on = figures["gain_db"], figures["turn_on_us"]
    figure, (whole, zoom) = new_figure(f"Gain at 4 GHz after en rises, typical, code "
                                       f"{figures['code']:.0f}", rows=2)
    for axes in (whole, zoom):
        axes.axhspan(settled - 0.2, settled + 0.2, color="tab:green", alpha=0.15, linewidth=0,
                     label=f"settled gain {settled:.2f} dB, within 0.2 dB")
        axes.plot(times, gains, color="black", marker=".", markersize=3, linewidth=1.0,
                  label="gain of each tone burst")
        axes.axvline(turn_on, color="tab:red", linestyle="--", linewidth=0.8,
                     label=f"turn-on {turn_on:.2f} us")
        axes.set_ylabel("gain (dB)")
    zoom.set_ylim(settled - 0.6, settled + 0.6)
    zoom.set_xlim(min(times), max(times))
    zoom.set_xlabel("time after en (us)")
    zoom.legend(fontsize=7.5, loc="upper right")
    save(figure, "turn_on.png", "runs/curves/turn_on_typical.csv")


if __name__ == "__main__":
    s_parameter_plot("s11_db", "S11")
    s_parameter_plot("s21_db", "S21")
    s_parameter_plot("s22_db", "S22")
    noise_figure_plot()
    trim_code_plot()
    p1db_plot()
    turn_on_plot()
