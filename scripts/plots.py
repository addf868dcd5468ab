#!/usr/bin/env python3
import argparse
import io
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from PIL import Image

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
BAND_GHZ = (2.40, 2.48)
BANK_CODES = 16
# The tuning bench holds tail code 11000 while it steps the bank.
TUNING_TAIL_CODE = 24
FIGURE_INCHES = (6.0, 4.0)
DPI = 100
LARGEST_PNG_BYTES = 100 * 1024
FIGURE_PATTERN = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


class DataError(Exception):
    pass


def shown(path):
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DataError(f"{where}: \"{text}\" is not a number") from None
    return value


# READING
def read_figures(path):
    if not path.is_file():
        raise DataError(f"{shown(path)} is missing")
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE_PATTERN.match(line.strip())
        if match:
            figures[match.group(1)] = match.group(2)
    return figures


def value_of(figures, name, path):
    if name not in figures:
        raise DataError(f"{shown(path)} prints no {name}")
    value = number(figures[name], f"{shown(path)}: {name}")
    if not math.isfinite(value):
        raise DataError(f"{shown(path)}: {name} = {figures[name]} is not finite")
    return value


def tuning_frequencies(path, prefix="f_"):
    """Frequency of each bank code in GHz, nan where the code does not oscillate at the trim point."""
    figures = read_figures(path)
    frequencies = []
    for code in range(BANK_CODES):
        runs = value_of(figures, f"runs_code{code}", path)
        frequency = value_of(figures, f"{prefix}code{code}_ghz", path)
        if runs not in (0.0, 1.0):
            raise DataError(f"{shown(path)}: runs_code{code} = {runs}, neither 0 nor 1")
        if runs and frequency <= 0:
            raise DataError(f"{shown(path)}: code {code} runs at {frequency} GHz")
        frequencies.append(frequency if runs else math.nan)
    return frequencies


def read_wave(path):
    if not path.is_file():
        raise DataError(f"{shown(path)} is missing")
    times = []
    values = []
    for line_number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise DataError(f"{shown(path)}:{line_number}: {len(fields)} fields, not 2")
        where = f"{shown(path)}:{line_number}"
        times.append(number(fields[0], where))
        values.append(number(fields[1], where))
    if len(times) < 100:
        raise DataError(f"{shown(path)} holds {len(times)} rows")
    return times, values


def read_sweeps(path):
    """Rows of the band's bank code, and that code, from a model sweep file."""
    if not path.is_file():
        raise DataError(f"{shown(path)} is missing, run make model-sweeps")
    band = None
    header = None
    rows = []
    for line_number, line in enumerate(path.read_text().splitlines(), 1):
        where = f"{shown(path)}:{line_number}"
        text = line.strip()
        if not text:
            continue
        if text.startswith("#"):
            match = re.match(r"^#\s*band\s+(\S+)\s*$", text)
            if match and header is None:
                band = number(match.group(1), where)
                if not band.is_integer() or band < 0:
                    raise DataError(f"{where}: band {match.group(1)} is no bank code")
            continue
        fields = text.split()
        if header is None:
            header = fields
            missing = [name for name in ("bank", "tail", "m", "vpp", "t90_ns") if name not in header]
            if missing:
                raise DataError(f"{where}: no column {', '.join(missing)} in the header")
            continue
        if len(fields) != len(header):
            raise DataError(f"{where}: {len(fields)} fields but the header names {len(header)}")
        row = {name: number(field, where) for name, field in zip(header, fields)}
        for name in ("bank", "tail", "m", "vpp"):
            if not math.isfinite(row[name]):
                raise DataError(f"{where}: {name} is {row[name]}")
        rows.append(row)
    if band is None:
        raise DataError(f"{shown(path)} has no \"# band BANK\" line before its header")
    if header is None:
        raise DataError(f"{shown(path)} has no header line")
    chosen = sorted((row for row in rows if row["bank"] == band), key=lambda row: row["tail"])
    if len(chosen) < 2:
        raise DataError(f"{shown(path)} holds {len(chosen)} rows of band {band:.0f}")
    return int(band), chosen


def read_record(path, names):
    """Rows of a record of pll-records: comment lines, a header naming the columns, then numbers."""
    if not path.is_file():
        raise DataError(f"{shown(path)} is missing, run make pll-records")
    header = None
    rows = []
    for line_number, line in enumerate(path.read_text().splitlines(), 1):
        where = f"{shown(path)}:{line_number}"
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        if header is None:
            header = fields
            missing = [name for name in names if name not in header]
            if missing:
                raise DataError(f"{where}: no column {', '.join(missing)} in the header")
            continue
        if len(fields) != len(header):
            raise DataError(f"{where}: {len(fields)} fields but the header names {len(header)}")
        row = {name: number(field, where) for name, field in zip(header, fields)}
        for name in names:
            if not math.isfinite(row[name]):
                raise DataError(f"{where}: {name} is {row[name]}")
        rows.append(row)
    if not rows:
        raise DataError(f"{shown(path)} holds no rows")
    return rows


