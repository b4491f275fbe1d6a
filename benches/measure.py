#!/usr/bin/env python3
"""Figures from the data that the Busnel benches write with ngspice wrdata.

usage: python3 benches/measure.py KIND [--dir FOLDER]

FOLDER defaults to $SIGNOFF_DIR and holds the deck's settings file, KIND.cfg,
beside its wrdata files. Faulty data, or a figure that cannot be measured,
ends the script with an error before any figure is printed.
"""

import argparse
import math
import os
import pathlib
import re
import sys

import numpy as np


class MeasureError(Exception):
    pass


# wrdata files

def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


class Table:
    """One block of a wrdata file: the scale and the named vectors."""

    def __init__(self, path, header, rows):
        self.path = path
        self.scale_name = header[0].lower()
        self.scale = rows[:, 0]
        self.vectors = {}
        index = 1
        while index < len(header):
            name = header[index].lower()
            if name == self.scale_name:
                raise MeasureError(f"{path}: the scale repeats in the header, set wr_singlescale")
            # a complex vector takes two columns under one name
            if index + 1 < len(header) and header[index + 1].lower() == name:
                values = rows[:, index] + 1j * rows[:, index + 1]
                index += 2
            else:
                values = rows[:, index]
                index += 1
            if name in self.vectors:
                raise MeasureError(f"{path}: vector {name} appears twice")
            self.vectors[name] = values

    def __len__(self):
        return len(self.scale)

    def vector(self, name):
        name = name.lower()
        if name == self.scale_name:
            return self.scale
        if name not in self.vectors:
            found = " ".join([self.scale_name, *self.vectors]) or "nothing"
            raise MeasureError(f"{self.path}: no column {name} (found {found})")
        return self.vectors[name]

    def real(self, name):
        values = self.vector(name)
        if np.iscomplexobj(values):
            raise MeasureError(f"{self.path}: {name} is complex, a real vector was expected")
        return values

    def complex(self, name):
        values = self.vector(name)
        if not np.iscomplexobj(values):
            raise MeasureError(f"{self.path}: {name} is real, a complex (ac) vector was expected")
        return values


