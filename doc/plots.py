#!/usr/bin/env python3
"""Draws the datasheet's curves into doc/img from the runs of make datasheet.

Each source is one or more signoff sim output folders, searched for spec/BENCH/CORNER.
"""

import argparse
import math
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
MODEL_AC = ("frequency_hz", "model_re", "model_im", "transistor_re", "transistor_im")
MODEL_ECG = ("time_s", "input_v", "output_v")
WIDTH_PX = 640
HEIGHT_PX = 400
DPI = 100
MAX_BYTES = 100_000
STEP_WINDOW = (10e-6, 100e-6)


class PlotError(Exception):
    pass


# run folders

def run_folder(roots, bench, corner):
    """The one folder of bench at corner under the output folders roots."""
    found = [pathlib.Path(root) / "spec" / bench / corner for root in roots]
    found = [folder for folder in found if folder.is_dir()]
    places = ", ".join(str(root) for root in roots)
    if not found:
        raise PlotError(f"no run of bench {bench} at {corner} under {places}")
    if len(found) > 1:
        raise PlotError(f"bench {bench} at {corner} was run in more than one of {places}")
    return found[0]


# model files

def split_fields(line):
    return [word for word in re.split(r"[,\s]+", line.strip()) if word]


def read_columns(path, names):
    """Named columns of a table with one header line and spaces or commas between fields."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    lines = [(number, line) for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1)]
    lines = [(number, line) for number, line in lines if line.strip()]
    if not lines:
        raise PlotError(f"{path}: empty")

    # numpy.savetxt puts '# ' before its header
    header = split_fields(lines[0][1].lstrip("#"))
    for name in header:
        if header.count(name) > 1:
            raise PlotError(f"{path}: column {name} appears twice")
        if name not in names:
            raise PlotError(f"{path}: unknown column {name!r} in the header, expected {' '.join(names)}")
    for name in names:
        if name not in header:
            raise PlotError(f"{path}: no column {name} (found {' '.join(header) or 'nothing'})")

    rows = []
    for number, line in lines[1:]:
        words = split_fields(line)
        if len(words) != len(header):
            raise PlotError(f"{path}:{number}: {len(words)} values under {len(header)} names")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise PlotError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise PlotError(f"{path}:{number}: nan or inf in {line.strip()!r}")
        rows.append(values)
    if len(rows) < 2:
        raise PlotError(f"{path}: {len(rows)} data rows, at least 2 are needed")
    table = np.array(rows)
    return {name: table[:, header.index(name)] for name in names}


def increasing(path, name, values):
    if np.any(np.diff(values) <= 0):
        raise PlotError(f"{path}: {name} is not strictly increasing")


def read_model_ac(path):
    """Frequency (Hz), the model's gain and the transistors' gain, both complex."""
    columns = read_columns(path, MODEL_AC)
    frequency = columns["frequency_hz"]
    if frequency[0] <= 0:
        raise PlotError(f"{path}: frequency_hz starts at {frequency[0]:g}")
    increasing(path, "frequency_hz", frequency)
    model = columns["model_re"] + 1j * columns["model_im"]
    transistor = columns["transistor_re"] + 1j * columns["transistor_im"]
    for name, gain in (("model", model), ("transistor", transistor)):
        if np.any(gain == 0):
            raise PlotError(f"{path}: the {name} gain is zero at some frequency")
    return frequency, model, transistor


def read_model_ecg(path):
    """Time (s), differential input at the pins and the model's differential output (V)."""
    columns = read_columns(path, MODEL_ECG)
    time = columns["time_s"]
    increasing(path, "time_s", time)
    return time, columns["input_v"], columns["output_v"]


# bench files

def differential(table, positive, negative, complex_values=False):
    read = table.complex if complex_values else table.real
    return read(positive) - read(negative)


def ac_gain(folder):
    """Frequency and differential gain from the pins to the outputs, at 0 mV of residual."""
    table = measure.read_table(folder / "bandwidth_residual_0mv.txt")
    vin = differential(table, "v(inp)", "v(inn)", True)
    vout = differential(table, "v(outp)", "v(outn)", True)
    if np.any(vin == 0):
        raise PlotError(f"{folder}: the differential input is zero at some frequency")
    return table.real("frequency"), vout / vin


