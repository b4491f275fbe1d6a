import math
import pathlib
import shutil
import subprocess
import sys
import tomllib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402


def write_wrdata(path, scale, columns):
    """A file laid out as ngspice wrdata writes it with wr_singlescale and wr_vecnames."""
    names = [scale[0]]
    data = [np.asarray(scale[1], float)]
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values.astype(float))
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    for row in zip(*data):
        lines.append(" " + "".join(f"{value: .10e} " for value in row))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def write_settings(path, *lines):
    path.write_text("".join(line + "\n" for line in lines))


def uneven_time(stop, count, seed=3):
    # transient steps are uneven, so the functions must resample
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, count)
    return np.concatenate(([0.0], np.cumsum(steps))) * stop / np.sum(steps)


def run_ngspice(folder, deck):
    assert shutil.which("ngspice"), "ngspice is not installed"
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


# wrdata files

def test_reads_ngspice_real_and_complex_columns(tmp_path):
    run_ngspice(
        tmp_path,
        """wrdata layout
v1 a 0 dc 0 ac 1 pwl(0 0 1u 1)
r1 a b 1k
c1 b 0 1n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1u 5u
wrdata tran.txt v(a) v(b)-v(a)
ac dec 10 1k 1meg
wrdata ac.txt v(a) v(b)
set appendwrite
wrdata ac.txt v(b)
.endc
.end
""",
    )
    tran = measure.read_table(tmp_path / "tran.txt")
    assert tran.scale_name == "time"
    assert not np.iscomplexobj(tran.real("v(b)-v(a)"))
    assert tran.real("v(a)")[-1] == pytest.approx(1.0)

    blocks = measure.read_blocks(tmp_path / "ac.txt")
    assert len(blocks) == 2
    frequency = blocks[0].real("frequency")
    expected = 1.0 / (1.0 + 2j * np.pi * frequency * 1e-6)
    assert np.allclose(blocks[0].complex("v(b)"), expected, rtol=1e-6)
    assert np.allclose(blocks[1].complex("v(b)"), expected, rtol=1e-6)
    with pytest.raises(MeasureError, match="2 runs"):
        measure.read_table(tmp_path / "ac.txt")


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty"),
        (" time v(a)\n", "no data"),
        (" 0.0 1.0\n 1.0 2.0\n", "set wr_vecnames"),
        (" time v(a)\n 0.0 1.0\n 1.0\n", "1 values under 2"),
        (" time v(a)\n 0.0 1.0\n 1.0 1.0x\n", "not a number"),
        (" time v(a)\n 0.0 1.0\n 1.0 nan\n", "nan"),
        (" time v(a) time v(b)\n 0 1 0 1\n 1 1 1 1\n", "wr_singlescale"),
        (" time v(a)\n 1.0 1.0\n 0.0 1.0\n", "not increasing"),
        (" time v(a)\n 0.0 1.0\n", "only 1 row"),
    ],
)
def test_garbled_wrdata_fails(tmp_path, text, message):
    path = tmp_path / "data.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        measure.read_table(path)