def read_blocks(path):
    """Every block of a wrdata file; appended runs start with a new header."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    blocks = []
    header = None
    rows = []

    def close():
        if header is None:
            return
        if not rows:
            raise MeasureError(f"{path}: header {' '.join(header)} has no data")
        blocks.append(Table(path, header, np.array(rows, dtype=float)))

    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if not _is_number(words[0]):
            close()
            header = words
            rows = []
            continue
        if header is None:
            raise MeasureError(f"{path}:{number}: data before any header, set wr_vecnames")
        if len(words) != len(header):
            raise MeasureError(f"{path}:{number}: {len(words)} values under {len(header)} names")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: nan or inf in {line.strip()!r}")
        rows.append(values)
    close()
    if not blocks:
        raise MeasureError(f"{path}: empty")
    return blocks


def read_table(path):
    blocks = read_blocks(path)
    if len(blocks) != 1:
        raise MeasureError(f"{path}: {len(blocks)} runs in one file, one was expected")
    table = blocks[0]
    if len(table) < 2:
        raise MeasureError(f"{path}: only {len(table)} row")
    if np.any(np.diff(table.scale) < 0):
        raise MeasureError(f"{path}: {table.scale_name} is not increasing")
    return table


# settings

SETTINGS = {
    "error": {"settle": 1, "gain": 1},
    "thd": {"fundamental": 1, "settle": 1},
    "slew": {"rise": 2, "fall": 2},
    "settle": {"case": 1, "band": 3},
    "loop": {"case": 1},
    "bandwidth": {"case": 1, "reference": 1},
    "noise_shares": {"group": 2},
    "range": {"band": 2, "case": 1, "symmetric": 1},
    "swing": {"fundamental": 1, "settle": 1, "rest": 2, "thd": 1, "step": 2},
    "recovery": {"step": 1, "rest": 2, "size": 1, "gain": 1, "band": 1},
}

REPEATED = {"case", "band", "group", "symmetric", "step"}


class Settings:
    """KIND.cfg: one setting a line, a key and its values (`settle 0.02`), times in s."""

    def __init__(self, path, kind):
        self.path = pathlib.Path(path)
        self.entries = {}
        if not self.path.is_file():
            raise MeasureError(f"{self.path}: missing")
        allowed = SETTINGS[kind]
        for number, line in enumerate(self.path.read_text(errors="replace").splitlines(), 1):
            words = line.split()
            if not words or words[0].startswith(("#", "*")):
                continue
            key = words[0].lower()
            if key not in allowed:
                raise MeasureError(f"{self.path}:{number}: unknown setting {key}")
            if len(words) - 1 != allowed[key]:
                raise MeasureError(f"{self.path}:{number}: {key} takes {allowed[key]} value(s)")
            if key in self.entries and key not in REPEATED:
                raise MeasureError(f"{self.path}:{number}: {key} is set twice")
            self.entries.setdefault(key, []).append(words[1:])

    def number(self, key, default=None, index=0):
        if key not in self.entries:
            if default is None:
                raise MeasureError(f"{self.path}: no {key} setting")
            return default
        word = self.entries[key][0][index]
        try:
            value = float(word)
        except ValueError:
            raise MeasureError(f"{self.path}: {key} {word} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{self.path}: {key} is {word}")
        return value

    def cases(self):
        names = [words[0] for words in self.entries.get("case", [])]
        if not names:
            raise MeasureError(f"{self.path}: no case listed")
        for name in names:
            if not re.fullmatch(r"[A-Za-z0-9_]+", name):
                raise MeasureError(f"{self.path}: case name {name} is not a plain word")
        if len(set(names)) != len(names):
            raise MeasureError(f"{self.path}: a case is listed twice")
        return names


# helpers

def _unique_times(time, *signals):
    # ngspice can repeat a time point at a breakpoint: keep the last sample
    keep = np.append(np.diff(time) > 0, True)
    return (time[keep], *(signal[keep] for signal in signals))


def _rms(values):
    return float(np.sqrt(np.mean(np.square(values))))


def _uniform(time, signal, start, stop, count):
    grid = np.linspace(start, stop, count)
    return grid, np.interp(grid, time, signal)


def _crossing(time, values, level, start_index=0):
    """First upward crossing of level at or after start_index, interpolated."""
    above = values >= level
    if above[start_index]:
        return float(time[start_index])
    hits = np.nonzero(~above[start_index:-1] & above[start_index + 1:])[0]
    if len(hits) == 0:
        return None
    index = start_index + int(hits[0])
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


# error

def error_pct(time, vin_d, vout_d, settle, gain=10.0):
    """RMS error of vout_d against gain * vin_d after settle, in % of the ideal output."""
    time, vin_d, vout_d = _unique_times(np.asarray(time, float), np.asarray(vin_d, float), np.asarray(vout_d, float))
    window = time >= settle
    if np.count_nonzero(window) < 10 or time[-1] <= settle:
        raise MeasureError(f"fewer than 10 samples after the settling time {settle:g} s")
    # start on a sample so that nothing before the window leaks in
    start = float(time[window][0])
    step = float(np.median(np.diff(time[window])))
    count = int(min(max((time[-1] - start) / step, 1000), 4_000_000)) + 1
    _, vin = _uniform(time, vin_d, start, time[-1], count)
    _, vout = _uniform(time, vout_d, start, time[-1], count)
    ideal = gain * (vin - np.mean(vin))
    error = (vout - np.mean(vout)) - ideal
    reference = _rms(ideal)
    if reference == 0:
        raise MeasureError("the input is flat after the settling time")
    return 100.0 * _rms(error) / reference


# thd

def harmonic_amplitudes(time, signal, fundamental, settle, harmonics=10, points=1000):
    """Peak amplitudes of harmonics 1..harmonics from whole periods at the end of the record.

    Returns the amplitudes and the time at which the periods begin.
    """
    time, signal = _unique_times(np.asarray(time, float), np.asarray(signal, float))
    if fundamental <= 0:
        raise MeasureError(f"fundamental {fundamental:g} Hz")
    period = 1.0 / fundamental
    start = max(settle, time[0])
    periods = int(math.floor((time[-1] - start) / period + 1e-9))
    if periods < 3:
        raise MeasureError(f"only {periods} whole periods of {fundamental:g} Hz after {start:g} s, 3 are needed")
    begin = time[-1] - periods * period
    inside = time[(time >= begin)]
    if float(np.median(np.diff(inside))) > period / (4 * harmonics):
        raise MeasureError(f"time step too coarse for harmonic {harmonics} of {fundamental:g} Hz")
    count = periods * points
    grid = begin + np.arange(count) * (period / points)
    values = np.interp(grid, time, signal)
    values = values - np.mean(values)
    amplitudes = []
    for order in range(1, harmonics + 1):
        phasor = np.sum(values * np.exp(-2j * np.pi * order * fundamental * (grid - begin)))
        amplitudes.append(2.0 * abs(phasor) / count)
    return np.array(amplitudes), float(begin)


def thd_db(time, signal, fundamental, settle, harmonics=10, points=1000):
    """THD of signal from whole periods at the end of the record, harmonics 2..harmonics."""
    amplitudes, _ = harmonic_amplitudes(time, signal, fundamental, settle, harmonics, points)
    if amplitudes[0] <= 0:
        raise MeasureError("no fundamental")
    distortion = math.sqrt(float(np.sum(amplitudes[1:] ** 2)))
    if distortion <= 0:
        raise MeasureError("no harmonic content at all")
    return 20.0 * math.log10(distortion / amplitudes[0])


# swing

def at_distortion(thds, limit, *series):
    """Each series interpolated where thds (dB, one per amplitude step) first reaches limit."""
    thds = np.asarray(thds, float)
    if len(thds) < 2:
        raise MeasureError("fewer than two amplitude steps")
    if thds[0] >= limit:
        raise MeasureError(f"THD is {thds[0]:.4g} dB at the smallest amplitude, already at {limit:g} dB")
    reached = np.nonzero(thds >= limit)[0]
    if len(reached) == 0:
        raise MeasureError(f"THD stays below {limit:g} dB up to the largest amplitude ({thds[-1]:.4g} dB)")
    index = int(reached[0])
    fraction = (limit - thds[index - 1]) / (thds[index] - thds[index - 1])
    return [float(values[index - 1] + fraction * (values[index] - values[index - 1])) for values in map(np.asarray, series)]


def _mean_between(time, signal, start, stop):
    # stop is left out, since a step or a sine starts there
    window = (time >= start) & (time < stop)
    if np.count_nonzero(window) < 10:
        raise MeasureError(f"fewer than 10 samples from {start:g} s to {stop:g} s")
    return float(np.mean(signal[window]))


# recovery

def time_to_band(time, signal, rest, band, start):
    """Time from start until signal is back within rest +- band for good, interpolated."""
    time, signal = _unique_times(np.asarray(time, float), np.asarray(signal, float))
    if not band > 0:
        raise MeasureError(f"band {band:g} V is empty")
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"the step at {start:g} s is outside the record")
    deviation = signal - rest
    outside = np.nonzero((np.abs(deviation) > band) & (time >= start))[0]
    if len(outside) == 0:
        raise MeasureError("the signal never leaves the band after the step")
    index = int(outside[-1])
    if index == len(time) - 1:
        raise MeasureError(f"still outside the band at the end of the record ({time[-1]:g} s)")
    edge = band if deviation[index] > 0 else -band
    fraction = (deviation[index] - edge) / (deviation[index] - deviation[index + 1])
    moment = float(time[index] + fraction * (time[index + 1] - time[index]))
    # a decay this slow is only known to be over if the record runs on a while
    if time[-1] - moment < 0.1 * (moment - start):
        raise MeasureError(f"back in band at {moment:g} s, too close to the end of the record ({time[-1]:g} s)")
    return moment - start


# slew

def slew_vpms(time, signal, start, stop, rising):
    """10 % to 90 % slope magnitude in V/ms of the edge between start and stop."""
    time, signal = _unique_times(np.asarray(time, float), np.asarray(signal, float))
    edge = "rising" if rising else "falling"
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"{edge} edge window {start:g} s to {stop:g} s is outside the record")
    low = float(np.interp(start, time, signal))
    high = float(np.interp(stop, time, signal))
    step = high - low
    if (step <= 0) if rising else (step >= 0):
        raise MeasureError(f"the {edge} edge window holds a step of {step:+.4g} V")
    window = (time >= start) & (time <= stop)
    edge_time = time[window]
    fraction = (signal[window] - low) / step
    first = _crossing(edge_time, fraction, 0.1)
    last = None
    if first is not None:
        segment = max(int(np.searchsorted(edge_time, first, side="right")) - 1, 0)
        last = _crossing(edge_time, fraction, 0.9, segment)
    if first is None or last is None or last <= first:
        raise MeasureError(f"no 10 % to 90 % transition on the {edge} edge")
    return 0.8 * abs(step) / (last - first) / 1000.0


# settle

def rail_time(time, rail):
    """First moment a rail reaches 90 % of its final value."""
    final = float(rail[-1])
    if final == 0:
        raise MeasureError("a rail ends at 0 V")
    moment = _crossing(time, rail / final, 0.9)
    if moment is None:
        raise MeasureError("a rail never reaches 90 % of its final value")
    return moment


def last_outside(time, signal, band):
    """Last moment signal is outside final +- band, or None if it never is."""
    deviation = signal - signal[-1]
    outside = np.nonzero(np.abs(deviation) > band)[0]
    if len(outside) == 0:
        return None
    index = int(outside[-1])
    edge = band if deviation[index] > 0 else -band
    fraction = (deviation[index] - edge) / (deviation[index] - deviation[index + 1])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def settle_us(time, rails, signals):
    """Settling time in us.

    rails is a list of rail waveforms. signals maps a name to
    (waveform, "abs" or "rel", width); a relative band is width * |final|.
    """
    time = np.asarray(time, float)
    begin = max(rail_time(time, np.asarray(rail, float)) for rail in rails)
    latest = None
    for name, (signal, kind, width) in signals.items():
        signal = np.asarray(signal, float)
        if kind not in ("abs", "rel"):
            raise MeasureError(f"{name}: band kind {kind} is neither abs nor rel")
        band = width if kind == "abs" else width * abs(float(signal[-1]))
        if not band > 0:
            raise MeasureError(f"{name}: band {kind} {width:g} is empty")
        moment = last_outside(time, signal, band)
        if moment is not None and (latest is None or moment > latest):
            latest = moment
    if latest is None or latest < begin:
        latest = begin
    # the value at the end is only final if the signals stay in band at least
    # as long as they took to get there
    if time[-1] - latest < latest - begin:
        raise MeasureError(f"still settling at {latest:g} s, too close to the end of the record ({time[-1]:g} s)")
    return (latest - begin) * 1e6


# loop

def tian_loop_gain(vx_v, ix_v, vx_i, ix_i):
    """Loop gain T from the voltage-injection (_v) and current-injection (_i) runs.

    The probe is a 0 V source in the loop, and x is its plus node, on either
    side of the break. Voltage injection sets the probe to ac 1. Current
    injection drives ac 1 into x (`i... 0 x ac 1`) with the probe at ac 0.
    vx is v(x) and ix the current through the probe, i(probe).
    """
    share = 2.0 * (ix_v * vx_i - vx_v * ix_i) + vx_v + ix_i
    return share / (1.0 - share)


def margins(frequency, gain):
    """Phase margin (deg), crossover frequency (Hz) and gain margin (dB or None)."""
    frequency = np.asarray(frequency, float)
    gain = np.asarray(gain, complex)
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies are not positive and increasing")
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise MeasureError("the loop gain is zero at some frequency")
    decibels = 20.0 * np.log10(magnitude)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360.0 * np.ceil((phase[0] - 180.0) / 360.0)
    logf = np.log10(frequency)

    if decibels[0] <= 0:
        raise MeasureError("the loop gain is below 1 at the lowest frequency")
    falls = np.nonzero((decibels[:-1] > 0) & (decibels[1:] <= 0))[0]
    if len(falls) == 0:
        raise MeasureError("the loop gain never falls through 1")
    index = int(falls[0])
    fraction = decibels[index] / (decibels[index] - decibels[index + 1])
    crossover = logf[index] + fraction * (logf[index + 1] - logf[index])
    phase_margin = 180.0 + float(np.interp(crossover, logf, phase))
    # a loop that starts just past -180 deg (two integrators and a pole) is read
    # as starting near +180 deg; the margin is only defined modulo one turn
    phase_margin = (phase_margin + 180.0) % 360.0 - 180.0

    gain_margin = None
    below = np.nonzero((phase[:-1] > -180.0) & (phase[1:] <= -180.0))[0]
    if len(below):
        index = int(below[0])
        fraction = (phase[index] + 180.0) / (phase[index] - phase[index + 1])
        point = logf[index] + fraction * (logf[index + 1] - logf[index])
        gain_margin = -float(np.interp(point, logf, decibels))
    return phase_margin, float(10.0 ** crossover), gain_margin


# bandwidth

def bandwidth(frequency, gain, reference=100.0):
    """Gain in dB at reference and the first -3 dB frequency above it (Hz)."""
    frequency = np.asarray(frequency, float)
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies are not positive and increasing")
    if not frequency[0] <= reference < frequency[-1]:
        raise MeasureError(f"the sweep {frequency[0]:g} Hz to {frequency[-1]:g} Hz misses {reference:g} Hz")
    magnitude = np.abs(np.asarray(gain, complex))
    if np.any(magnitude == 0):
        raise MeasureError("the gain is zero at some frequency")
    decibels = 20.0 * np.log10(magnitude)
    logf = np.log10(frequency)
    at_reference = float(np.interp(math.log10(reference), logf, decibels))

    above = frequency > reference
    logf = np.concatenate(([math.log10(reference)], logf[above]))
    decibels = np.concatenate(([at_reference], decibels[above])) - (at_reference - 3.0)
    falls = np.nonzero((decibels[:-1] > 0) & (decibels[1:] <= 0))[0]
    if len(falls) == 0:
        raise MeasureError(f"the gain never falls 3 dB below its value at {reference:g} Hz")
    index = int(falls[0])
    fraction = decibels[index] / (decibels[index] - decibels[index + 1])
    return at_reference, float(10.0 ** (logf[index] + fraction * (logf[index + 1] - logf[index])))


# range

def band_edge(levels, gains, low, high, rising):
    """Level at which a sweep leaves the band low..high, interpolated between its steps.

    The sweep starts inside the band and its levels rise (or fall) at every step.
    """
    levels = np.asarray(levels, float)
    gains = np.asarray(gains, float)
    if len(levels) < 2 or len(gains) != len(levels):
        raise MeasureError("a sweep needs at least two steps with a gain each")
    steps = np.diff(levels)
    if not np.all(steps > 0 if rising else steps < 0):
        raise MeasureError(f"the level does not {'rise' if rising else 'fall'} at every step")
    inside = (gains >= low) & (gains <= high)
    if not inside[0]:
        raise MeasureError(f"the gain is {gains[0]:.4g} dB at the first step, outside {low:g} dB to {high:g} dB")
    outside = np.nonzero(~inside)[0]
    if len(outside) == 0:
        raise MeasureError(f"the gain is still inside the band at the last step, {levels[-1]:g} V")
    index = int(outside[0])
    limit = high if gains[index] > high else low
    fraction = (limit - gains[index - 1]) / (gains[index] - gains[index - 1])
    return float(levels[index - 1] + fraction * (levels[index] - levels[index - 1]))


# noise shares

def read_assignments(path):
    """The `name = value` lines of an ngspice `print all` listing."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    values = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\S.*?)\s*=\s*(\S+)\s*", line)
        if not match or not _is_number(match.group(2)):
            raise MeasureError(f"{path}:{number}: not a `name = value` line: {line.strip()!r}")
        value = float(match.group(2))
        if not math.isfinite(value) or value < 0:
            raise MeasureError(f"{path}:{number}: {match.group(1)} is {match.group(2)}")
        # a component can be listed twice, once as zero
        values[match.group(1)] = max(value, values.get(match.group(1), 0.0))
    return values


