#!/usr/bin/env python3
import argparse
import csv
import json
import math
import os
import re
import subprocess
import sys

CELL = "fcamp"
EXTREMES = ["tt", "ss_hot", "ff_cold"]
CORNER_LABELS = {"tt": "tt, 27 C", "ss_hot": "ss_hot, 125 C", "ff_cold": "ff_cold, -40 C"}
COLOURS = {"tt": "#1f4e99", "ss_hot": "#c0392b", "ff_cold": "#16a085",
           "sf_hot": "#8e44ad", "fs_cold": "#d68910"}
STYLES = {"tt": "-", "ss_hot": "--", "ff_cold": "-."}
MARKERS = {"tt": "o", "ss_hot": "v", "ff_cold": "^", "sf_hot": "s", "fs_cold": "D"}

CURVES = {
    "ac": ("ac_curve.txt", ["frequency", "gain_mag", "gain_phase"], 10),
    "slew": ("slew_curve.txt", ["time", "v(inp)", "v(out)"], 10),
    "swing": ("swing_curve.txt", ["out", "gain_db"], 3),
}


class DataError(Exception):
    pass


# curves and tables

def read_columns(path, names, least_rows):
    if not os.path.isfile(path):
        raise DataError(f"{path}: missing")
    with open(path) as file:
        lines = [line.split() for line in file]
    lines = [(number, fields) for number, fields in enumerate(lines, 1) if fields]
    if not lines:
        raise DataError(f"{path}: empty")
    number, header = lines[0]
    if header != names:
        raise DataError(f"{path}:{number}: columns {' '.join(header)}, expected {' '.join(names)}")
    columns = {name: [] for name in names}
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise DataError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        for name, field in zip(names, fields):
            try:
                value = float(field)
            except ValueError:
                raise DataError(f"{path}:{number}: {name} is not a number: {field}") from None
            if not math.isfinite(value):
                raise DataError(f"{path}:{number}: {name} is not finite: {field}")
            columns[name].append(value)
    rows = len(lines) - 1
    if rows < least_rows:
        raise DataError(f"{path}: {rows} rows, expected at least {least_rows}")
    return columns


def read_curve(kind, path):
    name, names, least_rows = CURVES[kind]
    columns = read_columns(path, names, least_rows)
    scale = columns[names[0]]
    if kind == "ac":
        if scale[0] <= 0 or any(later <= earlier for earlier, later in zip(scale, scale[1:])):
            raise DataError(f"{path}: frequency does not rise from above zero")
    if kind == "slew":
        if any(later < earlier for earlier, later in zip(scale, scale[1:])):
            raise DataError(f"{path}: time runs backwards")
    return columns


# the supply bench's current at each corner and temperature, from signoff's values.csv
def read_supply(path):
    if not os.path.isfile(path):
        raise DataError(f"{path}: missing")
    with open(path, newline="") as file:
        reader = csv.DictReader(file)
        if not reader.fieldnames or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise DataError(f"{path}: no row, where, value and unit columns")
        currents = {}
        for record in reader:
            if record["row"] != "supply_current":
                continue
            line = reader.line_num
            match = re.fullmatch(r"(\w+) temp=(-?[0-9.]+)", record["where"] or "")
            if not match:
                raise DataError(f"{path}:{line}: where without a temperature: {record['where']}")
            if record["unit"] != "mA":
                raise DataError(f"{path}:{line}: unit {record['unit']}, expected mA")
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise DataError(f"{path}:{line}: value is not a number: {record['value']}") from None
            if not math.isfinite(value):
                raise DataError(f"{path}:{line}: value is not finite: {record['value']}")
            currents.setdefault(match.group(1), {})[float(match.group(2))] = value
    if "tt" not in currents:
        raise DataError(f"{path}: no supply_current at tt")
    temperatures = sorted(currents["tt"])
    if len(temperatures) < 3:
        raise DataError(f"{path}: {len(temperatures)} temperatures at tt, expected at least 3")
    for corner, values in currents.items():
        if sorted(values) != temperatures:
            raise DataError(f"{path}: {corner} has temperatures {sorted(values)}, tt has {temperatures}")
    return currents


# commit and command that made a run, as make datasheet-plots records them
def read_made(folder):
    path = os.path.join(folder, "made.txt")
    if not os.path.isfile(path):
        raise DataError(f"{path}: missing")
    with open(path) as file:
        lines = [line.strip() for line in file if line.strip()]
    if len(lines) != 2 or not re.match(r"signoff (sim|run) ", lines[1]):
        raise DataError(f"{path}: expected a commit and a signoff command")
    return {"commit": lines[0], "command": lines[1]}