def test_missing_file_and_column_fail(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        measure.read_table(tmp_path / "none.txt")
    write_wrdata(tmp_path / "data.txt", ("time", [0, 1]), {"v(a)": [0, 1]})
    with pytest.raises(MeasureError, match="no column v\\(b\\)"):
        measure.read_table(tmp_path / "data.txt").real("v(b)")


# error

def error_signals(gain):
    time = uneven_time(1.2, 60000)
    vin = 1e-3 * np.sin(2 * np.pi * 5 * time) + 0.01
    vout = gain * vin + 0.045 + 1e-4 * np.sin(2 * np.pi * 50 * time)
    vout[time < 0.2] += 1.0
    return time, vin, vout


@pytest.mark.parametrize("gain, expected", [(10.0, 1.0), (10.5, math.hypot(5.0, 1.0)), (-10.0, math.hypot(200.0, 1.0))])
def test_error_pct(gain, expected):
    # 1e-4 of interference over 10 mV of signal is 1 %, and the first 0.2 s is skipped
    time, vin, vout = error_signals(gain)
    assert measure.error_pct(time, vin, vout, settle=0.2) == pytest.approx(expected, rel=2e-3)


def test_error_pct_fails_without_a_window_or_an_input():
    time, vin, vout = error_signals(10.0)
    with pytest.raises(MeasureError):
        measure.error_pct(time, vin, vout, settle=1.3)
    with pytest.raises(MeasureError, match="flat"):
        measure.error_pct(time, np.zeros_like(time), vout, settle=0.2)


# thd

def thd_signal(stop=0.1234):
    time = uneven_time(stop, 8000)
    phase = 2 * np.pi * 100 * time + 0.3
    signal = 0.3 + np.sin(phase) + 0.01 * np.sin(2 * phase) + 0.005 * np.cos(3 * phase)
    # harmonic 11 is beyond the sum
    signal += 0.1 * np.sin(11 * phase)
    signal += 0.5 * np.exp(-time / 2e-3)
    return time, signal


def test_thd_db():
    time, signal = thd_signal()
    expected = 20 * math.log10(math.hypot(0.01, 0.005))
    assert measure.thd_db(time, signal, 100.0, settle=0.02) == pytest.approx(expected, abs=0.05)


def test_thd_fails_on_few_periods_or_coarse_steps():
    time, signal = thd_signal(stop=0.045)
    with pytest.raises(MeasureError, match="whole periods"):
        measure.thd_db(time, signal, 100.0, settle=0.02)
    coarse = np.linspace(0, 0.2, 201)
    with pytest.raises(MeasureError, match="too coarse"):
        measure.thd_db(coarse, np.sin(2 * np.pi * 100 * coarse), 100.0, settle=0.02)


# slew

def steps_signal():
    time = np.union1d(uneven_time(5e-3, 20000), [1e-3, 1.02e-3, 3e-3, 3.05e-3])
    # up by 0.5 V in 20 us (25 V/ms), down in 50 us (10 V/ms)
    return time, np.interp(time, [0, 1e-3, 1.02e-3, 3e-3, 3.05e-3, 5e-3], [-0.25, -0.25, 0.25, 0.25, -0.25, -0.25])


def test_slew_on_ramps_of_unequal_slope():
    time, signal = steps_signal()
    assert measure.slew_vpms(time, signal, 0.99e-3, 2.5e-3, True) == pytest.approx(25.0, rel=1e-3)
    assert measure.slew_vpms(time, signal, 2.99e-3, 4.5e-3, False) == pytest.approx(10.0, rel=1e-3)


def test_slew_on_exponential_edge():
    time = np.linspace(0, 1e-3, 20001)
    signal = np.where(time < 0.2e-3, 0.0, 0.5 * (1 - np.exp(-(time - 0.2e-3) / 10e-6)))
    expected = 0.8 * 0.5 / (10e-6 * math.log(9)) / 1000
    assert measure.slew_vpms(time, signal, 0.19e-3, 0.9e-3, True) == pytest.approx(expected, rel=2e-3)


def test_slew_fails_on_swapped_or_misplaced_windows():
    time, signal = steps_signal()
    with pytest.raises(MeasureError, match="rising edge window holds a step of -"):
        measure.slew_vpms(time, signal, 2.99e-3, 4.5e-3, True)
    with pytest.raises(MeasureError, match="falling edge window holds a step of \\+"):
        measure.slew_vpms(time, signal, 0.99e-3, 2.5e-3, False)
    with pytest.raises(MeasureError, match="outside the record"):
        measure.slew_vpms(time, signal, 4.9e-3, 6e-3, False)


# settle

def startup(vdd_ramp, vss_ramp, first_tau, second_tau):
    time = np.linspace(0, 2e-3, 4001)
    rails = [np.interp(time, [0, vdd_ramp], [0, 0.35]), np.interp(time, [0, vss_ramp], [0, -0.35])]
    signals = {
        "first": (0.1 + 0.05 * np.exp(-time / first_tau), "abs", 0.005),
        "second": (-0.2 - 0.02 * np.exp(-time / second_tau), "abs", 0.003),
    }
    return time, rails, signals


@pytest.mark.parametrize("vdd_ramp, vss_ramp", [(10e-6, 40e-6), (40e-6, 10e-6)])
@pytest.mark.parametrize("first_tau, second_tau", [(100e-6, 20e-6), (15e-6, 120e-6)])
def test_settle_takes_the_later_rail_and_the_slower_signal(vdd_ramp, vss_ramp, first_tau, second_tau):
    time, rails, signals = startup(vdd_ramp, vss_ramp, first_tau, second_tau)
    last = max(first_tau * math.log(10), second_tau * math.log(0.02 / 0.003))
    expected = (last - 36e-6) * 1e6
    assert measure.settle_us(time, rails, signals) == pytest.approx(expected, abs=0.05)


def test_settle_relative_band():
    time, rails, _ = startup(10e-6, 10e-6, 1, 1)
    current = 20e-9 * (1 + 0.5 * np.exp(-time / 80e-6))
    expected = (80e-6 * math.log(10) - 9e-6) * 1e6
    assert measure.settle_us(time, rails, {"i": (current, "rel", 0.05)}) == pytest.approx(expected, abs=0.05)


def test_settle_fails_when_still_moving_or_without_rails():
    time, rails, signals = startup(10e-6, 10e-6, 1e-3, 1e-6)
    with pytest.raises(MeasureError, match="still settling"):
        measure.settle_us(time, rails, signals)
    with pytest.raises(MeasureError, match="ends at 0 V"):
        measure.settle_us(time, [rails[0], np.zeros_like(time)], signals)
    with pytest.raises(MeasureError, match="empty"):
        measure.settle_us(time, rails, {"x": (signals["first"][0], "abs", 0.0)})


# loop

FREQUENCY = np.logspace(0, 8, 801)


def poles(gain, *corners):
    s = 2j * np.pi * FREQUENCY
    result = gain * np.ones_like(s)
    for corner in corners:
        result /= 1 + s / (2 * np.pi * corner)
    return result


def exact_margin(gain, *corners):
    # crossover from a dense log grid
    frequency = np.logspace(0, 8, 2_000_001)
    s = 2j * np.pi * frequency
    loop = gain * np.ones_like(s)
    for corner in corners:
        loop /= 1 + s / (2 * np.pi * corner)
    index = int(np.argmax(np.abs(loop) < 1))
    return 180 + math.degrees(np.angle(loop[index])), frequency[index]


def test_margins_of_a_two_pole_loop():
    phase_margin, crossover, gain_margin = measure.margins(FREQUENCY, poles(1000, 100, 100e3))
    expected_margin, expected_crossover = exact_margin(1000, 100, 100e3)
    assert phase_margin == pytest.approx(expected_margin, abs=0.3)
    assert crossover == pytest.approx(expected_crossover, rel=0.01)
    assert gain_margin is None


def test_margins_of_a_three_pole_loop():
    # phase is -180 deg at sqrt(3) times the corner, where |T| = 4 / 8
    phase_margin, _, gain_margin = measure.margins(FREQUENCY, poles(4, 1e3, 1e3, 1e3))
    assert gain_margin == pytest.approx(20 * math.log10(2), abs=0.05)
    assert phase_margin == pytest.approx(exact_margin(4, 1e3, 1e3, 1e3)[0], abs=0.3)


def test_margins_of_a_loop_that_starts_past_minus_180():
    # two integrators, a pole at 2 Hz and a double zero at 20 Hz: the phase starts
    # near -201 deg, which reads as +159 deg, and rises to about -96 deg at 1 kHz
    s = 2j * np.pi * FREQUENCY
    zero, pole = 2 * np.pi * 20, 2 * np.pi * 2
    gain = (2 * np.pi * 1e3) ** 2 * 500 / 50**2
    loop = gain * (1 + s / zero) ** 2 / (s**2 * (1 + s / pole))
    phase_margin, crossover, _ = measure.margins(FREQUENCY, loop)
    expected = 180 + math.degrees(np.angle(np.interp(crossover, FREQUENCY, loop)))
    assert -180 < phase_margin <= 180
    assert phase_margin == pytest.approx(expected, abs=0.5)
    assert crossover == pytest.approx(1e3, rel=0.05)


def test_margins_fail_without_a_crossover():
    with pytest.raises(MeasureError, match="below 1"):
        measure.margins(FREQUENCY, poles(0.5, 100))
    with pytest.raises(MeasureError, match="never falls"):
        measure.margins(FREQUENCY, poles(1e6, 1e12))


@pytest.mark.parametrize("load, drive", [(1e6, 10.0), (10e3, 1e6)])
def test_tian_gain_of_a_unilateral_loop(load, drive):
    # forward gain a from x, driver resistance drive at y, load resistance at x
    a = poles(1e4, 1e3, 1e5)
    gx, gy = 1 / load, 1 / drive
    node = 1 / (gx + gy * (1 + a))
    vx_v, vx_i = gy * node, node
    ix_v, ix_i = -gx * vx_v, gy * (1 + a) * node
    assert np.allclose(measure.tian_loop_gain(vx_v, ix_v, vx_i, ix_i), a * load / (load + drive))


LOOP_DECK = """two-pole loop broken by a probe
.param gain=1e4 load={load} drive={drive}
vprobe {plus} {minus} dc 0 ac 1
iprobe 0 {plus} dc 0 ac 0
rload x 0 {{load}}
eamp a 0 x 0 {{-gain}}
r1 a b 1k
c1 b 0 159.15494n
ebuffer1 b1 0 b 0 1
r2 b1 d 1k
c2 d 0 1.5915494n
ebuffer2 e 0 d 0 1
rdrive e y {{drive}}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 50 1 100meg
let vx = v({plus})
let ix = i(vprobe)
wrdata loop_{case}_v.txt vx ix
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 50 1 100meg
let vx = v({plus})
let ix = i(vprobe)
wrdata loop_{case}_i.txt vx ix
.endc
.end
"""


def test_tian_probe_in_ngspice_on_either_side_and_impedance(tmp_path):
    cases = {
        "stiff_driver": (1e6, 10.0, "x", "y"),
        "weak_driver": (10e3, 1e6, "x", "y"),
        "probe_reversed": (10e3, 1e6, "y", "x"),
    }
    for case, (load, drive, plus, minus) in cases.items():
        deck = LOOP_DECK.format(load=load, drive=drive, plus=plus, minus=minus, case=case)
        run_ngspice(tmp_path, deck)
    write_settings(tmp_path / "loop.cfg", *(f"case {case}" for case in cases))
    lines = measure.measure("loop", tmp_path)

    margins = [float(line.split("=")[1]) for line in lines if line.startswith("pm_deg")]
    expected = [exact_margin(1e4 * load / (load + drive), 1e3, 1e5)[0] for load, drive, _, _ in cases.values()]
    assert margins == pytest.approx(expected, abs=0.3)
    assert expected[0] == pytest.approx(5.78, abs=0.05) and expected[1] == pytest.approx(52.76, abs=0.05)

    # voltage injection alone reads drive / load where the loop has died away
    table = measure.read_table(tmp_path / "loop_weak_driver_v.txt")
    vx = table.complex("vx")
    voltage_only = (1 - vx) / vx
    assert abs(voltage_only[-1]) == pytest.approx(100, rel=0.01)
    with pytest.raises(MeasureError, match="never falls"):
        measure.margins(table.real("frequency"), voltage_only)


def test_loop_cases_print_in_their_own_order(tmp_path):
    frequency = FREQUENCY
    for case, corner in (("low", 1e4), ("high", 1e6)):
        loop = poles(1000, 100, corner)
        # probe between an open load and a stiff driver
        for run, (vx, ix) in {"v": (1 / (1 + loop), 0 * loop), "i": (0 * loop, 1 + 0 * loop)}.items():
            write_wrdata(tmp_path / f"loop_{case}_{run}.txt", ("frequency", frequency), {"vx": vx + 0j, "ix": ix + 0j})
    for order in (("low", "high"), ("high", "low")):
        write_settings(tmp_path / "loop.cfg", *(f"case {case}" for case in order))
        lines = measure.measure("loop", tmp_path)
        margins = [float(line.split("=")[1]) for line in lines if line.startswith("pm_deg")]
        expected = {case: exact_margin(1000, 100, corner)[0] for case, corner in (("low", 1e4), ("high", 1e6))}
        assert margins == pytest.approx([expected[case] for case in order], abs=0.3)
        assert sum(line.startswith("no gain margin") for line in lines) == 2


# bandwidth

def amplifier(frequency, corner):
    s = 1j * frequency
    return 10 / (1 + s / corner) * (s / 0.5) / (1 + s / 0.5)


def test_bandwidth_of_a_single_pole():
    frequency = np.logspace(0, 6, 121)
    gain_db, bw_hz = measure.bandwidth(frequency, amplifier(frequency, 5e3))
    assert gain_db == pytest.approx(20 - 10 * math.log10(1 + 0.02**2), abs=1e-3)
    assert bw_hz == pytest.approx(5e3, rel=0.01)


def test_bandwidth_fails_when_never_falling_or_missing_the_reference():
    frequency = np.logspace(0, 3, 61)
    with pytest.raises(MeasureError, match="never falls"):
        measure.bandwidth(frequency, amplifier(frequency, 5e3))
    with pytest.raises(MeasureError, match="misses"):
        measure.bandwidth(np.logspace(3, 6, 61), amplifier(np.logspace(3, 6, 61), 5e3))


def write_bandwidth_case(folder, case, corner):
    frequency = np.logspace(0, 7, 141)
    vin = np.full(len(frequency), 0.5 + 0j)
    vout = amplifier(frequency, corner) * vin
    columns = {"v(inp)": vin + 0.01, "v(inn)": -vin + 0.01, "v(outp)": 0.045 + vout, "v(outn)": 0.045 - vout}
    write_wrdata(folder / f"bandwidth_{case}.txt", ("frequency", frequency), columns)


def test_bandwidth_cases_in_both_orders(tmp_path):
    write_bandwidth_case(tmp_path, "narrow", 2e3)
    write_bandwidth_case(tmp_path, "wide", 20e3)
    for order, expected in ((("narrow", "wide"), [2e3, 20e3]), (("wide", "narrow"), [20e3, 2e3])):
        write_settings(tmp_path / "bandwidth.cfg", *(f"case {case}" for case in order))
        lines = measure.measure("bandwidth", tmp_path)
        assert [float(line.split("=")[1]) for line in lines if line.startswith("bw_hz")] == pytest.approx(expected, rel=0.01)
        assert [line for line in lines if line.startswith("case")] == [f"case {case}" for case in order]


# range

def write_sweep(path, levels, gains):
    write_wrdata(path, ("step", np.arange(len(levels))), {"level": levels, "gain_db": gains})


def write_range_case(folder, case, low_slope, high_slope, step=0.0007):
    # straight gains either side of rest, so that interpolation is exact
    down = -np.arange(0, 0.4, step)
    up = np.arange(0, 0.4, step)
    for direction, levels, slope in (("down", down, low_slope), ("up", up, high_slope)):
        gains = 20.1 + slope * levels
        last = int(np.argmax((gains < 19.5) | (gains > 20.5))) + 1
        write_sweep(folder / f"range_{case}_{direction}.txt", levels[:last], gains[:last])


def range_figures(folder):
    return {name: float(value) for name, value in (line.split(" = ") for line in measure.measure("range", folder))}


def test_band_edge_leaves_through_either_limit():
    levels = np.linspace(0, 0.1, 11)
    assert measure.band_edge(levels, 20.1 - 8 * levels, 19.5, 20.5, True) == pytest.approx(0.075)
    assert measure.band_edge(levels, 20.1 + 5 * levels, 19.5, 20.5, True) == pytest.approx(0.08)
    assert measure.band_edge(-levels, 20.1 + 8 * levels, 19.5, 20.5, False) == pytest.approx(-0.05)


# the cm sweep leaves through the bottom below rest and the top above, or the reverse, and the
# residual takes the other slopes, so its smaller side is above rest in one case and below in the other
@pytest.mark.parametrize(
    "low_slope, high_slope, cm, residual_max",
    [(10.0, -4.0, (-60.0, 150.0), 40.0), (-2.0, 20.0, (-200.0, 20.0), 30.0)],
)
def test_range_edges_and_the_smaller_side(tmp_path, low_slope, high_slope, cm, residual_max):
    write_range_case(tmp_path, "cm", low_slope, high_slope)
    write_range_case(tmp_path, "residual", high_slope, low_slope)
    write_settings(tmp_path / "range.cfg", "band 19.5 20.5", "case cm", "case residual", "symmetric residual")
    figures = range_figures(tmp_path)
    assert figures["cm_low_mv"] == pytest.approx(cm[0], abs=1e-3)
    assert figures["cm_high_mv"] == pytest.approx(cm[1], abs=1e-3)
    assert figures["residual_max_mv"] == pytest.approx(residual_max, abs=1e-3)
    assert "cm_max_mv" not in figures


@pytest.mark.parametrize(
    "damage, message",
    [
        ("start_outside", "first step"),
        ("never_leaves", "still inside"),
        ("reversed", "does not fall"),
        ("missing", "missing"),
        ("no_gain", "no column gain_db"),
    ],
)
def test_range_fails_on_bad_sweeps(tmp_path, damage, message):
    write_range_case(tmp_path, "cm", 10.0, -4.0)
    write_settings(tmp_path / "range.cfg", "band 19.5 20.5", "case cm")
    path = tmp_path / "range_cm_down.txt"
    levels = -np.linspace(0, 0.1, 11)
    if damage == "start_outside":
        write_sweep(path, levels, 21.0 + 0 * levels)
    elif damage == "never_leaves":
        write_sweep(path, levels, 20.1 + 0 * levels)
    elif damage == "reversed":
        write_sweep(path, -levels, 20.1 + 10 * levels)
    elif damage == "missing":
        path.unlink()
    elif damage == "no_gain":
        write_wrdata(path, ("step", np.arange(11)), {"level": levels, "gain": 20.1 + 0 * levels})
    with pytest.raises(MeasureError, match=message):
        measure.measure("range", tmp_path)


def test_range_needs_its_settings(tmp_path):
    write_range_case(tmp_path, "cm", 10.0, -4.0)
    write_settings(tmp_path / "range.cfg", "case cm")
    with pytest.raises(MeasureError, match="no band"):
        measure.measure("range", tmp_path)
    write_settings(tmp_path / "range.cfg", "band 20.5 19.5", "case cm")
    with pytest.raises(MeasureError, match="empty"):
        measure.measure("range", tmp_path)
    write_settings(tmp_path / "range.cfg", "band 19.5 20.5", "case cm", "symmetric residual")
    with pytest.raises(MeasureError, match="not a listed case"):
        measure.measure("range", tmp_path)


# swing

SWING_AMPLITUDES = np.arange(0.004, 0.0401, 0.002)


def swing_signals(amplitude, outp_slope, outn_slope):
    # each side swings five times the differential input, with a third harmonic of k a^2 that
    # makes its thd k a and its peak excursion a (1 - k a)
    time = np.union1d(uneven_time(0.06, 12000), [0.01])
    phase = 2 * np.pi * 100 * (time - 0.01)
    on = time >= 0.01
    side = 5 * amplitude
    columns = {
        "v(inp)": np.where(on, amplitude / 2 * np.sin(phase), 0.0),
        "v(inn)": np.where(on, -amplitude / 2 * np.sin(phase), 0.0),
        "v(outp)": 0.05 + np.where(on, side * np.sin(phase) + outp_slope * side**2 * np.sin(3 * phase), 0.0),
        "v(outn)": -0.04 + np.where(on, -side * np.sin(phase) - outn_slope * side**2 * np.sin(3 * phase), 0.0),
    }
    return time, columns


def write_swing(folder, outp_slope, outn_slope, amplitudes=SWING_AMPLITUDES):
    lines = ["fundamental 100", "settle 0.03", "rest 0.005 0.01", "thd -40"]
    for index, amplitude in enumerate(amplitudes):
        time, columns = swing_signals(amplitude, outp_slope, outn_slope)
        write_wrdata(folder / f"swing_{index}.txt", ("time", time), columns)
        lines.append(f"step {index} {amplitude:.6g}")
    write_settings(folder / "swing.cfg", *lines)


@pytest.mark.parametrize("outp_peak, outn_peak", [(0.12, 0.08), (0.08, 0.12)])
def test_swing_of_each_side_at_one_percent(tmp_path, outp_peak, outn_peak):
    write_swing(tmp_path, 0.01 / outp_peak, 0.01 / outn_peak)
    figures = {name: float(value) for name, value in (line.split(" = ") for line in measure.measure("swing", tmp_path))}
    assert figures["outp_range_mv"] == pytest.approx(990 * outp_peak, rel=3e-3)
    assert figures["outn_range_mv"] == pytest.approx(990 * outn_peak, rel=3e-3)
    assert figures["outp_input_mv"] == pytest.approx(200 * outp_peak, rel=3e-3)
    assert figures["outn_input_mv"] == pytest.approx(200 * outn_peak, rel=3e-3)
    assert figures["outp_rest_mv"] == pytest.approx(50, abs=1e-3)
    assert figures["outn_rest_mv"] == pytest.approx(-40, abs=1e-3)


def test_swing_fails_outside_the_steps(tmp_path):
    write_swing(tmp_path, 0.01 / 0.015, 0.01 / 0.1)
    with pytest.raises(MeasureError, match="outp: THD is .* at the smallest amplitude"):
        measure.measure("swing", tmp_path)
    write_swing(tmp_path, 0.01 / 0.1, 0.01 / 0.5)
    with pytest.raises(MeasureError, match="outn: THD stays below"):
        measure.measure("swing", tmp_path)


def test_swing_fails_on_bad_steps(tmp_path):
    write_swing(tmp_path, 0.01 / 0.12, 0.01 / 0.08, amplitudes=SWING_AMPLITUDES[:8])
    text = (tmp_path / "swing.cfg").read_text()
    (tmp_path / "swing.cfg").write_text(text.replace("step 1 0.006", "step 1 0.003"))
    with pytest.raises(MeasureError, match="do not rise"):
        measure.measure("swing", tmp_path)
    (tmp_path / "swing.cfg").write_text(text)
    (tmp_path / "swing_5.txt").unlink()
    with pytest.raises(MeasureError, match="swing_5.txt: missing"):
        measure.measure("swing", tmp_path)


# recovery

def recovery_signals(size=0.1, gain=10.16, stop=11.5):
    # the pins take the step and lose it with the coupling's 2 s, and the output clips at 0.45 V
    time = np.union1d(uneven_time(stop, 40000), [0.05])
    decay = np.where(time >= 0.05, size * np.exp(-(time - 0.05) / 2.0), 0.0)
    pins = 0.002 + decay
    output = 0.03 + np.clip(gain * decay, -0.45, 0.45)
    columns = {"v(inp)": pins / 2, "v(inn)": -pins / 2, "v(outp)": output / 2, "v(outn)": -output / 2}
    return time, columns


def write_recovery(folder, **options):
    time, columns = recovery_signals(**options)
    write_wrdata(folder / "recovery.txt", ("time", time), columns)
    write_settings(folder / "recovery.cfg", "step 0.05", "rest 0.02 0.05", "size 0.1", "gain 10", "band 0.01")


@pytest.mark.parametrize("size", [0.1, -0.1])
def test_recovery_against_the_coupling(tmp_path, size):
    write_recovery(tmp_path, size=size)
    lines = measure.measure("recovery", tmp_path)
    assert [line.split(" = ")[0] for line in lines] == ["recovery_ms", "coupling_ms", "overload_ms"]
    assert float(lines[0].split("=")[1]) == pytest.approx(2000 * math.log(101.6), abs=0.5)
    assert float(lines[1].split("=")[1]) == pytest.approx(2000 * math.log(100), abs=0.5)
    # out of the 0.45 V clip once 10.16 times the pins falls to 0.46 V
    assert float(lines[2].split("=")[1]) == pytest.approx(2000 * math.log(1.016 / 0.46), abs=0.5)


def test_recovery_fails_on_short_or_flat_records(tmp_path):
    write_recovery(tmp_path, stop=9.8)
    with pytest.raises(MeasureError, match="output: back in band .* too close to the end"):
        measure.measure("recovery", tmp_path)
    write_recovery(tmp_path, stop=9.0)
    with pytest.raises(MeasureError, match="output: still outside"):
        measure.measure("recovery", tmp_path)
    write_recovery(tmp_path, size=0.01)
    with pytest.raises(MeasureError, match="the pins moved by"):
        measure.measure("recovery", tmp_path)
    write_recovery(tmp_path, gain=-10.16)
    with pytest.raises(MeasureError, match="with a gain of -"):
        measure.measure("recovery", tmp_path)
    write_recovery(tmp_path)
    text = (tmp_path / "recovery.txt").read_text().splitlines()
    (tmp_path / "recovery.txt").write_text("\n".join(text[:300] + [text[300].rsplit(" ", 2)[0]] + text[301:]) + "\n")
    with pytest.raises(MeasureError, match="values under"):
        measure.measure("recovery", tmp_path)


# command line

def test_command_line_prints_figures(tmp_path, monkeypatch, capsys):
    time, vin, vout = error_signals(10.0)
    write_wrdata(tmp_path / "error.txt", ("time", time), {"v(inp)": vin, "v(inn)": 0 * vin, "v(outp)": vout, "v(outn)": 0 * vin})
    write_settings(tmp_path / "error.cfg", "settle 0.2")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["error"]) == 0
    output = capsys.readouterr().out.splitlines()
    assert len(output) == 1 and output[0].startswith("error_pct = ")
    assert float(output[0].split("=")[1]) == pytest.approx(1.0, rel=2e-3)