def device_totals(values, prefix="inoise_total"):
    """Each device's integrated noise, leaving out its listed components.

    ngspice lists a device total as PREFIX_PATH and each of its components as
    PREFIX_PATH_COMPONENT, so a name is a component when cutting its last
    underscore word gives another listed name.
    """
    names = {name[len(prefix) + 1:] for name in values if name.startswith(prefix + "_")}
    totals = {}
    for name in names:
        head, _, tail = name.rpartition("_")
        if head and tail and head in names:
            continue
        totals[name] = values[f"{prefix}_{name}"]
    if not totals:
        raise MeasureError(f"no {prefix}_DEVICE lines")
    return totals


def noise_shares(values, groups):
    """Share in percent of the input-referred noise power for each group of devices."""
    if "inoise_total" not in values or values["inoise_total"] <= 0:
        raise MeasureError("no inoise_total")
    totals = device_totals(values)
    power = sum(value**2 for value in totals.values())
    if abs(power / values["inoise_total"] ** 2 - 1) > 0.05:
        raise MeasureError(
            f"the devices add up to {math.sqrt(power):.4g} V, not the total {values['inoise_total']:.4g} V"
        )
    shares = {}
    for name, text in groups:
        members = [value for device, value in totals.items() if text in device]
        if not members:
            raise MeasureError(f"group {name}: no device path holds {text}")
        shares[name] = 100.0 * sum(value**2 for value in members) / power
    return shares