# a run folder of signoff sim at the corner's own supply and temperature
def run_folder(runs, bench, corner):
    for name in (corner, f"{corner}_vdd_5.0"):
        folder = os.path.join(runs, "spec", bench, name)
        if os.path.isdir(folder):
            return folder
    raise DataError(f"{os.path.join(runs, 'spec', bench, corner)}: missing")


def read_runs(runs):
    data = {"made": {}}
    for run in ("open_loop", "slew", "supply", "lvs"):
        data["made"][run] = read_made(os.path.join(runs, run))
    open_loop = os.path.join(runs, "open_loop")
    for kind in ("ac", "swing"):
        data[kind] = {corner: read_curve(kind, os.path.join(run_folder(open_loop, kind, corner), CURVES[kind][0]))
                      for corner in EXTREMES}
    slew = os.path.join(runs, "slew")
    data["slew"] = read_curve("slew", os.path.join(run_folder(slew, "slew", "tt"), CURVES["slew"][0]))
    data["supply"] = read_supply(os.path.join(runs, "supply", "spec", "values.csv"))
    data["area"] = read_area(os.path.join(runs, "lvs", "report.json"))
    return data


def read_lef_size(path):
    if not os.path.isfile(path):
        raise DataError(f"{path}: missing")
    with open(path) as file:
        match = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", file.read(), re.M)
    if not match:
        raise DataError(f"{path}: no SIZE line")
    return float(match.group(1)), float(match.group(2))


# fcamp.area_um2 as signoff run's lvs check gives it
def read_area(path):
    if not os.path.isfile(path):
        raise DataError(f"{path}: missing")
    with open(path) as file:
        try:
            figures = json.load(file).get("figures", {})
        except (json.JSONDecodeError, AttributeError):
            raise DataError(f"{path}: not a signoff report") from None
    value = figures.get(f"{CELL}.area_um2")
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DataError(f"{path}: no {CELL}.area_um2")
    return float(value)


# plots

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 10, "font.family": "DejaVu Sans", "axes.grid": True,
                         "grid.color": "#cccccc", "grid.linewidth": 0.6, "savefig.dpi": 100})
    return plt


# a layout picture of many hatched layers is kept small by a palette of colours
def save(figure, path, colours=0, dpi=100):
    figure.savefig(path, bbox_inches="tight", pad_inches=0.08, dpi=dpi)
    import matplotlib.pyplot as plt
    plt.close(figure)
    if colours:
        from PIL import Image
        with Image.open(path) as image:
            reduced = image.convert("RGB").quantize(colours, method=Image.Quantize.FASTOCTREE)
        reduced.save(path, optimize=True)


def plot_bode(curves, path):
    plt = pyplot()
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True)
    for corner in EXTREMES:
        curve = curves[corner]
        options = {"color": COLOURS[corner], "linestyle": STYLES[corner], "label": CORNER_LABELS[corner]}
        gain.semilogx(curve["frequency"], curve["gain_mag"], **options)
        phase.semilogx(curve["frequency"], curve["gain_phase"], **options)
    gain.axhline(0, color="black", linewidth=0.8)
    gain.set_ylabel("open-loop gain (dB)")
    gain.legend(loc="lower left")
    phase.set_ylabel("phase (degree)")
    phase.set_xlabel("frequency (Hz)")
    phase.set_xlim(1, 1e9)
    phase.set_yticks(range(-360, 1, 45))
    save(figure, path)


def plot_slew(curve, path):
    plt = pyplot()
    time = [value * 1e6 for value in curve["time"]]
    figure, axes = plt.subplots(1, 2, figsize=(7.2, 3.6), sharey=True)
    for edge, (start, end), title in zip(axes, ((0.1, 0.7), (1.1, 1.7)), ("rising step", "falling step")):
        edge.plot(time, curve["v(inp)"], color="#7f7f7f", linestyle="--", label="input (inp)")
        edge.plot(time, curve["v(out)"], color=COLOURS["tt"], label="output (out)")
        edge.set_xlim(start, end)
        edge.set_title(title)
        edge.set_xlabel("time (us)")
    axes[0].set_ylabel("voltage (V)")
    axes[0].legend(loc="lower right")
    save(figure, path)