def printed_figure(path, name):
    """The value that a run printed once as `name = number` in its log."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    values = re.findall(rf"^{re.escape(name)} = (\S+)$", path.read_text(errors="replace"), re.MULTILINE)
    if len(values) != 1:
        raise PlotError(f"{path}: {name} printed {len(values)} times, once was expected")
    try:
        value = float(values[0])
    except ValueError:
        raise PlotError(f"{path}: {name} = {values[0]} is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{path}: {name} = {values[0]}")
    return value


def noise_density(folder):
    """Frequency, input-referred noise density (V/sqrt(Hz)) and the bench's total (uVrms)."""
    path = folder / "noise_density.txt"
    table = measure.read_table(path)
    density = table.real("noise1.inoise_spectrum")
    if np.any(density <= 0):
        raise PlotError(f"{path}: the density is not positive everywhere")
    return table.real("frequency"), density, printed_figure(folder / "run.log", "noise_uvrms")


def spectrum(time, signal, fundamental, settle, points=1000, harmonics=10):
    """Spectrum of the whole periods after settle that end the record.

    Returns frequencies, amplitudes over the fundamental's, and the THD in dB of harmonics 2
    to harmonics.
    """
    time = np.asarray(time, float)
    signal = np.asarray(signal, float)
    keep = np.append(np.diff(time) > 0, True)
    time, signal = time[keep], signal[keep]
    period = 1.0 / fundamental
    start = max(settle, time[0])
    periods = int(math.floor((time[-1] - start) / period + 1e-9))
    if periods < 3:
        raise PlotError(f"only {periods} whole periods of {fundamental:g} Hz after {start:g} s, 3 are needed")
    begin = time[-1] - periods * period
    if float(np.median(np.diff(time[time >= begin]))) > period / (4 * harmonics):
        raise PlotError(f"time step too coarse for harmonic {harmonics} of {fundamental:g} Hz")

    count = periods * points
    step = period / points
    values = np.interp(begin + np.arange(count) * step, time, signal)
    amplitudes = 2.0 * np.abs(np.fft.rfft(values - np.mean(values))) / count
    frequencies = np.fft.rfftfreq(count, step)

    orders = periods * np.arange(1, harmonics + 1)
    fundamental_amplitude = amplitudes[orders[0]]
    if fundamental_amplitude <= 0:
        raise PlotError("no fundamental")
    distortion = math.sqrt(float(np.sum(amplitudes[orders[1:]] ** 2)))
    if distortion <= 0:
        raise PlotError("no harmonic content at all")
    thd = 20.0 * math.log10(distortion / fundamental_amplitude)
    return frequencies, amplitudes / fundamental_amplitude, thd


def thd_spectrum(folder):
    settings = measure.Settings(folder / "thd.cfg", "thd")
    table = measure.read_table(folder / "thd.txt")
    return spectrum(
        table.real("time"),
        differential(table, "v(outp)", "v(outn)"),
        settings.number("fundamental"),
        settings.number("settle"),
    )


def edge_time(time, signal, start, stop):
    """10 % to 90 % time (s) of the edge between start and stop."""
    low = float(np.interp(start, time, signal))
    high = float(np.interp(stop, time, signal))
    rate = measure.slew_vpms(time, signal, start, stop, high > low)
    return 0.8 * abs(high - low) / (rate * 1000.0)


def step_moment(time, signal, start, stop):
    """Time at which signal first passes halfway between its values at start and stop."""
    low = float(np.interp(start, time, signal))
    high = float(np.interp(stop, time, signal))
    window = (time >= start) & (time <= stop)
    past = np.nonzero((signal[window] - low) / (high - low) >= 0.5)[0] if high != low else []
    if len(past) == 0:
        raise PlotError(f"no input step between {start:g} s and {stop:g} s")
    return float(time[window][past[0]])


def step_response(folder):
    """Time, differential input and output of the slew bench, and its rise and fall times."""
    settings = measure.Settings(folder / "slew.cfg", "slew")
    table = measure.read_table(folder / "slew.txt")
    time = table.real("time")
    output = differential(table, "v(outp)", "v(outn)")
    vin = differential(table, "v(inp)", "v(inn)")
    edges = {}
    for name in ("rise", "fall"):
        window = (settings.number(name), settings.number(name, index=1))
        edges[name] = (step_moment(time, vin, *window), edge_time(time, output, *window))
    return time, vin, output, edges


