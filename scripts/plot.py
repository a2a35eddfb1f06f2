"""Draws the CSV files of scripts/plot_data.tcl: I-V and V-t tables, and playback pairs."""

import csv
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

IV_TABLES = {
    "pulldown": ("Pulldown", "Vpad (V)"),
    "pullup": ("Pullup", "Vcc - Vpad (V)"),
    "gnd_clamp": ("GND Clamp", "Vpad (V)"),
    "power_clamp": ("POWER Clamp", "Vcc - Vpad (V)"),
}
IV_NAME = re.compile(r"^(?P<model>.+)\.iv\.(?P<table>pulldown|pullup|gnd_clamp|power_clamp)\.csv$")
VT_NAME = re.compile(r"^(?P<model>.+)\.vt\.(?P<fixture>(rising|falling)_.+)\.csv$")
PAIR_NAME = re.compile(r"^(?P<pair>[^.]+\.[^.]+\.[^.]+\.[^.]+\.(rising|falling|both|disabled))\.csv$")
CORNERS = ("typ", "min", "max")


def fail(message):
    sys.exit(f"plot.py: {message}")


def read_csv(path):
    with open(path, newline="") as stream:
        rows = list(csv.reader(stream))
    if len(rows) < 3:
        fail(f"{path} holds fewer than two rows")
    header = rows[0]
    columns = {name: [] for name in header}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            fail(f"{path} line {number}: {len(row)} fields where the header has {len(header)}")
        for name, text in zip(header, row):
            # an empty field is NA in the table
            try:
                columns[name].append(float(text) if text else math.nan)
            except ValueError:
                fail(f"{path} line {number}: {text} is not a number")
    return columns


def require(path, columns, names):
    missing = [name for name in names if name not in columns]
    if missing:
        fail(f"{path} has no column {', '.join(missing)}")


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def draw_tables(model, tables, x_name, x_scale, x_label, y_label, title, out):
    across = min(len(tables), 2)
    down = math.ceil(len(tables) / across)
    figure, axes = plt.subplots(down, across, figsize=(6 * across, 4 * down), squeeze=False)
    for axis in axes.flat[len(tables):]:
        axis.set_visible(False)
    for axis, (panel, path, columns) in zip(axes.flat, tables):
        require(path, columns, (x_name,) + CORNERS)
        x = [value * x_scale for value in columns[x_name]]
        for corner in CORNERS:
            axis.plot(x, columns[corner], label=corner)
        axis.set_title(panel)
        axis.set_xlabel(x_label(panel))
        axis.set_ylabel(y_label)
        axis.legend()
    figure.suptitle(f"{model} {title}")
    save(figure, out)


def draw_pair(name, path, columns, out):
    points = ["pad"] + (["far"] if "transistor_far" in columns else [])
    require(path, columns, ["time"] + [f"{side}_{point}" for point in points for side in ("transistor", "model")])
    time = [value * 1e9 for value in columns["time"]]
    figure, axes = plt.subplots(2 * len(points), 1, figsize=(8, 3.5 * len(points)), sharex=True, squeeze=False)
    for index, point in enumerate(points):
        transistor = columns[f"transistor_{point}"]
        model = columns[f"model_{point}"]
        voltage = axes[2 * index][0]
        voltage.plot(time, transistor, label="transistor")
        voltage.plot(time, model, label="model")
        voltage.set_ylabel(f"V({point}) (V)")
        voltage.set_title({"pad": "pad", "far": "far end"}[point])
        voltage.legend()
        difference = axes[2 * index + 1][0]
        difference.plot(time, [(b - a) * 1e3 for a, b in zip(transistor, model)])
        difference.set_ylabel("model - transistor (mV)")
    axes[-1][0].set_xlabel("time (ns)")
    figure.suptitle(name.replace(".", " "))
    save(figure, out)


def main(arguments):
    if len(arguments) != 2:
        sys.exit("usage: python3 scripts/plot.py DATA_FOLDER PLOT_FOLDER")
    data, plots = (Path(argument) for argument in arguments)
    if not data.is_dir():
        fail(f"data folder {data} is missing")
    paths = sorted(data.glob("*.csv"))
    if not paths:
        fail(f"data folder {data} holds no CSV file")

    iv, vt, pairs = {}, {}, []
    for path in paths:
        if match := IV_NAME.match(path.name):
            iv.setdefault(match["model"], []).append((IV_TABLES[match["table"]][0], path, read_csv(path)))
        elif match := VT_NAME.match(path.name):
            vt.setdefault(match["model"], []).append((match["fixture"].replace("_", " "), path, read_csv(path)))
        elif match := PAIR_NAME.match(path.name):
            pairs.append((match["pair"], path, read_csv(path)))
        else:
            fail(f"{path} is not a file that plot_data.tcl writes")

    # tables in the order of the IBIS file, rising edges first
    order = [title for title, label in IV_TABLES.values()]
    for tables in iv.values():
        tables.sort(key=lambda table: order.index(table[0]))
    for tables in vt.values():
        tables.sort(key=lambda table: (not table[0].startswith("rising"), table[0]))

    plots.mkdir(parents=True, exist_ok=True)
    x_labels = dict(IV_TABLES.values())
    for model, tables in iv.items():
        draw_tables(model, tables, "x", 1.0, x_labels.get, "current into the component (A)", "I-V tables",
                    plots / f"{model}.iv.png")
    for model, tables in vt.items():
        draw_tables(model, tables, "time", 1e9, lambda panel: "time (ns)", "Vpad (V)", "V-t tables",
                    plots / f"{model}.vt.png")
    for name, path, columns in pairs:
        draw_pair(name, path, columns, plots / f"{name}.png")
    print(f"plot.py: {len(iv) + len(vt) + len(pairs)} figures in {plots}")


if __name__ == "__main__":
    main(sys.argv[1:])
