#!/usr/bin/env python3
# Datasheet plots

import argparse
import io
import math
import os
import re
import sys
import tomllib

PROJECT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIXTURES = os.path.join(PROJECT, "tests", "fixtures", "datasheet")
DEFAULT_RUN = "the working tree of commit ab5cbf8 (2026-12-22)"

# Image settings
WIDTH = 8.4
DPI = 100
COLOURS = 256
PREDICTION_BOUND = 15.0
EDGES = ("rise", "fall")
EDGE_TITLES = {"rise": "Rising edge", "fall": "Falling edge"}

PREDICTION_ROW = re.compile(
    r"^(\S+)\s+(\S+)uA\s+(rise|fall)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(ok|miss\S*|listed\S*)\s*$")
SWEEP_LINE = re.compile(r"^td_(rise|fall)_(\d+)_ns\s*=\s*(\S+)\s*$")


class Failure(Exception):
    pass


def say(text):
    print(f"plots: {text}", file=sys.stderr, flush=True)


def number(text, what, positive=True):
    try:
        value = float(text)
    except ValueError:
        raise Failure(f"{what} is not a number: '{text}'") from None
    if not math.isfinite(value) or (positive and value <= 0):
        raise Failure(f"{what} is not a positive number: '{text}'")
    return value


def read_text(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise Failure(f"cannot read {path}: {error.strerror or error}") from None


# Locked corners
def read_corners(path):
    try:
        limits = tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise Failure(f"{path} is not TOML: {error}") from None
    corners = {}
    for corner in limits.get("corner", []):
        try:
            corners[corner["name"]] = (number(corner["vdd"], f"{path}: vdd"), number(corner["temp"], f"{path}: temp", False))
        except (KeyError, TypeError):
            raise Failure(f"{path} holds a corner without name, vdd or temp") from None
    window = [spec for spec in limits.get("spec", []) if spec.get("name") == "B1_rise_corners"]
    if not corners or len(window) != 1 or "min" not in window[0] or "max" not in window[0]:
        raise Failure(f"{path} holds no corners or no B1_rise_corners window")
    return corners, (window[0]["min"], window[0]["max"])


# One sweep's delays
def sweep_path(folder, bench, corner):
    for path in (os.path.join(folder, bench, corner, "run.log"), os.path.join(folder, bench, f"{corner}.txt")):
        if os.path.exists(path):
            return path
    raise Failure(f"cannot read the {bench} run at {corner} under {folder}")


def read_sweep(folder, bench, corner, points):
    path = sweep_path(folder, bench, corner)
    delays = {edge: {} for edge in EDGES}
    for line in read_text(path).splitlines():
        if not line.startswith("td_"):
            continue
        match = SWEEP_LINE.match(line)
        if not match:
            raise Failure(f"{path}: cannot read '{line.strip()}'")
        edge, key, text = match.groups()
        if key in delays[edge]:
            raise Failure(f"{path}: td_{edge}_{key}_ns is given twice")
        delays[edge][key] = number(text, f"{path}: td_{edge}_{key}_ns")

    # keep the bench's points in order
    series = {}
    for edge in EDGES:
        missing = [key for key, _ in points if key not in delays[edge]]
        if missing:
            raise Failure(f"{path}: no td_{edge}_{missing[0]}_ns")
        series[edge] = [(x, delays[edge][key]) for key, x in points]
    return series


# Silicon temperature table
def read_silicon(path, corners):
    text = read_text(path)
    header = re.search(r"^corner\s+rise ns at ([\d/]+) C", text, re.M)
    if not header or not re.search(r"^silicon temperature: .*(PASS|FAIL)\s*$", text, re.M):
        raise Failure(f"{path}: no silicon table and verdict, the run is incomplete")
    temperatures = [number(t, f"{path}: temperature", False) for t in header.group(1).split("/")]
    count = len(temperatures)
    table = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] not in corners:
            continue
        if len(fields) != 2 * count + 8 or fields[0] in table:
            raise Failure(f"{path}: cannot read '{line.strip()}'")
        values = [number(field, f"{path}: {fields[0]} delay") for field in fields[1:2 * count + 1]]
        segments = [number(field, f"{path}: {fields[0]} segment", False) for field in fields[2 * count + 1:2 * count + 5]]
        kit = number(fields[2 * count + 5], f"{path}: {fields[0]} st")

        # check st against its segments
        if abs(kit - max(abs(value) for value in segments)) > 1:
            raise Failure(f"{path}: {fields[0]} gives st {kit:g} against segments of {max(abs(v) for v in segments):g}")
        table[fields[0]] = {
            "rise": list(zip(temperatures, values[:count])),
            "fall": list(zip(temperatures, values[count:])),
        }
    missing = [name for name in corners if name not in table]
    if missing:
        raise Failure(f"{path}: no row at {missing[0]}")
    return table