def ecg_record(folder):
    """Time, differential input and output of the ecg bench, its settle time, gain and error."""
    settings = measure.Settings(folder / "error.cfg", "error")
    table = measure.read_table(folder / "error.txt")
    time = table.real("time")
    vin = differential(table, "v(inp)", "v(inn)")
    vout = differential(table, "v(outp)", "v(outn)")
    settle = settings.number("settle")
    gain = settings.number("gain", 10.0)
    return time, vin, vout, settle, gain, measure.error_pct(time, vin, vout, settle, gain)


# drawing

def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise PlotError("matplotlib is not installed (pip install matplotlib)") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3, "lines.linewidth": 1.0})
    return plt


def figure(plt, rows=1, columns=1, **options):
    return plt.subplots(
        rows, columns, figsize=(WIDTH_PX / DPI, HEIGHT_PX / DPI), dpi=DPI, layout="constrained", **options
    )


def save(plt, fig, path):
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(fig)
    size = path.stat().st_size
    if size > MAX_BYTES:
        raise PlotError(f"{path}: {size} bytes, more than {MAX_BYTES}")
    print(f"{path}: {size} bytes")


def source_legend(ax, styles, loc):
    from matplotlib.lines import Line2D

    handles = [Line2D([], [], color=COLOURS[corner], label=corner) for corner in CORNERS]
    handles += [Line2D([], [], color="black", linestyle=style, label=label) for label, style in styles]
    ax.legend(handles=handles, loc=loc, ncol=2)


def draw_gain(plt, gains, path):
    fig, ax = figure(plt)
    styles = {"extracted": "-", "schematic": "--", "model": ":"}
    for (source, corner), (frequency, gain) in gains.items():
        ax.semilogx(frequency, 20.0 * np.log10(np.abs(gain)), styles[source], color=COLOURS[corner])
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("differential gain (dB)")
    ax.set_ylim(-30, 30)
    sources = [source for source in styles if any(key[0] == source for key in gains)]
    source_legend(ax, [(source, styles[source]) for source in sources], "lower left")
    save(plt, fig, path)


def draw_noise(plt, densities, path):
    from matplotlib import ticker

    fig, ax = figure(plt)
    for corner, (frequency, density, total) in densities.items():
        ax.loglog(frequency, density * 1e6, color=COLOURS[corner], label=f"{corner}, {total:.1f} uVrms")
    ax.yaxis.set_major_locator(ticker.LogLocator(subs=(1.0, 2.0, 5.0)))
    ax.yaxis.set_major_formatter(ticker.FormatStrFormatter("%g"))
    ax.yaxis.set_minor_formatter(ticker.NullFormatter())
    ax.xaxis.set_major_formatter(ticker.FormatStrFormatter("%g"))
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("input-referred noise (uV/sqrt(Hz))")
    ax.legend(title=f"total from {frequency[0]:g} Hz to {frequency[-1]:.0f} Hz")
    save(plt, fig, path)


def draw_thd(plt, spectra, path):
    fig, ax = figure(plt)
    for corner, (frequencies, amplitudes, thd) in spectra.items():
        shown = (frequencies > 0) & (frequencies <= 1100)
        level = 20.0 * np.log10(np.maximum(amplitudes[shown], 1e-12))
        ax.plot(frequencies[shown], level, color=COLOURS[corner], label=f"{corner}, THD {thd:.1f} dB")
    ax.set_xlim(0, 1100)
    ax.set_ylim(-160, 10)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("differential output (dB of the fundamental)")
    ax.legend(loc="upper right")
    save(plt, fig, path)


def draw_step(plt, steps, path):
    fig, axes = figure(plt, 1, 2, sharey=True)
    for ax, (name, edge_name) in zip(axes, (("rise", "rising"), ("fall", "falling"))):
        for corner, (time, _, output, edges) in steps.items():
            edge, duration = edges[name]
            shown = (time >= edge - STEP_WINDOW[0]) & (time <= edge + STEP_WINDOW[1])
            label = f"{corner}, {duration * 1e6:.1f} us 10-90 %"
            ax.plot((time[shown] - edge) * 1e6, output[shown] * 1e3, color=COLOURS[corner], label=label)
        ax.set_xlabel(f"time from the {edge_name} input step (us)")
        ax.legend(loc="lower right" if name == "rise" else "upper right")
    axes[0].set_ylabel("differential output (mV)")
    save(plt, fig, path)