# PLOTS
def new_figure(rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=FIGURE_INCHES, dpi=DPI, sharex=True)
    return figure, axes


def finish(figure, note, path):
    figure.text(0.01, 0.01, note, fontsize=7, color="0.35", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    path.parent.mkdir(parents=True, exist_ok=True)
    # A palette of 64 colours keeps the start-up's 100 antialiased cycles well under 100 kB.
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    plt.close(figure)
    buffer.seek(0)
    with Image.open(buffer) as image:
        image.convert("RGB").quantize(colors=64).save(path, optimize=True)


def plot_frequency(plots, out):
    runs = {corner: plots / f"tuning_{corner}" / "spec" / "tuning" / corner / "run.log" for corner in CORNERS}
    frequencies = {corner: tuning_frequencies(path) for corner, path in runs.items()}
    lows = {corner: tuning_frequencies(path, "f_low_") for corner, path in runs.items()}
    highs = {corner: tuning_frequencies(path, "f_high_") for corner, path in runs.items()}
    figure, axes = new_figure()
    axes.axhspan(*BAND_GHZ, color="0.9", label="2.40 to 2.48 GHz")
    codes = list(range(BANK_CODES))
    # Each corner's bars sit a little apart so that the fine ranges of one code do not hide each other.
    for index, corner in enumerate(CORNERS):
        stopped = [str(code) for code, value in enumerate(frequencies[corner]) if math.isnan(value)]
        label = f"{corner}, codes {' '.join(stopped)} do not oscillate" if stopped else corner
        shift = 0.15 * (index - (len(CORNERS) - 1) / 2)
        places = [code + shift for code in codes]
        axes.plot(places, frequencies[corner], "o-", markersize=3, color=COLOURS[corner], label=label)
        axes.vlines(places, lows[corner], highs[corner], color=COLOURS[corner], linewidth=1.2)
    axes.set_xlabel("bank code")
    axes.set_ylabel("frequency (GHz)")
    axes.set_xticks(codes)
    axes.set_title(f"Oscillation frequency against bank code, tail code {TUNING_TAIL_CODE}\n"
                   "VTUNE at the trim point, bars from VTUNE = 0.3 V to VDD - 0.3 V", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    path = out / "plot_frequency.png"
    finish(figure, "extracted core, signoff sim tuning --samples 0, corners " + ", ".join(CORNERS), path)
    return path, [runs[corner] for corner in CORNERS]


def plot_startup(plots, out):
    wave = plots / "startup_wave.data"
    summary = plots / "startup_wave.txt"
    figures = read_figures(summary)
    enable = value_of(figures, "enable_ns", summary)
    final = value_of(figures, "vpp_final", summary)
    t90 = value_of(figures, "t90_ns", summary)
    tail = int(value_of(figures, "tail_code", summary))
    bank = int(value_of(figures, "bank_code", summary))
    corner = figures.get("corner", "")
    if not corner:
        raise DataError(f"{shown(summary)} names no corner")
    times, values = read_wave(wave)
    times = [time * 1e9 - enable for time in times]
    figure, axes = new_figure()
    axes.plot(times, values, color=COLOURS.get(corner, "tab:blue"), linewidth=0.5)
    for level in (0.45 * final, -0.45 * final):
        axes.axhline(level, color="0.3", linestyle="--", linewidth=0.8)
    axes.axvline(t90, color="0.3", linestyle=":", linewidth=0.8)
    axes.annotate(f"90% of {final:.3f} Vpp at {t90:.1f} ns", xy=(t90, 0.45 * final),
                  xytext=(t90 + 2, 0.6 * final), fontsize=8,
                  arrowprops={"arrowstyle": "->", "linewidth": 0.6})
    axes.set_xlim(-1.0, max(times))
    axes.set_ylim(-0.75 * final, 0.75 * final)
    axes.set_xlabel("time from the enable edge (ns)")
    axes.set_ylabel("OUTP - OUTN (V)")
    axes.set_title(f"Start-up at {corner}, tail code {tail}, bank code {bank}", fontsize=10)
    axes.grid(alpha=0.3)
    path = out / "plot_startup.png"
    finish(figure, f"extracted core, standalone transistor run (scripts/startup_wave.tcl), corner {corner}", path)
    return path, [wave, summary]


def plot_amplitude(sweeps, out):
    files = {corner: sweeps / f"sweeps_{corner}.txt" for corner in CORNERS}
    data = {corner: read_sweeps(path) for corner, path in files.items()}
    figure, (top, bottom) = new_figure(2)
    for corner in CORNERS:
        band, rows = data[corner]
        tails = [row["tail"] for row in rows]
        label = f"{corner}, bank {band}"
        top.plot(tails, [row["vpp"] for row in rows], "o-", markersize=2.5, color=COLOURS[corner], label=label)
        bottom.plot(tails, [row["m"] for row in rows], "o-", markersize=2.5, color=COLOURS[corner], label=label)
    bottom.axhline(1.0, color="0.3", linestyle="--", linewidth=0.8)
    top.set_ylabel("steady Vpp (V)")
    bottom.set_ylabel("m")
    bottom.set_xlabel("tail code")
    top.set_title("Steady amplitude and start-up margin against tail code", fontsize=10)
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    top.legend(fontsize=8)
    path = out / "plot_amplitude.png"
    folder = shown(sweeps)
    finish(figure, f"real-number model, make model-sweeps, {folder}/sweeps_CORNER.txt", path)
    return path, [files[corner] for corner in CORNERS]


def plot_kvco(records, out):
    files = {corner: records / f"tune_{corner}.txt" for corner in CORNERS}
    figure, panels = plt.subplots(1, len(CORNERS), figsize=(FIGURE_INCHES[0], FIGURE_INCHES[1]), dpi=DPI,
                                  sharey=True)
    colours = plt.get_cmap("viridis")
    for axes, corner in zip(panels, CORNERS):
        rows = read_record(files[corner], ("bank", "vtune", "f_ghz"))
        for bank in range(BANK_CODES):
            points = sorted((row["vtune"], row["f_ghz"]) for row in rows if row["bank"] == bank)
            if len(points) < 2:
                raise DataError(f"{shown(files[corner])} holds {len(points)} points of bank code {bank}")
            middles = [(a[0] + b[0]) / 2 for a, b in zip(points, points[1:])]
            slopes = [(b[1] - a[1]) * 1e3 / (b[0] - a[0]) for a, b in zip(points, points[1:])]
            axes.plot(middles, slopes, "-", linewidth=0.9, color=colours(bank / (BANK_CODES - 1)),
                      label=f"bank {bank}" if corner == CORNERS[0] and bank in (0, BANK_CODES - 1) else None)
        axes.set_title(corner, fontsize=9)
        axes.set_xlabel("VTUNE (V)")
        axes.grid(alpha=0.3)
    panels[0].set_ylabel("KVCO (MHz/V)")
    panels[0].legend(fontsize=7)
    figure.suptitle("KVCO against VTUNE in every band, tail code 23", fontsize=10)
    path = out / "plot_kvco.png"
    finish(figure, f"extracted core, transistors, make pll-records, {shown(records)}/tune_CORNER.txt", path)
    return path, [files[corner] for corner in CORNERS]


PLOTS = {
    "frequency": lambda arguments: plot_frequency(arguments.plots, arguments.out),
    "startup": lambda arguments: plot_startup(arguments.plots, arguments.out),
    "amplitude": lambda arguments: plot_amplitude(arguments.sweeps, arguments.out),
    "kvco": lambda arguments: plot_kvco(arguments.records, arguments.out),
}


def main():
    parser = argparse.ArgumentParser(description="Plots of the datasheet from the simulation runs.")
    parser.add_argument("--plots", type=Path, default=ROOT / "build" / "plots",
                        help="folder of the tuning runs and the start-up wave (build/plots)")
    parser.add_argument("--sweeps", type=Path, default=ROOT / "build" / "model",
                        help="folder of the model's sweeps_CORNER.txt (build/model)")
    parser.add_argument("--records", type=Path, default=ROOT / "build" / "pll",
                        help="folder of the transistors' tune_CORNER.txt (build/pll)")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder for the PNGs (doc)")
    parser.add_argument("--only", choices=sorted(PLOTS), action="append",
                        help="make this plot alone; may be given more than once")
    arguments = parser.parse_args()

    failed = False
    for name in arguments.only or PLOTS:
        try:
            path, sources = PLOTS[name](arguments)
        except DataError as error:
            print(f"plots: {name}: {error}", file=sys.stderr)
            failed = True
            continue
        size = path.stat().st_size
        print(f"plots: {shown(path)} ({size / 1024:.0f} kB) from {', '.join(shown(source) for source in sources)}")
        if size > LARGEST_PNG_BYTES:
            print(f"plots: {name}: {shown(path)} is over {LARGEST_PNG_BYTES // 1024} kB", file=sys.stderr)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