# Prediction check table
def read_prediction(path, corners):
    text = read_text(path)
    if not re.search(r"^prediction check (passed|failed)", text, re.M):
        raise Failure(f"{path}: no verdict of the prediction check, the run is incomplete")
    rows = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) < 2 or fields[0] not in corners or not fields[1].endswith("uA"):
            continue
        match = PREDICTION_ROW.match(line)
        if not match:
            raise Failure(f"{path}: cannot read '{line.strip()}'")
        corner, label, edge = match.group(1, 2, 3)
        where = f"{path}: {corner} {label}uA {edge}"
        stand_in = number(label, f"{where} current")
        ictrl = number(match.group(4), f"{where} ICTRL")
        predicted = number(match.group(9), f"{where} prediction")
        simulated = number(match.group(10), f"{where} simulation")
        error = number(match.group(11), f"{where} error", False)

        # check the printed error against the two delays
        if abs(100 * (predicted - simulated) / simulated - error) > 0.1:
            raise Failure(f"{where}: error {error:+.1f} % does not follow from {predicted} and {simulated} ns")
        key = (corner, stand_in, edge)
        if key in rows:
            raise Failure(f"{where} is given twice")
        rows[key] = (ictrl, predicted, simulated, error)

    # every corner at every current on both edges
    currents = sorted({key[1] for key in rows})
    if len(currents) < 3:
        raise Failure(f"{path}: {len(currents)} currents, not a sweep")
    for corner in corners:
        for current in currents:
            for edge in EDGES:
                if (corner, current, edge) not in rows:
                    raise Failure(f"{path}: no row at {corner} {current:g}uA {edge}")
    return currents, rows


def read_all(options):
    corners, window = read_corners(options.limits)
    supplies = sorted({vdd for vdd, _ in corners.values()})
    temperatures = sorted({temp for _, temp in corners.values()})
    data = {"corners": list(corners), "window": window}

    say(f"reading the supply and temperature runs under {options.spec}")
    data["supply"] = {name: read_sweep(options.spec, "supply", name, [(f"{round(v * 100)}", v) for v in supplies])
                      for name in corners}
    data["temperature"] = {name: read_sweep(options.spec, "temperature", name, [(f"{t:g}", t) for t in temperatures])
                           for name in corners}
    say(f"reading the silicon table {options.silicon}")
    data["silicon"] = read_silicon(options.silicon, corners)
    say(f"reading the prediction table {options.prediction}")
    data["currents"], data["prediction"] = read_prediction(options.prediction, corners)
    return data


# Parsed figures as CSV
def print_figures(data):
    print("source,corner,edge,x,ns")
    for source in ("supply", "temperature", "silicon"):
        for corner in data["corners"]:
            for edge in EDGES:
                for x, delay in data[source][corner][edge]:
                    print(f"{source},{corner},{edge},{x!r},{delay!r}")
    for corner in data["corners"]:
        for edge in EDGES:
            for current in data["currents"]:
                ictrl, predicted, simulated, _ = data["prediction"][(corner, current, edge)]
                print(f"simulated,{corner},{edge},{ictrl!r},{simulated!r}")
                print(f"predicted,{corner},{edge},{ictrl!r},{predicted!r}")


# Corners with identical series
def groups(corners, table):
    merged = []
    for corner in corners:
        for group in merged:
            if table[group[0]] == table[corner]:
                group.append(corner)
                break
        else:
            merged.append([corner])
    return merged