def plot_gain_output(curves, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    for corner in EXTREMES:
        points = sorted(zip(curves[corner]["out"], curves[corner]["gain_db"]))
        axes.plot([out for out, gain in points], [gain for out, gain in points], color=COLOURS[corner],
                  linestyle=STYLES[corner], marker=MARKERS[corner], markersize=4, label=CORNER_LABELS[corner])
    axes.axhline(40, color="black", linewidth=0.8, linestyle=":")
    axes.set_xlim(0, 5)
    axes.set_ylim(bottom=0)
    axes.set_xlabel("output (V)")
    axes.set_ylabel("open-loop gain (dB)")
    axes.legend(loc="upper left")
    save(figure, path)


def plot_supply(currents, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    for corner in sorted(currents, key=lambda name: (name != "tt", name)):
        temperatures = sorted(currents[corner])
        axes.plot(temperatures, [currents[corner][temperature] for temperature in temperatures],
                  color=COLOURS.get(corner, "black"), marker=MARKERS.get(corner, "x"), markersize=4,
                  label=corner if corner == "tt" else f"{corner.split('_')[0]} (corner {corner})")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("supply current (mA)")
    axes.ticklabel_format(axis="y", useOffset=False)
    axes.legend(loc="best")
    save(figure, path)


def plot_layout(image, box, path):
    plt = pyplot()
    picture = plt.imread(image)
    left, bottom, right, top = box
    figure, axes = plt.subplots(figsize=(4.4, 4.4 * (top - bottom) / (right - left) + 0.6))
    axes.imshow(picture, extent=(left, right, bottom, top), interpolation="antialiased")
    axes.grid(False)
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    save(figure, path, colours=256, dpi=130)


# pictures by xschem and klayout

# xschem's strokes are half a unit wide on a large schematic, so they are widened to least_stroke
def inline_svg(text, names, least_stroke):
    styles = {}
    for match in re.finditer(r"^\.(l\d+)\s*\{([^}]*)\}", text, re.M):
        properties = dict(part.split(":", 1) for part in match.group(2).split(";") if ":" in part)
        properties = {key.strip(): value.strip() for key, value in properties.items()}
        if "stroke-width" in properties:
            properties["stroke-width"] = f"{max(float(properties['stroke-width']), least_stroke):g}"
        styles[match.group(1)] = " ".join(f'{key}="{value}"' for key, value in properties.items())
    if not styles:
        raise DataError("xschem svg: no layer styles")
    text = re.sub(r"<style.*?</style>\s*", "", text, flags=re.S)

    def restyle(match):
        if match.group(1) not in styles:
            raise DataError(f"xschem svg: no style for class {match.group(1)}")
        return styles[match.group(1)]
    text = re.sub(r'class="(l\d+)"', restyle, text)
    text = re.sub(r"<(path|circle)\s[^>]*/>", outline_stroke, text)
    text = text.replace("<text ", '<text font-family="DejaVu Sans" ')
    for name, value in names.items():
        text = text.replace(f">{name}<", f">{value}<")
    return text


# ImageMagick's own renderer starts every svg at a stroke opacity of 0 and multiplies into it, so it
# draws no stroke at all. Each stroke is drawn instead as filled polygons with round joins.
def outline_stroke(match):
    element = match.group(0)
    attributes = dict(re.findall(r'([\w:-]+)="([^"]*)"', element))
    colour = attributes.get("stroke", "none")
    if colour == "none":
        return element
    half = float(attributes.get("stroke-width", "1")) / 2
    filled = "fill:none" not in attributes.get("style", "").replace(" ", "")
    shapes = []
    if match.group(1) == "circle":
        x, y, radius = (float(attributes[key]) for key in ("cx", "cy", "r"))
        rings = [circle_points(x, y, radius + half), circle_points(x, y, max(radius - half, 0))[::-1]]
        shapes.append(f'<path fill="{colour}" fill-rule="evenodd" d="{" ".join(polygon_path(ring) for ring in rings)}"/>')
    else:
        numbers = [float(value) for value in re.findall(r"-?[0-9.]+(?:e-?[0-9]+)?", attributes["d"])]
        points = list(zip(numbers[0::2], numbers[1::2]))
        if re.search(r"z\s*$", attributes["d"], re.I):
            points.append(points[0])
        else:
            filled = False
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            length = math.hypot(x1 - x0, y1 - y0)
            if length == 0:
                continue
            nx, ny = -(y1 - y0) / length * half, (x1 - x0) / length * half
            corners = [(x0 + nx, y0 + ny), (x1 + nx, y1 + ny), (x1 - nx, y1 - ny), (x0 - nx, y0 - ny)]
            shapes.append(f'<path fill="{colour}" d="{polygon_path(corners)}"/>')
        for x, y in set(points):
            shapes.append(f'<path fill="{colour}" d="{polygon_path(circle_points(x, y, half))}"/>')
    if filled:
        shapes.insert(0, re.sub(r'\s(stroke(-[a-z]+)?)="[^"]*"', "", element))
    return "\n".join(shapes)


def circle_points(x, y, radius, count=16):
    return [(x + radius * math.cos(2 * math.pi * index / count), y + radius * math.sin(2 * math.pi * index / count))
            for index in range(count)]


def polygon_path(points):
    return "M" + "L".join(f"{x:.3f} {y:.3f}" for x, y in points) + "z"


def xschem_picture(source, work, path, density, names, least_stroke):
    os.makedirs(os.path.expanduser("~/.xschem"), exist_ok=True)
    svg = os.path.join(work, os.path.basename(source) + ".svg")
    subprocess.run(["xschem", "-q", "-x", "--tcl", "set undo_type memory; set dark_colorscheme 0",
                    "--svg", "--plotfile", svg, source], check=True, stdout=subprocess.DEVNULL, timeout=120)
    if not os.path.isfile(svg) or os.path.getsize(svg) == 0:
        raise DataError(f"xschem wrote no svg of {source}")
    with open(svg) as file:
        text = inline_svg(file.read(), names, least_stroke)
    inlined = svg.replace(".svg", ".inline.svg")
    with open(inlined, "w") as file:
        file.write(text)
    subprocess.run(["convert", "-density", str(density), inlined, "-trim", "-bordercolor", "white",
                    "-border", "12", "-colors", "32", f"PNG8:{path}"], check=True, timeout=120)


# run by $PYTHON_EXE, which has the klayout module
def layout_image(gds, lyp, image, width):
    import klayout.db as db
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    box = view.cellview(0).layout().top_cell().dbbox()
    height = round(width * box.height() / box.width())
    view.zoom_box(box)
    view.save_image_with_options(image, width, height, 0, 1, 0, box, False)
    print(json.dumps([box.left, box.bottom, box.right, box.top]))


def layout_picture(gds, work, path):
    python = os.environ.get("PYTHON_EXE")
    if not python:
        raise DataError("PYTHON_EXE is not set, so klayout cannot draw the layout")
    lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    image = os.path.join(work, f"{CELL}_layout_raw.png")
    result = subprocess.run([python, os.path.abspath(__file__), "layout", gds, lyp, image, "880"],
                            check=True, capture_output=True, text=True, timeout=300)
    box = json.loads(result.stdout.strip().splitlines()[-1])
    plot_layout(image, box, path)
    return box


# captions and the fragment

def run_caption(made):
    return f"Made on commit {made['commit']} by ``{made['command']}``."


def figure_entry(image, alternative, caption):
    return [f".. figure:: datasheet/{image}", f"   :alt: {alternative}", "", f"   {caption}", ""]


def write_fragment(path, commit, made, size, area, box):
    tools = f"Made on commit {commit} by ``make datasheet-plots``."
    width, height = box[2] - box[0], box[3] - box[1]
    if abs(width - size[0]) < 0.01 and abs(height - size[1]) < 0.01:
        extent = f"{width:.2f} um by {height:.2f} um as in its LEF"
    else:
        extent = f"{width:.2f} um by {height:.2f} um, and {size[0]:.2f} um by {size[1]:.2f} um in its LEF"
    lines = [f".. generated by make datasheet-plots (study/datasheet_plots.py) on commit {commit}", ""]
    lines += figure_entry(f"{CELL}_symbol.png", f"{CELL} symbol",
                          f"Symbol of {CELL} (design/{CELL}/{CELL}.sym), exported by xschem. {tools}")
    lines += figure_entry(f"{CELL}_schematic.png", f"{CELL} schematic",
                          f"Schematic of {CELL} (design/{CELL}/{CELL}.sch), exported by xschem. {tools}")
    lines += figure_entry(f"{CELL}_layout.png", f"{CELL} layout",
                          f"Layout of {CELL}, {extent}, drawn by KLayout. {tools} "
                          f"Its area by the lvs check ({CELL}.area_um2) is {area:.0f} um2. {run_caption(made['lvs'])}")
    lines += figure_entry(f"{CELL}_bode.png", "open-loop gain and phase",
                          "Open-loop gain and phase of the extracted layout (ac bench) at tt, ss_hot and ff_cold, "
                          "with the 10 pF load at an output of 2.5 V and a 5 V supply. "
                          f"{run_caption(made['open_loop'])}")
    lines += figure_entry(f"{CELL}_slew.png", "slew steps",
                          "Follower output (slew bench) on the rising and the falling step of the input "
                          f"between 1.5 V and 3.5 V, with the 10 pF load at tt. {run_caption(made['slew'])}")
    lines += figure_entry(f"{CELL}_gain_output.png", "open-loop gain against output",
                          "Open-loop gain against output (swing bench) at tt, ss_hot and ff_cold and a 5 V supply. "
                          "The points are the output levels that the bench solved, joined by lines. "
                          "The dotted line is the 40 dB that bounds the swing range. "
                          f"{run_caption(made['open_loop'])}")
    lines += figure_entry(f"{CELL}_supply.png", "supply current against temperature",
                          "Current into vdd plus the current into ibias (supply bench) against temperature. "
                          "Each corner keeps its process and its wire R and C, and its temperature is replaced. "
                          f"{run_caption(made['supply'])}")
    with open(path, "w") as file:
        file.write("\n".join(lines).rstrip() + "\n")


def describe(columns):
    parts = [f"{len(next(iter(columns.values())))} rows"]
    for name, values in columns.items():
        parts.append(f"{name} {min(values):.6g} to {max(values):.6g}")
    return ", ".join(parts)


def commit_name():
    result = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"],
                            check=True, capture_output=True, text=True)
    return result.stdout.strip()


def make_plots(arguments):
    data = read_runs(arguments.runs)
    size = read_lef_size(arguments.lef)
    if not os.path.isfile(arguments.gds):
        raise DataError(f"{arguments.gds}: missing")
    for source in (arguments.symbol, arguments.schematic):
        if not os.path.isfile(source):
            raise DataError(f"{source}: missing")

    work = os.path.join(arguments.runs, "pictures")
    os.makedirs(work, exist_ok=True)
    os.makedirs(arguments.out, exist_ok=True)
    out = arguments.out
    plot_bode(data["ac"], os.path.join(out, f"{CELL}_bode.png"))
    plot_slew(data["slew"], os.path.join(out, f"{CELL}_slew.png"))
    plot_gain_output(data["swing"], os.path.join(out, f"{CELL}_gain_output.png"))
    plot_supply(data["supply"], os.path.join(out, f"{CELL}_supply.png"))
    xschem_picture(arguments.symbol, work, os.path.join(out, f"{CELL}_symbol.png"), 48,
                   {"@symname": CELL, "@name": ""}, 0)
    xschem_picture(arguments.schematic, work, os.path.join(out, f"{CELL}_schematic.png"), 288, {}, 0.7)
    box = layout_picture(arguments.gds, work, os.path.join(out, f"{CELL}_layout.png"))
    write_fragment(os.path.join(out, f"{CELL}_figures.rst"), commit_name(), data["made"], size, data["area"], box)


def main():
    parser = argparse.ArgumentParser(prog="datasheet_plots.py")
    commands = parser.add_subparsers(dest="command", required=True)
    plots = commands.add_parser("plots")
    plots.add_argument("--runs", default="build/datasheet")
    plots.add_argument("--out", default="doc/datasheet")
    plots.add_argument("--lef", default=f"build/lef/{CELL}.lef")
    plots.add_argument("--gds", default=f"build/gds/{CELL}.gds")
    plots.add_argument("--symbol", default=f"design/{CELL}/{CELL}.sym")
    plots.add_argument("--schematic", default=f"design/{CELL}/{CELL}.sch")
    read = commands.add_parser("read")
    read.add_argument("kind", choices=sorted(CURVES) + ["supply", "runs"])
    read.add_argument("path")
    layout = commands.add_parser("layout")
    layout.add_argument("gds")
    layout.add_argument("lyp")
    layout.add_argument("image")
    layout.add_argument("width", type=int)
    arguments = parser.parse_args()

    try:
        if arguments.command == "plots":
            make_plots(arguments)
        elif arguments.command == "layout":
            layout_image(arguments.gds, arguments.lyp, arguments.image, arguments.width)
        elif arguments.kind == "supply":
            for corner, values in sorted(read_supply(arguments.path).items()):
                print(corner, " ".join(f"{temperature:g}:{current:g}" for temperature, current in sorted(values.items())))
        elif arguments.kind == "runs":
            data = read_runs(arguments.path)
            print(" ".join(sorted(data)))
        else:
            print(describe(read_curve(arguments.kind, arguments.path)))
    except DataError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
