# generator of transfer.png, linearity.png, spectrum.png, conversion.png and wakeup.png in doc/images,
# from the records in build/records, run by make plots and make datasheet-plots
import argparse
import math
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

root = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
width_px, height_px, dpi = 600, 400, 100
codes = 128
full_scale_amplitude = codes / 2
lsb_na = 0.3125
drawn_cells = ("necia_bias", "necia_dac", "necia_integrator", "necia_midrail", "necia_comparator")

plt.rcParams.update({
    "font.size": 8,
    "axes.titlesize": 9,
    "legend.fontsize": 7,
    "lines.linewidth": 1.0,
    "axes.grid": True,
    "grid.alpha": 0.3,
})


class RecordError(Exception):
    pass


class Record:
    def __init__(self, path, comments, names, rows):
        self.path = path
        self.name = os.path.basename(path)
        self.comments = comments
        self.names = names
        self.rows = rows

    def comment(self, key):
        if key not in self.comments:
            raise RecordError(f"{self.path}: no '# {key} = ...' line")
        return self.comments[key]

    def number(self, key):
        text = self.comment(key)
        try:
            value = float(text)
        except ValueError:
            raise RecordError(f"{self.path}: {key} '{text}' is not a number")
        if not math.isfinite(value):
            raise RecordError(f"{self.path}: {key} is {text}")
        return value

    def column(self, name):
        if name not in self.names:
            raise RecordError(f"{self.path}: no column {name}")
        return self.rows[:, self.names.index(name)]