class Plotter:
    def __init__(self, data, folder, run):
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as pyplot
        import matplotlib.ticker as ticker
        from PIL import Image
        matplotlib.rcdefaults()
        matplotlib.rcParams.update({"font.size": 9, "axes.titlesize": 10, "legend.fontsize": 8})
        self.pyplot = pyplot
        self.ticker = ticker
        self.image = Image
        self.data = data
        self.folder = folder
        self.run = run
        palette = matplotlib.colormaps["tab10"]
        self.colours = {name: palette(index % 10) for index, name in enumerate(data["corners"])}

    def figure(self, height, rows, columns, **options):
        figure, axes = self.pyplot.subplots(rows, columns, figsize=(WIDTH, height), squeeze=False, **options)
        return figure, axes

    def save(self, figure, name, source):
        figure.text(0.01, 0.012, f"Source: {source}.", fontsize=7, color="0.3", ha="left", va="bottom")
        path = os.path.join(self.folder, f"datasheet_{name}.png")

        # Write through Pillow with a palette and no Software tag, which keeps each
        # file near 25 kB and lets a rerun give the same bytes.
        buffer = io.BytesIO()
        figure.savefig(buffer, format="png", dpi=DPI, metadata={"Software": None})
        self.pyplot.close(figure)
        buffer.seek(0)
        picture = self.image.open(buffer).convert("RGB")
        picture = picture.quantize(COLOURS, method=self.image.Quantize.MEDIANCUT, dither=self.image.Dither.NONE)
        picture.save(path, format="PNG", optimize=True)
        say(f"wrote {path}")
        return path

    def window(self, axis, delays):
        low, high = self.data["window"]
        for limit in (low, high):
            axis.axhline(limit, color="0.5", linestyle="--", linewidth=0.8)
        axis.set_ylim(min(low, min(delays)) - 0.3, max(high, max(delays)) + 0.3)

    def plain_log(self, axis, name, ticks):
        scale = getattr(axis, f"{name}axis")
        getattr(axis, f"set_{name}scale")("log")
        scale.set_major_locator(self.ticker.FixedLocator(ticks))
        scale.set_major_formatter(self.ticker.FormatStrFormatter("%g"))
        scale.set_minor_formatter(self.ticker.NullFormatter())

    def sweeps(self, axis, table, edge, xlabel, delays):
        for group in groups(self.data["corners"], table):
            points = table[group[0]][edge]
            axis.plot([x for x, _ in points], [y for _, y in points], marker="o", markersize=3.5,
                      linewidth=1.2, color=self.colours[group[0]], label=", ".join(group))
        self.window(axis, delays)
        axis.set_xlabel(xlabel)
        axis.grid(True, color="0.9")

    def delays(self, *sources):
        return [y for source in sources for series in self.data[source].values() for edge in EDGES for _, y in series[edge]]

    def legend(self, figure, axis, right):
        handles, labels = axis.get_legend_handles_labels()
        figure.legend(handles, labels, loc="center left", bbox_to_anchor=(right + 0.01, 0.5), frameon=False)

    # Delay against VDD
    def supply(self):
        figure, axes = self.figure(4.4, 1, 2, sharey=True)
        for axis, edge in zip(axes[0], EDGES):
            self.sweeps(axis, self.data["supply"], edge, "VDD (V)", self.delays("supply"))
            axis.set_title(EDGE_TITLES[edge])
            axis.set_xticks(sorted({x for x, _ in self.data["supply"][self.data["corners"][0]][edge]}))
        axes[0][0].set_ylabel("Delay (ns)")
        figure.suptitle("komdelay_8n with its reference, delay against VDD at each corner's temperature and passives")
        figure.subplots_adjust(left=0.08, right=0.76, top=0.86, bottom=0.2, wspace=0.08)
        self.legend(figure, axes[0][0], 0.76)
        return self.save(figure, "vdd", f"supply bench of the signoff run of {self.run}. "
                         "Dashed lines are B1's limits, which hold at each corner's own point")

    # Delay against temperature
    def temperature(self):
        figure, axes = self.figure(6.6, 2, 2, sharex=True, sharey=True)
        rows = (("temperature", "resistor flat (signoff)"), ("silicon", "kit's resistor coefficients"))
        for row, (source, title) in enumerate(rows):
            for column, edge in enumerate(EDGES):
                axis = axes[row][column]
                self.sweeps(axis, self.data[source], edge, "Temperature (°C)" if row else "",
                            self.delays("temperature", "silicon"))
                axis.set_title(f"{EDGE_TITLES[edge]}, {title}")
                axis.set_xticks(sorted({x for x, _ in self.data[source][self.data["corners"][0]][edge]}))
            axes[row][0].set_ylabel("Delay (ns)")
        figure.suptitle("komdelay_8n with its reference, delay against temperature at each corner's VDD and passives")
        figure.subplots_adjust(left=0.08, right=0.76, top=0.9, bottom=0.13, wspace=0.08, hspace=0.25)
        self.legend(figure, axes[1][0], 0.76)
        return self.save(figure, "temperature", f"temperature bench of the signoff run (flat) and make check-silicon "
                         f"(kit's coefficients) of {self.run}. Dashed lines are B1's limits")

    def prediction_points(self, axis, x_of, y_of):
        for corner in self.data["corners"]:
            for edge in EDGES:
                rows = [self.data["prediction"][(corner, current, edge)] for current in self.data["currents"]]
                filled = edge == "rise"
                axis.plot([x_of(row) for row in rows], [y_of(row) for row in rows], linestyle="-" if filled else "none",
                          linewidth=1, marker="o" if filled else "s", markersize=4 if filled else 5,
                          color=self.colours[corner], markerfacecolor=self.colours[corner] if filled else "none",
                          label=corner if filled else None)

    # Delay against ICTRL
    def ictrl(self):
        figure, axes = self.figure(5.0, 1, 1)
        axis = axes[0][0]
        self.prediction_points(axis, lambda row: row[0], lambda row: row[2])
        middle = self.data["currents"][len(self.data["currents"]) // 2]
        axis.axvline(middle, color="0.5", linestyle=":", linewidth=0.8)
        axis.annotate(f"operating point, {middle:g} µA stand-in", (middle, 0.97), xycoords=("data", "axes fraction"),
                      xytext=(4, 0), textcoords="offset points", fontsize=8, color="0.3", va="top")
        self.plain_log(axis, "x", [5, 7, 10, 15, 20, 30, 50])
        self.plain_log(axis, "y", [3, 4, 5, 6, 8, 10, 12, 15, 20])
        axis.set_xlabel("ICTRL in the mirror output (µA)")
        axis.set_ylabel("Simulated delay (ns)")
        axis.grid(True, which="both", color="0.9")
        axis.set_title("Element alone on a stand-in current, schematic with Q and QB's wiring\n"
                       "circles and line rising edge, open squares falling edge")
        figure.subplots_adjust(left=0.1, right=0.8, top=0.88, bottom=0.16)
        self.legend(figure, axis, 0.8)
        return self.save(figure, "ictrl", f"make check-prediction of {self.run}")

    # Prediction against simulation
    def prediction(self):
        figure, axes = self.figure(4.6, 1, 2)
        left, right = axes[0]
        self.prediction_points(left, lambda row: row[2], lambda row: row[1])
        delays = [value for row in self.data["prediction"].values() for value in row[1:3]]
        span = [min(delays) * 0.8, max(delays) * 1.25]
        left.plot(span, span, color="0.3", linewidth=0.8)
        for factor in (1 - PREDICTION_BOUND / 100, 1 + PREDICTION_BOUND / 100):
            left.plot(span, [value * factor for value in span], color="0.5", linestyle="--", linewidth=0.8)
        for name in ("x", "y"):
            self.plain_log(left, name, [3, 4, 6, 8, 10, 15, 20])
        left.set_xlim(span)
        left.set_ylim(span)
        left.set_xlabel("Simulated delay (ns)")
        left.set_ylabel("Predicted delay (ns)")
        left.set_title("Model against ngspice")

        self.prediction_points(right, lambda row: row[0], lambda row: row[3])
        for limit in (-PREDICTION_BOUND, PREDICTION_BOUND):
            right.axhline(limit, color="0.5", linestyle="--", linewidth=0.8)
        right.axhline(0, color="0.3", linewidth=0.8)
        self.plain_log(right, "x", [5, 10, 20, 50])
        right.set_ylim(-PREDICTION_BOUND * 1.2, PREDICTION_BOUND * 1.2)
        right.set_xlabel("ICTRL in the mirror output (µA)")
        right.set_ylabel("Error of the prediction (%)")
        right.set_title("Error, dashed lines the check's bound")
        for axis in (left, right):
            axis.grid(True, which="both", color="0.9")
        figure.subplots_adjust(left=0.09, right=0.83, top=0.9, bottom=0.2, wspace=0.3)
        self.legend(figure, left, 0.83)
        return self.save(figure, "prediction", f"make check-prediction of {self.run}. "
                         "Circles rising edge, open squares falling edge")


def arguments():
    parser = argparse.ArgumentParser(description="Write the datasheet's plots.")
    parser.add_argument("--spec", help="folder holding supply/ and temperature/ runs (signoff's spec folder)")
    parser.add_argument("--silicon", help="saved output of make check-silicon")
    parser.add_argument("--prediction", help="saved output of make check-prediction")
    parser.add_argument("--limits", default=os.path.join(PROJECT, "signoff", "komdelay.limits.toml"))
    parser.add_argument("--run", help="the run and commit to name on every plot, needed with other inputs")
    parser.add_argument("--out", default=os.path.join(PROJECT, "doc"), help="folder of the PNG files")
    parser.add_argument("--figures", action="store_true", help="print every parsed figure as CSV")
    options = parser.parse_args()

    # fall back on the fixtures, which name their own run
    given = any(value is not None for value in (options.spec, options.silicon, options.prediction))
    if given and options.run is None:
        raise Failure("name the run and commit of other inputs with --run")
    options.spec = options.spec or os.path.join(FIXTURES, "spec")
    options.silicon = options.silicon or os.path.join(FIXTURES, "silicon.txt")
    options.prediction = options.prediction or os.path.join(FIXTURES, "prediction.txt")
    options.run = options.run or DEFAULT_RUN
    return options


def main():
    try:
        options = arguments()
        data = read_all(options)
        if options.figures:
            print_figures(data)
        try:
            plotter = Plotter(data, options.out, options.run)
        except ImportError:
            raise Failure("matplotlib is not installed (python3 -m pip install matplotlib)") from None

        # write every plot
        os.makedirs(options.out, exist_ok=True)
        for plot in (plotter.supply, plotter.temperature, plotter.ictrl, plotter.prediction):
            plot()
    except Failure as failure:
        say(str(failure))
        return 1
    except OSError as error:
        say(f"cannot write {error.filename}: {error.strerror}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