def draw_ecg(plt, records, path):
    fig, axes = figure(plt, len(records), 1, squeeze=False)
    for ax, (name, (time, vin, vout, settle, gain, place)) in zip(axes[:, 0], records.items()):
        after = time >= settle
        ideal = gain * (vin - np.mean(vin[after]))
        ax.plot(time, ideal * 1e3, color="0.6", linewidth=2.0, label=f"{gain:g} x input at the {place}")
        ax.plot(time, (vout - np.mean(vout[after])) * 1e3, color="tab:blue", label=name)
        ax.set_xlim(settle, time[-1])
        ax.set_ylabel("output, mean removed (mV)")
        ax.legend(loc="upper right")
    axes[-1, 0].set_xlabel("time (s)")
    save(plt, fig, path)


# main

def load(extracted, schematic, model=None):
    """Every curve from the runs, before anything is drawn."""
    data = {"gain": {}, "noise": {}, "thd": {}, "step": {}, "ecg": {}}
    for corner in CORNERS:
        data["gain"]["extracted", corner] = ac_gain(run_folder(extracted, "ac", corner))
        data["gain"]["schematic", corner] = ac_gain(run_folder(schematic, "ac", corner))
        data["noise"][corner] = noise_density(run_folder(extracted, "noise", corner))
        data["thd"][corner] = thd_spectrum(run_folder(extracted, "thd", corner))
        data["step"][corner] = step_response(run_folder(extracted, "slew", corner))

    time, vin, vout, settle, gain, error = ecg_record(run_folder(extracted, "ecg", "tt"))
    transistors = (f"transistors, tt, error {error:.2f} %", (time, vin, vout, settle, gain, "pins"))
    if model:
        for corner in CORNERS:
            frequency, response, _ = read_model_ac(run_folder(model, "model", corner) / "model_ac.txt")
            data["gain"]["model", corner] = (frequency, response)
        # the model's record is judged like the bench's, against its pins after the same settling time
        time, vin, vout = read_model_ecg(run_folder(model, "model", "tt") / "model_ecg.txt")
        error = measure.error_pct(time, vin, vout, settle, gain)
        data["ecg"][f"model, tt, error {error:.2f} %"] = (time, vin, vout, settle, gain, "pins")
    data["ecg"][transistors[0]] = transistors[1]
    return data


def summary(data):
    lines = []
    for (source, corner), (frequency, response) in data["gain"].items():
        at_100, bandwidth = measure.bandwidth(frequency, response)
        lines.append(f"gain {source} {corner}: {at_100:.3f} dB at 100 Hz, -3 dB at {bandwidth / 1e3:.1f} kHz")
    for corner, (frequency, density, total) in data["noise"].items():
        at_10 = 10.0 ** np.interp(1.0, np.log10(frequency), np.log10(density))
        power = density**2
        integral = math.sqrt(float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(frequency))))
        lines.append(
            f"noise {corner}: {at_10 * 1e6:.2f} uV/sqrt(Hz) at 10 Hz, {total:.2f} uVrms printed,"
            f" {integral * 1e6:.2f} uVrms from the density"
        )
    for corner, (_, _, thd) in data["thd"].items():
        lines.append(f"thd {corner}: {thd:.1f} dB")
    for corner, (_, _, _, edges) in data["step"].items():
        lines.append(f"step {corner}: rise {edges['rise'][1] * 1e6:.1f} us, fall {edges['fall'][1] * 1e6:.1f} us (10-90 %)")
    lines += [f"ecg {name}" for name in data["ecg"]]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet curves from the runs of make datasheet.")
    parser.add_argument("--extracted", nargs="+", required=True, help="output folders of the core-extracted runs")
    parser.add_argument("--schematic", nargs="+", required=True, help="output folders of the --schematic ac run")
    parser.add_argument("--model", nargs="+", help="output folders of the model bench's runs")
    parser.add_argument("--out", default="doc/img")
    arguments = parser.parse_args(argv)
    out = pathlib.Path(arguments.out)

    try:
        data = load(arguments.extracted, arguments.schematic, arguments.model)
        print("\n".join(summary(data)))
        plt = pyplot()
        draw_gain(plt, data["gain"], out / "gain.png")
        draw_noise(plt, data["noise"], out / "noise.png")
        draw_thd(plt, data["thd"], out / "thd.png")
        draw_step(plt, data["step"], out / "step.png")
        draw_ecg(plt, data["ecg"], out / "ecg.png")
    except (PlotError, MeasureError) as error:
        print(f"plots.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