# kinds

def _differential(table, positive, negative, complex_values=False):
    read = table.complex if complex_values else table.real
    return read(positive) - read(negative)


def run_error(folder):
    """error.txt: time v(inp) v(inn) v(outp) v(outn). error.cfg: settle S, gain G (10)."""
    settings = Settings(folder / "error.cfg", "error")
    table = read_table(folder / "error.txt")
    value = error_pct(
        table.real("time"),
        _differential(table, "v(inp)", "v(inn)"),
        _differential(table, "v(outp)", "v(outn)"),
        settings.number("settle"),
        settings.number("gain", 10.0),
    )
    return [("error_pct", value)]


def run_thd(folder):
    """thd.txt: time v(outp) v(outn). thd.cfg: fundamental HZ, settle S."""
    settings = Settings(folder / "thd.cfg", "thd")
    table = read_table(folder / "thd.txt")
    value = thd_db(
        table.real("time"),
        _differential(table, "v(outp)", "v(outn)"),
        settings.number("fundamental"),
        settings.number("settle"),
    )
    return [("thd_db", value)]


def run_slew(folder):
    """slew.txt: time v(outp) v(outn). slew.cfg: rise START STOP, fall START STOP."""
    settings = Settings(folder / "slew.cfg", "slew")
    table = read_table(folder / "slew.txt")
    time = table.real("time")
    output = _differential(table, "v(outp)", "v(outn)")
    rise = slew_vpms(time, output, settings.number("rise"), settings.number("rise", index=1), True)
    fall = slew_vpms(time, output, settings.number("fall"), settings.number("fall", index=1), False)
    return [("rise_vpms", rise), ("fall_vpms", fall)]