@pytest.mark.parametrize(
    "settings, damage",
    [
        (None, None),
        ("settle 0.2\nsettle 0.3", None),
        ("settle 0.2\ndelay 1", None),
        ("settle soon", None),
        ("settle 0.2", "drop_column"),
        ("settle 0.2", "nan"),
        ("settle 0.2", "missing"),
    ],
)
def test_command_line_fails_quietly_on_bad_input(tmp_path, capsys, settings, damage):
    time, vin, vout = error_signals(10.0)
    columns = {"v(inp)": vin, "v(inn)": 0 * vin, "v(outp)": vout, "v(outn)": 0 * vin}
    if damage == "drop_column":
        del columns["v(outn)"]
    if damage != "missing":
        write_wrdata(tmp_path / "error.txt", ("time", time), columns)
    if damage == "nan":
        text = (tmp_path / "error.txt").read_text().splitlines()
        text[500] = text[500].rsplit(" ", 2)[0] + "  nan"
        (tmp_path / "error.txt").write_text("\n".join(text) + "\n")
    if settings is not None:
        (tmp_path / "error.cfg").write_text(settings + "\n")
    assert measure.main(["error", "--dir", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "error:" in captured.err


def test_command_line_fails_when_a_later_case_is_missing(tmp_path, capsys):
    write_bandwidth_case(tmp_path, "first", 5e3)
    write_settings(tmp_path / "bandwidth.cfg", "case first", "case second")
    assert measure.main(["bandwidth", "--dir", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_command_line_needs_a_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert measure.main(["thd"]) == 2


# noise shares

NOISE_DEVICES = {
    "n.x1.xia.xcore.xcfoa1.xccii.xnza.nsg13_lv_nmos": 3e-6,
    "n.x1.xia.xcore.xcfoa1.xota.xp3.nsg13_lv_pmos": 4e-6,
    "n.x1.xia.xrg1.nr1": 1e-6,
}

# the same devices as a flat extracted core names them
FLAT_DEVICES = {
    "n.x1.xia.xcore.xcfoa1_xccii_xnza": 3e-6,
    "n.x1.xia.xcore.xcfoa1_xota_xp3": 4e-6,
    "n.x1.xia.xrg1.nr1": 1e-6,
}

GROUPS = "group ccii .xccii.\ngroup ota .xota.\n"


def noise_listing(devices, total=None):
    lines = []
    for device, value in devices.items():
        lines.append(f"inoise_total_{device} = {value:e}")
        # components, one listed twice with a zero first, as ngspice does
        lines.append(f"inoise_total_{device}_flicker = 0.000000e+00")
        lines.append(f"inoise_total_{device}_flicker = {0.9 * value:e}")
        lines.append(f"inoise_total_{device}_idid = {0.4 * value:e}")
        lines.append(f"inoise_total_{device}_body 1/f noise = {0.1 * value:e}")
        lines.append(f"onoise_total_{device} = {10 * value:e}")
    if total is None:
        total = math.sqrt(sum(value**2 for value in devices.values()))
    lines.insert(1, f"inoise_total = {total:e}")
    return "\n".join(lines) + "\n"


def test_noise_shares_of_known_devices(tmp_path):
    (tmp_path / "noise.txt").write_text(noise_listing(NOISE_DEVICES))
    (tmp_path / "noise_shares.cfg").write_text(GROUPS)
    lines = measure.measure("noise_shares", tmp_path)
    assert lines[0].startswith("ccii_share_pct = ") and lines[1].startswith("ota_share_pct = ")
    assert float(lines[0].split("=")[1]) == pytest.approx(100 * 9 / 26, rel=1e-4)
    assert float(lines[1].split("=")[1]) == pytest.approx(100 * 16 / 26, rel=1e-4)


def test_noise_shares_fail_on_bad_input(tmp_path):
    (tmp_path / "noise_shares.cfg").write_text("group ccii .xccii.\n")
    with pytest.raises(MeasureError, match="missing"):
        measure.measure("noise_shares", tmp_path)
    (tmp_path / "noise.txt").write_text(noise_listing(NOISE_DEVICES, total=1e-5))
    with pytest.raises(MeasureError, match="add up"):
        measure.measure("noise_shares", tmp_path)
    (tmp_path / "noise.txt").write_text(noise_listing(NOISE_DEVICES) + "inoise_total_x = abc\n")
    with pytest.raises(MeasureError, match="name = value"):
        measure.measure("noise_shares", tmp_path)
    (tmp_path / "noise.txt").write_text(noise_listing(NOISE_DEVICES))
    (tmp_path / "noise_shares.cfg").write_text("group buffer .xbuf.\n")
    with pytest.raises(MeasureError, match="no device path"):
        measure.measure("noise_shares", tmp_path)


def test_noise_shares_fail_on_a_flat_core(tmp_path):
    (tmp_path / "noise.txt").write_text(noise_listing(FLAT_DEVICES))
    (tmp_path / "noise_shares.cfg").write_text(GROUPS)
    with pytest.raises(MeasureError, match="group ccii: no device path"):
        measure.measure("noise_shares", tmp_path)


def test_noise_row_needs_no_device_paths():
    # the locked noise row takes the deck's own total, and only the schematic run splits it
    configuration = tomllib.loads((ROOT / "signoff/busnel.toml").read_text())
    noise = next(bench for bench in configuration["bench"] if bench["name"] == "noise")
    assert "post" not in noise
    shares = tomllib.loads((ROOT / "runs/noise_shares.toml").read_text())
    bench = next(bench for bench in shares["bench"] if bench["name"] == "noise_shares")
    assert bench["deck"] == noise["deck"]
    assert bench["post"].split()[1:] == ["benches/measure.py", "noise_shares"]
    deck = (ROOT / noise["deck"]).read_text()
    assert 'echo "noise_uvrms = $&noise_uvrms"' in deck
    assert "noise_shares.cfg" in deck
    commands = [line for line in (ROOT / "Makefile").read_text().splitlines() if "runs/noise_shares.toml" in line]
    assert commands and all("--schematic" in line for line in commands)


# integrator benches

INTEGRATOR = {"psrr": None, "cm_range": "range", "out_range": "swing", "recovery": "recovery", "idle": None}


def test_integrator_benches_gate_nothing():
    configuration = tomllib.loads((ROOT / "signoff/busnel.toml").read_text())
    limits = tomllib.loads((ROOT / "signoff/busnel.limits.toml").read_text())
    names = [bench["name"] for bench in configuration["bench"]]
    start = names.index("block_ccii") + 1
    assert names[start:start + len(INTEGRATOR)] == list(INTEGRATOR)
    rows = configuration.get("spec", []) + limits.get("spec", [])
    assert not [row["name"] for row in rows if row["figure"].split(".")[0] in INTEGRATOR]
    for bench in configuration["bench"]:
        if bench["name"] in INTEGRATOR:
            kind = INTEGRATOR[bench["name"]]
            assert bench.get("post") == (None if kind is None else f"python3 benches/measure.py {kind}")
            assert kind is None or kind in measure.KINDS
            assert "set num_threads=1" in (ROOT / bench["deck"]).read_text()
    target = (ROOT / "Makefile").read_text().split("\nintegrator:")[1].split("\n\n")[0]
    assert all(name in target for name in INTEGRATOR) and "--samples 30" in target and "-j 2" in target