# comment lines of "# key = value" (or "# key: value"), then rows of numbers
def read_record(path, names=None, header=False):
    if not os.path.isfile(path):
        raise RecordError(f"{path}: missing")
    comments = {}
    rows = []
    with open(path) as stream:
        lines = stream.read().splitlines()
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text:
            continue
        if text.startswith("#"):
            match = re.match(r"#\s*([A-Za-z_][A-Za-z0-9_]*)\s*[=:]\s*(.*?)\s*$", text)
            if match:
                comments[match.group(1)] = match.group(2)
            continue
        fields = text.split()
        if header and names is None:
            names = fields
            continue
        if len(fields) != len(names):
            raise RecordError(f"{path}: line {number} has {len(fields)} values, not {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise RecordError(f"{path}: line {number} is not numbers: '{text}'")
        if not all(math.isfinite(value) for value in values):
            raise RecordError(f"{path}: line {number} holds a value that is not finite")
        rows.append(values)
    if names is None:
        raise RecordError(f"{path}: no line of column names")
    if len(rows) < 2:
        raise RecordError(f"{path}: fewer than two rows")
    return Record(path, comments, list(names), np.array(rows))


def whole_codes(record, values):
    if np.any(values != np.round(values)) or values.min() < 0 or values.max() > codes - 1:
        raise RecordError(f"{record.path}: a code is not a whole number from 0 to {codes - 1}")
    return values.astype(int)


def model_source(record):
    return f"Model at {record.comment('corner')}, record {record.name}"


# transistor records carry the sign-off tool's run, corner, figures and schematic cells
def transistor_source(*records):
    netlists = []
    for record in records:
        if any(cell in record.comment("schematic") for cell in drawn_cells):
            netlist = "schematic core"
        else:
            netlist = "extracted core (bias, DAC, integrator, mid-rail, comparator)"
        if netlist not in netlists:
            netlists.append(netlist)
    corners = " and ".join(record.comment("corner") for record in records)
    names = ", ".join(record.name for record in records)
    plural = "s" if len(records) > 1 else ""
    return f"Transistors, {', '.join(netlists)}, {corners}, record{plural} {names}"


def figures(record):
    pairs = re.findall(r"([A-Za-z_][A-Za-z0-9_]*)=(\S+?)(?:,|$)", record.comment("figures"))
    if not pairs:
        raise RecordError(f"{record.path}: no figures in its figures line")
    return dict(pairs)


def rising_edges(times, signal, level):
    above = signal > level
    return times[1:][above[1:] & ~above[:-1]]


def spans_high(times, signal, level):
    above = np.concatenate(([False], signal > level, [False]))
    changes = np.flatnonzero(above[1:] != above[:-1])
    return [(times[first], times[last - 1]) for first, last in zip(changes[0::2], changes[1::2])]


def read_ramp(folder, name="model_ramp.txt"):
    record = read_record(os.path.join(folder, name), names=["input_na", "code"])
    record.comment("corner")
    whole_codes(record, record.column("code"))
    if np.any(np.diff(record.column("input_na")) < 0):
        raise RecordError(f"{record.path}: the input does not rise")
    return record


def read_linearity(folder, name="model_linearity.txt"):
    record = read_record(os.path.join(folder, name), names=["code", "dnl_lsb", "inl_lsb"])
    record.comment("corner")
    if not np.array_equal(record.column("code"), np.arange(1, codes - 1)):
        raise RecordError(f"{record.path}: codes are not 1 to {codes - 2} in order")
    return record


def read_sine(folder):
    record = read_record(os.path.join(folder, "model_sine.txt"), names=["index", "code"])
    record.comment("corner")
    points = len(record.rows)
    if points != 1024:
        raise RecordError(f"{record.path}: {points} conversions, not 1024")
    if not np.array_equal(np.diff(record.column("index")), np.ones(points - 1)):
        raise RecordError(f"{record.path}: indices are not consecutive")
    whole_codes(record, record.column("code"))
    frequency = record.number("frequency_hz")
    rate = record.number("sample_rate_hz")
    record.number("sndr_db")
    if frequency <= 0 or rate <= 0:
        raise RecordError(f"{record.path}: frequency or sample rate not above zero")

    # without a window the record must hold a whole number of cycles, or the tone leaks
    cycles = frequency * points / rate
    if abs(cycles - round(cycles)) > 0.01 or not 0 < round(cycles) < points / 2:
        raise RecordError(f"{record.path}: {cycles:.4f} cycles in the record, not a whole number")
    return record


def read_conversion(folder):
    record = read_record(os.path.join(folder, "conversion_tt.txt"), header=True)
    times = record.column("time")
    if np.any(np.diff(times) <= 0):
        raise RecordError(f"{record.path}: time does not rise")
    for name in ("node", "hold", "clamp", "strobe", "ready", "valid"):
        record.column(name)
    record.number("iin")
    if "code" not in figures(record):
        raise RecordError(f"{record.path}: no code among its figures")
    supply = record.column("ready").max()
    starts = rising_edges(times, record.column("ready"), supply / 2)
    if len(starts) != 1:
        raise RecordError(f"{record.path}: ready rises {len(starts)} times, not once")
    ends = rising_edges(times, record.column("valid"), supply / 2)
    ends = ends[ends > starts[0]]
    if len(ends) == 0:
        raise RecordError(f"{record.path}: no valid after ready")
    record.start, record.end = starts[0], ends[0]
    return record


def read_wakeup(folder, corner):
    record = read_record(os.path.join(folder, f"wakeup_{corner}.txt"), header=True)
    times = record.column("time")
    if np.any(np.diff(times) <= 0):
        raise RecordError(f"{record.path}: time does not rise")
    for name in ("node", "hold", "vmid", "ibn"):
        record.column(name)
    if record.comment("corner") != corner:
        raise RecordError(f"{record.path}: corner {record.comment('corner')}, not {corner}")
    record.comment("schematic")
    power_down = record.column("pd")
    falls = times[1:][(power_down[1:] < power_down[0] / 2) & (power_down[:-1] >= power_down[0] / 2)]
    if power_down[0] <= 0 or len(falls) != 1:
        raise RecordError(f"{record.path}: pd is not released exactly once")
    record.release = falls[0]
    return record


def new_figure(rows=1, heights=None):
    figure, axes = plt.subplots(rows, 1, figsize=(width_px / dpi, height_px / dpi), dpi=dpi, sharex=True,
                                gridspec_kw={"height_ratios": heights} if heights else None)
    return figure, np.atleast_1d(axes)


# the caption names the source and the run; the picture is written whole or not at all
def save(figure, images, name, caption, run):
    figure.text(0.01, 0.035, caption, fontsize=7)
    if run:
        figure.text(0.01, 0.008, f"run: {run}", fontsize=6, color="0.35")
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    path = os.path.join(images, name)
    partial = path + ".partial"
    metadata = {"Software": "doc/plots/datasheet_plots.py", "Source": caption + (f"; run: {run}" if run else "")}
    try:
        figure.savefig(partial, format="png", dpi=dpi, metadata=metadata)
        os.replace(partial, path)
    finally:
        plt.close(figure)
        if os.path.exists(partial):
            os.remove(partial)
    print(f"datasheet_plots: wrote {os.path.relpath(path, root)}")


# the two modes' ramps: conversions back to back, and readings with sleep between them
ramp_files = {"continuous": "model_ramp.txt", "single shot": "model_single_ramp.txt"}
linearity_files = {"continuous": "model_linearity.txt", "single shot": "model_single_linearity.txt"}
read_words = {"continuous": "conversions", "single shot": "readings"}


def plot_transfer(folder, images, mode="continuous"):
    record = read_ramp(folder, ramp_files[mode])
    inputs = record.column("input_na")
    figure, (axes,) = new_figure()
    ideal_inputs = np.linspace(-20, 20, 4001)
    ideal = np.clip(np.floor(codes / 2 + ideal_inputs / lsb_na), 0, codes - 1)
    axes.plot(ideal_inputs, ideal, color="0.6", linestyle="--", label="ideal, floor(64 + iin / 0.3125 nA)")
    axes.step(inputs, record.column("code"), where="post", color="C0", label="model")
    axes.set_xlabel("input current (nA)")
    axes.set_ylabel("code")
    axes.set_xlim(-20.5, 20.5)
    axes.set_ylim(-2, codes + 1)
    axes.set_title(f"Transfer characteristic, {mode}, slow ramp, {len(inputs)} {read_words[mode]}")
    axes.legend(loc="upper left")
    name = "transfer.png" if mode == "continuous" else "transfer_single_shot.png"
    return lambda: save(figure, images, name, model_source(record), record.comments.get("run"))


def plot_linearity(folder, images, mode="continuous"):
    record = read_linearity(folder, linearity_files[mode])
    code = record.column("code")
    figure, (dnl_axes, inl_axes) = new_figure(2)
    dnl = record.column("dnl_lsb")
    inl = record.column("inl_lsb")
    dnl_axes.bar(code, dnl, width=0.8, color="C0")
    dnl_axes.set_ylabel("DNL (LSB)")
    dnl_axes.set_title(f"Linearity, {mode}, DNL {dnl.min():+.2f} to {dnl.max():+.2f} LSB, "
                       f"INL {inl.min():+.2f} to {inl.max():+.2f} LSB")
    inl_axes.plot(code, inl, color="C1", marker=".", markersize=3)
    inl_axes.set_ylabel("INL (LSB)")
    inl_axes.set_xlabel("code")
    inl_axes.set_xlim(0, codes - 1)
    name = "linearity.png" if mode == "continuous" else "linearity_single_shot.png"
    return lambda: save(figure, images, name, model_source(record), record.comments.get("run"))


# one-sided amplitude of each bin against a full-scale sine of 64 codes
def spectrum_dbfs(code):
    amplitude = 2 * np.abs(np.fft.rfft(code - code.mean())) / len(code)
    return 20 * np.log10(np.maximum(amplitude, 1e-9) / full_scale_amplitude)


def plot_spectrum(folder, images):
    record = read_sine(folder)
    code = record.column("code")
    points = len(code)
    rate = record.number("sample_rate_hz")
    frequency = record.number("frequency_hz")

    level = spectrum_dbfs(code)
    bins = np.arange(1, points // 2 + 1)
    tone = int(round(frequency * points / rate))

    figure, (axes,) = new_figure()
    axes.plot(bins * rate / points, level[bins], color="C0",
              label=f"model, SNDR {record.number('sndr_db'):.1f} dB")
    axes.plot(tone * rate / points, level[tone], "o", color="C3", markersize=4,
              label=f"signal, {level[tone]:.1f} dBFS")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("amplitude (dBFS)")
    axes.set_xlim(0, rate / 2)
    axes.set_ylim(min(-120, level[bins].min() - 5), 5)
    axes.set_title(f"Spectrum of a {frequency:.2f} Hz sine, {points} conversions at {rate:.1f} S/s, no window")
    axes.legend(loc="upper right")
    return lambda: save(figure, images, "spectrum.png", model_source(record), record.comments.get("run"))


def plot_conversion(folder, images):
    record = read_conversion(folder)
    times = record.column("time")
    supply = record.column("ready").max()
    before = 30e-6
    shown = (times >= record.start - before) & (times <= record.end + 10e-6)
    microseconds = 1e6 * (times[shown] - record.start)

    figure, (axes,) = new_figure()
    axes.plot(microseconds, record.column("node")[shown], color="C0", label="node")
    axes.plot(microseconds, record.column("hold")[shown], color="C1", label="hold")
    if "vmid" in record.names:
        axes.plot(microseconds, record.column("vmid")[shown], color="0.5", linewidth=0.6, label="vmid")
    clamped = False
    for first, last in spans_high(times[shown], record.column("clamp")[shown], supply / 2):
        axes.axvspan(1e6 * (first - record.start), 1e6 * (last - record.start), color="C2", alpha=0.25,
                     linewidth=0, label=None if clamped else "clamp closed")
        clamped = True
    strobes = rising_edges(times[shown], record.column("strobe")[shown], supply / 2)
    axes.plot(1e6 * (strobes - record.start), np.full(len(strobes), 0.985), "v", color="C3", markersize=5,
              transform=axes.get_xaxis_transform(), label="strobe")
    axes.set_xlabel("time from ready (us)")
    axes.set_ylabel("voltage (V)")
    axes.set_xlim(microseconds[0], microseconds[-1])
    code = figures(record)["code"]
    input_na = 1e9 * record.number("iin")
    axes.set_title(f"One conversion at {input_na:+.0f} nA, code {code}, seven trials of 136 us")
    axes.legend(loc="center right", ncol=2)
    run = record.comments.get("run")
    return lambda: save(figure, images, "conversion.png", transistor_source(record), run)


def plot_wakeup(folder, images):
    records = [read_wakeup(folder, "tt"), read_wakeup(folder, "ss_cold")]
    dotted = (0, (2, 3))

    # node and hold sit on vmid through the closed clamp, so they are drawn thin over a wide vmid
    figure, (voltage_axes, current_axes) = new_figure(2, heights=[2, 1])
    for record, color in zip(records, ("C0", "C3")):
        times = record.column("time")
        shown = times >= record.release - 5e-6
        microseconds = 1e6 * (times[shown] - record.release)
        corner = record.comment("corner")
        vmid = record.column("vmid")
        voltage_axes.plot(microseconds, vmid[shown], color=color, linewidth=4, alpha=0.3)
        voltage_axes.plot(microseconds, record.column("node")[shown], color=color, linewidth=0.8)
        voltage_axes.plot(microseconds, record.column("hold")[shown], color="k", linewidth=0.8, linestyle=dotted)
        voltage_axes.annotate(f"{corner}, {vmid[-1]:.3f} V", (microseconds[-1], vmid[-1]), xytext=(-4, 6),
                              textcoords="offset points", ha="right", color=color)
        current_axes.plot(microseconds, -1e9 * record.column("ibn")[shown], color=color, label=corner)
    voltage_axes.plot([], [], color="0.5", linewidth=4, alpha=0.3, label="vmid")
    voltage_axes.plot([], [], color="0.5", linewidth=0.8, label="node")
    voltage_axes.plot([], [], color="k", linewidth=0.8, linestyle=dotted, label="hold")
    voltage_axes.set_ylabel("voltage (V)")
    voltage_axes.set_ylim(-0.05, 0.7)
    voltage_axes.set_title("Wake-up from power-down release at 0 nA, clamp closed")
    voltage_axes.legend(loc="center right")
    current_axes.set_ylabel("ibn to DAC (nA)")
    current_axes.set_xlabel("time from pd release (us)")
    current_axes.set_xlim(microseconds[0], microseconds[-1])
    current_axes.legend(loc="lower right", ncol=2)
    run = records[0].comments.get("run")
    return lambda: save(figure, images, "wakeup.png", transistor_source(*records), run)


plots = {
    "transfer": plot_transfer,
    "linearity": plot_linearity,
    "transfer_single_shot": lambda folder, images: plot_transfer(folder, images, "single shot"),
    "linearity_single_shot": lambda folder, images: plot_linearity(folder, images, "single shot"),
    "spectrum": plot_spectrum,
    "conversion": plot_conversion,
    "wakeup": plot_wakeup,
}


def main():
    parser = argparse.ArgumentParser(description="datasheet plots from the recorded runs")
    parser.add_argument("--records", default=os.path.join(root, "build", "records"))
    parser.add_argument("--images", default=os.path.join(root, "doc", "images"))
    parser.add_argument("plot", nargs="*", help="any of " + ", ".join(plots) + "; all when none is named")
    arguments = parser.parse_args()
    chosen = arguments.plot or list(plots)
    unknown = [name for name in chosen if name not in plots]
    if unknown:
        parser.error("no plot named " + ", ".join(unknown))

    # every record is read and checked before any picture is written
    try:
        writers = [plots[name](arguments.records, arguments.images) for name in chosen]
    except RecordError as error:
        sys.exit(f"datasheet_plots: {error}")
    os.makedirs(arguments.images, exist_ok=True)
    for write in writers:
        write()


if __name__ == "__main__":
    main()