def run_settle(folder):
    """settle_CASE.txt: time v(vdd) v(vss) and every band vector.

    settle.cfg: case NAME for each run, band VECTOR abs|rel WIDTH for each signal.
    """
    settings = Settings(folder / "settle.cfg", "settle")
    bands = settings.entries.get("band", [])
    if not bands:
        raise MeasureError(f"{settings.path}: no band listed")
    lines = []
    for case in settings.cases():
        table = read_table(folder / f"settle_{case}.txt")
        time = table.real("time")
        signals = {}
        for name, kind, width in bands:
            if kind not in ("abs", "rel"):
                raise MeasureError(f"{settings.path}: band {name} is {kind}, not abs or rel")
            try:
                width = float(width)
            except ValueError:
                raise MeasureError(f"{settings.path}: band {name} width {width} is not a number") from None
            signals[name] = (table.real(name), kind, width)
        value = settle_us(time, [table.real("v(vdd)"), table.real("v(vss)")], signals)
        lines += [f"case {case}", ("settle_us", value)]
    return lines


def run_loop(folder):
    """loop_CASE_v.txt and loop_CASE_i.txt: frequency vx ix. loop.cfg: case NAME."""
    settings = Settings(folder / "loop.cfg", "loop")
    lines = []
    for case in settings.cases():
        voltage = read_table(folder / f"loop_{case}_v.txt")
        current = read_table(folder / f"loop_{case}_i.txt")
        frequency = voltage.real("frequency")
        if len(current) != len(voltage) or not np.allclose(current.real("frequency"), frequency, rtol=1e-9):
            raise MeasureError(f"case {case}: the two injection runs have different frequencies")
        gain = tian_loop_gain(
            voltage.complex("vx"), voltage.complex("ix"), current.complex("vx"), current.complex("ix")
        )
        phase_margin, crossover, gain_margin = margins(frequency, gain)
        lines += [f"case {case}", ("pm_deg", phase_margin), ("fc_khz", crossover / 1e3)]
        if gain_margin is None:
            lines.append(f"no gain margin: the phase stays above -180 deg up to {frequency[-1] / 1e3:g} kHz")
        else:
            lines.append(("gm_db", gain_margin))
    return lines


def run_bandwidth(folder):
    """bandwidth_CASE.txt: frequency v(inp) v(inn) v(outp) v(outn).

    bandwidth.cfg: case NAME for each run, reference HZ (100).
    """
    settings = Settings(folder / "bandwidth.cfg", "bandwidth")
    reference = settings.number("reference", 100.0)
    lines = []
    for case in settings.cases():
        table = read_table(folder / f"bandwidth_{case}.txt")
        vin_d = _differential(table, "v(inp)", "v(inn)", True)
        vout_d = _differential(table, "v(outp)", "v(outn)", True)
        if np.any(vin_d == 0):
            raise MeasureError(f"case {case}: the differential input is zero at some frequency")
        gain_db, bw_hz = bandwidth(table.real("frequency"), vout_d / vin_d, reference)
        lines += [f"case {case}", ("gain_db", gain_db), ("bw_hz", bw_hz)]
    return lines


def run_range(folder):
    """range_CASE_up.txt and range_CASE_down.txt: step level gain_db, one row a step.

    range.cfg: band LOW HIGH in dB, case NAME for each quantity swept out from its rest level
    both ways, symmetric NAME where the smaller of the two edges is printed as well.
    """
    settings = Settings(folder / "range.cfg", "range")
    low = settings.number("band")
    high = settings.number("band", index=1)
    if not low < high:
        raise MeasureError(f"{settings.path}: band {low:g} dB to {high:g} dB is empty")
    cases = settings.cases()
    symmetric = [words[0] for words in settings.entries.get("symmetric", [])]
    for name in symmetric:
        if name not in cases:
            raise MeasureError(f"{settings.path}: symmetric {name} is not a listed case")
    lines = []
    for case in cases:
        edges = {}
        for direction, rising in (("down", False), ("up", True)):
            table = read_table(folder / f"range_{case}_{direction}.txt")
            try:
                edges[direction] = band_edge(table.real("level"), table.real("gain_db"), low, high, rising)
            except MeasureError as error:
                raise MeasureError(f"{table.path}: {error}") from None
        lines += [(f"{case}_low_mv", edges["down"] * 1e3), (f"{case}_high_mv", edges["up"] * 1e3)]
        if case in symmetric:
            largest = min(-edges["down"], edges["up"])
            if largest <= 0:
                raise MeasureError(f"case {case}: the band does not reach both sides of 0")
            lines.append((f"{case}_max_mv", largest * 1e3))
    return lines


def run_swing(folder):
    """swing_STEP.txt: time v(inp) v(inn) v(outp) v(outn), one run for each amplitude step.

    swing.cfg: fundamental HZ, settle S, rest START STOP (before the signal starts), thd DB (the
    limit), step NAME AMPLITUDE for each run in rising order of its differential peak at the body.
    """
    settings = Settings(folder / "swing.cfg", "swing")
    fundamental = settings.number("fundamental")
    settle = settings.number("settle")
    rest_start, rest_stop = settings.number("rest"), settings.number("rest", index=1)
    limit = settings.number("thd")
    steps = settings.entries.get("step", [])
    if len(steps) < 2:
        raise MeasureError(f"{settings.path}: fewer than two steps listed")
    amplitudes = []
    for name, amplitude in steps:
        if not re.fullmatch(r"[A-Za-z0-9_]+", name):
            raise MeasureError(f"{settings.path}: step name {name} is not a plain word")
        if not _is_number(amplitude):
            raise MeasureError(f"{settings.path}: step {name} amplitude {amplitude} is not a number")
        amplitudes.append(float(amplitude))
    if np.any(np.diff(amplitudes) <= 0) or amplitudes[0] <= 0:
        raise MeasureError(f"{settings.path}: the amplitudes do not rise from above 0 at every step")

    sides = ("outp", "outn")
    thds = {side: [] for side in sides}
    swings = {side: [] for side in sides}
    rests = {side: [] for side in sides}
    inputs = []
    for name, _ in steps:
        table = read_table(folder / f"swing_{name}.txt")
        time = table.real("time")
        pins, begin = harmonic_amplitudes(time, _differential(table, "v(inp)", "v(inn)"), fundamental, settle)
        inputs.append(pins[0])
        for side in sides:
            signal = table.real(f"v({side})")
            rest = _mean_between(time, signal, rest_start, rest_stop)
            rests[side].append(rest)
            thds[side].append(thd_db(time, signal, fundamental, settle))
            swings[side].append(float(np.max(np.abs(signal[time >= begin] - rest))))
    lines = []
    for side in sides:
        try:
            swing, pins = at_distortion(thds[side], limit, swings[side], inputs)
        except MeasureError as error:
            raise MeasureError(f"{side}: {error}") from None
        lines += [
            (f"{side}_range_mv", swing * 1e3),
            (f"{side}_input_mv", pins * 1e3),
            (f"{side}_rest_mv", rests[side][0] * 1e3),
        ]
    return lines


def run_recovery(folder):
    """recovery.txt: time v(inp) v(inn) v(outp) v(outn).

    recovery.cfg: step S (when the electrodes step), rest START STOP (before it), size V (the
    differential electrode step), gain G, band FRACTION of gain times size. The coupling figure
    is the same band applied to gain times the pins' own differential voltage, and the overload
    figure the same band on the output's distance from the pins' path at the output's own gain.
    """
    settings = Settings(folder / "recovery.cfg", "recovery")
    start = settings.number("step")
    rest_start, rest_stop = settings.number("rest"), settings.number("rest", index=1)
    if not rest_stop <= start:
        raise MeasureError(f"{settings.path}: the rest window ends after the step")
    size = settings.number("size")
    gain = settings.number("gain")
    band = settings.number("band") * gain * abs(size)
    table = read_table(folder / "recovery.txt")
    time = table.real("time")
    pins = _differential(table, "v(inp)", "v(inn)")
    output = _differential(table, "v(outp)", "v(outn)")
    pins_rest = _mean_between(time, pins, rest_start, rest_stop)
    output_rest = _mean_between(time, output, rest_start, rest_stop)
    jump = float(np.max(np.abs(pins[time >= start] - pins_rest)))
    if jump < 0.5 * abs(size):
        raise MeasureError(f"the pins moved by {jump * 1e3:.4g} mV after a step of {size * 1e3:g} mV")
    try:
        recovery = time_to_band(time, output, output_rest, band, start)
    except MeasureError as error:
        raise MeasureError(f"output: {error}") from None
    try:
        coupling = time_to_band(time, gain * pins, gain * pins_rest, band, start)
    except MeasureError as error:
        raise MeasureError(f"coupling: {error}") from None

    # overload: until the output follows the pins again at the gain that the second half of the
    # record shows, well after the amplifier has come out of its limits
    late = time >= start + 0.5 * (time[-1] - start)
    pins_step = pins - pins_rest
    output_step = output - output_rest
    power = float(np.sum(pins_step[late] ** 2))
    if power <= 0:
        raise MeasureError("the pins are back at rest over the second half of the record")
    slope = float(np.sum(pins_step[late] * output_step[late])) / power
    if slope <= 0:
        raise MeasureError(f"the output follows the pins with a gain of {slope:.4g}")
    try:
        overload = time_to_band(time, output_step - slope * pins_step, 0.0, band, start)
    except MeasureError as error:
        raise MeasureError(f"overload: {error}") from None
    return [("recovery_ms", recovery * 1e3), ("coupling_ms", coupling * 1e3), ("overload_ms", overload * 1e3)]


def run_noise_shares(folder):
    """noise.txt: the `print all` listing after .noise.

    noise_shares.cfg: group NAME TEXT for each block, TEXT being part of its device paths.
    """
    settings = Settings(folder / "noise_shares.cfg", "noise_shares")
    groups = [tuple(words) for words in settings.entries.get("group", [])]
    if not groups:
        raise MeasureError(f"{settings.path}: no group listed")
    shares = noise_shares(read_assignments(folder / "noise.txt"), groups)
    return [(f"{name}_share_pct", shares[name]) for name, _ in groups]


KINDS = {
    "error": run_error,
    "thd": run_thd,
    "slew": run_slew,
    "settle": run_settle,
    "loop": run_loop,
    "bandwidth": run_bandwidth,
    "noise_shares": run_noise_shares,
    "range": run_range,
    "swing": run_swing,
    "recovery": run_recovery,
}


def measure(kind, folder):
    """Printable lines for kind from folder; raises MeasureError."""
    lines = []
    for item in KINDS[kind](pathlib.Path(folder)):
        if isinstance(item, str):
            lines.append(item)
            continue
        name, value = item
        if not math.isfinite(value):
            raise MeasureError(f"{name} is {value}")
        lines.append(f"{name} = {value:.6g}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures from the Busnel benches' wrdata files.")
    parser.add_argument("kind", choices=sorted(KINDS))
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    folder = arguments.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("measure.py: no run folder, give --dir or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        lines = measure(arguments.kind, folder)
    except MeasureError as error:
        print(f"measure.py {arguments.kind}: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
