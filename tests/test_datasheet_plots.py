import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import measure  # noqa: E402
import plots  # noqa: E402
from measure import MeasureError  # noqa: E402
from plots import PlotError  # noqa: E402
from test_measure import write_wrdata  # noqa: E402

MODEL_AC_HEADER = "frequency_hz model_re model_im transistor_re transistor_im"
MODEL_ECG_HEADER = "time_s input_v output_v"


def write_lines(path, *lines):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(line + "\n" for line in lines))


def one_pole(frequency, gain=10.0, corner=30e3):
    return gain / (1 + 1j * frequency / corner)


def model_ac_lines(count=41):
    frequency = np.logspace(0, 6, count)
    model = one_pole(frequency, corner=32e3)
    transistor = one_pole(frequency)
    rows = zip(frequency, model.real, model.imag, transistor.real, transistor.imag)
    return [MODEL_AC_HEADER] + [" ".join(f"{value:.9e}" for value in row) for row in rows]


def model_ecg_lines(stop=1.0, count=2001):
    time = np.linspace(0, stop, count)
    vin = 1e-3 * np.sin(2 * np.pi * 1.2 * time)
    return [MODEL_ECG_HEADER] + [f"{t:.9e} {v:.9e} {10 * v:.9e}" for t, v in zip(time, vin)]


# model files

def test_model_ac_reads_the_complex_gains(tmp_path):
    path = tmp_path / "model_ac.txt"
    write_lines(path, *model_ac_lines())
    frequency, model, transistor = plots.read_model_ac(path)
    assert len(frequency) == 41
    assert frequency[0] == pytest.approx(1.0)
    assert np.allclose(model, one_pole(frequency, corner=32e3), rtol=1e-6)
    assert np.allclose(transistor, one_pole(frequency), rtol=1e-6)


def test_model_ac_takes_numpy_savetxt_output(tmp_path):
    frequency = np.logspace(0, 5, 11)
    gain = one_pole(frequency)
    path = tmp_path / "model_ac.txt"
    table = np.column_stack([frequency, gain.real, gain.imag, gain.real, gain.imag])
    np.savetxt(path, table, delimiter=",", header=MODEL_AC_HEADER.replace(" ", ","))
    _, model, _ = plots.read_model_ac(path)
    assert np.allclose(model, gain)


def test_model_ac_columns_are_found_by_name(tmp_path):
    path = tmp_path / "model_ac.txt"
    write_lines(
        path,
        "transistor_im transistor_re model_im model_re frequency_hz",
        "0 10 0 9 1",
        "-1 9 -1 8 10",
    )
    frequency, model, transistor = plots.read_model_ac(path)
    assert list(frequency) == [1, 10]
    assert list(model) == [9, 8 - 1j]
    assert list(transistor) == [10, 9 - 1j]


def test_model_ecg_reads_its_record(tmp_path):
    path = tmp_path / "model_ecg.txt"
    write_lines(path, *model_ecg_lines())
    time, vin, vout = plots.read_model_ecg(path)
    assert time[-1] == pytest.approx(1.0)
    assert np.allclose(vout, 10 * vin)
    assert measure.error_pct(time, vin, vout, 0.05) < 1e-4


@pytest.mark.parametrize("reader", [plots.read_model_ac, plots.read_model_ecg])
def test_a_missing_model_file_fails_by_name(tmp_path, reader):
    path = tmp_path / "model_out.txt"
    with pytest.raises(PlotError, match="model_out.txt: missing"):
        reader(path)


GARBLED_AC = {
    "empty": ([], "empty"),
    "no header": (["1 10 0 10 0", "10 9 -1 9 -1"], "unknown column '1'"),
    "missing column": (
        ["frequency_hz model_re model_im transistor_re", "1 10 0 10", "10 9 -1 9"],
        "no column transistor_im",
    ),
    "unknown column": (
        [MODEL_AC_HEADER + " phase_deg", "1 10 0 10 0 0", "10 9 -1 9 -1 -5"],
        "unknown column 'phase_deg'",
    ),
    "repeated column": (
        ["frequency_hz model_re model_re transistor_re transistor_im", "1 10 0 10 0", "10 9 -1 9 -1"],
        "column model_re appears twice",
    ),
    "short row": ([MODEL_AC_HEADER, "1 10 0 10 0", "10 9 -1 9"], r"model_ac.txt:3: 4 values under 5 names"),
    "not a number": ([MODEL_AC_HEADER, "1 10 0 10 0", "10 9 -1 nine -1"], "not a number"),
    "nan": ([MODEL_AC_HEADER, "1 10 0 10 0", "10 nan -1 9 -1"], "nan or inf"),
    "one row": ([MODEL_AC_HEADER, "1 10 0 10 0"], "1 data rows"),
    "zero frequency": ([MODEL_AC_HEADER, "0 10 0 10 0", "10 9 -1 9 -1"], "frequency_hz starts at 0"),
    "frequency going back": (
        [MODEL_AC_HEADER, "1 10 0 10 0", "10 9 -1 9 -1", "5 9 -1 9 -1"],
        "frequency_hz is not strictly increasing",
    ),
    "zero gain": ([MODEL_AC_HEADER, "1 10 0 10 0", "10 0 0 9 -1"], "model gain is zero"),
}


@pytest.mark.parametrize("case", sorted(GARBLED_AC))
def test_a_garbled_model_ac_fails(tmp_path, case):
    lines, message = GARBLED_AC[case]
    path = tmp_path / "model_ac.txt"
    write_lines(path, *lines)
    with pytest.raises(PlotError, match=message):
        plots.read_model_ac(path)


GARBLED_ECG = {
    "missing column": (["time_s input_v", "0 0", "1 1"], "no column output_v"),
    "wrong name": (["time input_v output_v", "0 0 0", "1 1 10"], "unknown column 'time'"),
    "time repeats": ([MODEL_ECG_HEADER, "0 0 0", "0.1 1 10", "0.1 1 10"], "time_s is not strictly increasing"),
    "inf": ([MODEL_ECG_HEADER, "0 0 0", "0.1 1 inf"], "nan or inf"),
    "header only": ([MODEL_ECG_HEADER], "0 data rows"),
}


@pytest.mark.parametrize("case", sorted(GARBLED_ECG))
def test_a_garbled_model_ecg_fails(tmp_path, case):
    lines, message = GARBLED_ECG[case]
    path = tmp_path / "model_ecg.txt"
    write_lines(path, *lines)
    with pytest.raises(PlotError, match=message):
        plots.read_model_ecg(path)


# bench data

def test_the_spectrum_gives_the_thd_of_measure():
    time = np.sort(np.random.default_rng(5).uniform(0, 0.12, 30000))
    time = np.concatenate(([0.0], time, [0.12]))
    phase = 2 * np.pi * 100 * time
    signal = 0.15 * np.sin(phase) + 1.5e-3 * np.sin(2 * phase) + 0.5e-3 * np.cos(3 * phase)
    frequencies, levels, thd = plots.spectrum(time, signal, 100, 0.02)
    expected = 20 * math.log10(math.hypot(1.5e-3, 0.5e-3) / 0.15)
    assert thd == pytest.approx(expected, abs=0.05)
    assert thd == pytest.approx(measure.thd_db(time, signal, 100, 0.02), abs=1e-6)
    fundamental = int(np.argmax(levels))
    assert frequencies[fundamental] == pytest.approx(100)
    assert levels[fundamental] == pytest.approx(1)
    assert levels[fundamental * 2] == pytest.approx(0.01, rel=1e-3)


def test_the_spectrum_needs_three_periods():
    time = np.linspace(0, 0.045, 5000)
    with pytest.raises(PlotError, match="only 2 whole periods"):
        plots.spectrum(time, np.sin(2 * np.pi * 100 * time), 100, 0.02)


def test_a_step_is_timed_from_ten_to_ninety_percent():
    time = np.linspace(0, 1e-3, 10001)
    vin = np.where(time >= 0.2e-3, 0.05, 0.0)
    vout = 0.5 * np.clip((time - 0.2e-3) / 40e-6, 0, 1)
    assert plots.edge_time(time, vout, 0.1e-3, 0.9e-3) == pytest.approx(32e-6, rel=1e-3)
    assert plots.step_moment(time, vin, 0.1e-3, 0.9e-3) == pytest.approx(0.2e-3, abs=0.2e-6)
    with pytest.raises(PlotError, match="no input step"):
        plots.step_moment(time, vin, 0.5e-3, 0.9e-3)


def test_noise_density_needs_its_column(tmp_path):
    frequency = np.logspace(np.log10(0.5), np.log10(150), 20)
    path = tmp_path / "noise_density.txt"
    write_wrdata(path, ("frequency", frequency), {"noise1.onoise_spectrum": 1e-6 / np.sqrt(frequency)})
    with pytest.raises(MeasureError, match="no column noise1.inoise_spectrum"):
        plots.noise_density(tmp_path)


def test_the_noise_total_is_the_printed_one(tmp_path):
    write_lines(tmp_path / "run.log", "other = 3", "noise_uvrms = 34.236")
    assert plots.printed_figure(tmp_path / "run.log", "noise_uvrms") == 34.236
    with pytest.raises(PlotError, match="other_uvrms printed 0 times"):
        plots.printed_figure(tmp_path / "run.log", "other_uvrms")
    write_lines(tmp_path / "run.log", "noise_uvrms = 12.5", "noise_uvrms = 34.236")
    with pytest.raises(PlotError, match="printed 2 times"):
        plots.printed_figure(tmp_path / "run.log", "noise_uvrms")
    write_lines(tmp_path / "run.log", "noise_uvrms = nan")
    with pytest.raises(PlotError, match="noise_uvrms = nan"):
        plots.printed_figure(tmp_path / "run.log", "noise_uvrms")


def test_a_missing_run_is_named(tmp_path):
    (tmp_path / "one" / "spec" / "ac" / "tt").mkdir(parents=True)
    (tmp_path / "two" / "spec" / "ac" / "tt").mkdir(parents=True)
    with pytest.raises(PlotError, match="no run of bench noise at fast_hot"):
        plots.run_folder([tmp_path / "one"], "noise", "fast_hot")
    with pytest.raises(PlotError, match="more than one"):
        plots.run_folder([tmp_path / "one", tmp_path / "two"], "ac", "tt")


# a whole set of runs

def write_runs(root):
    extracted, schematic, model = root / "extracted", root / "schematic", root / "model"
    frequency = np.logspace(0, 7, 141)
    half = np.full(len(frequency), 0.5 + 0j)
    for corner in plots.CORNERS:
        for top, pole in ((extracted, 30e3), (schematic, 33e3)):
            out = 0.5 * one_pole(frequency, corner=pole)
            write_wrdata(
                top / "spec" / "ac" / corner / "bandwidth_residual_0mv.txt",
                ("frequency", frequency),
                {"v(inp)": half, "v(inn)": -half, "v(outp)": out, "v(outn)": -out},
            )

        folder = extracted / "spec" / "noise" / corner
        sweep = np.logspace(np.log10(0.5), np.log10(150), 125)
        write_wrdata(folder / "noise_density.txt", ("frequency", sweep), {"noise1.inoise_spectrum": 4e-6 / np.sqrt(sweep)})
        write_lines(folder / "run.log", "noise_uvrms = 34.2")

        folder = extracted / "spec" / "thd" / corner
        time = np.arange(0, 0.12 + 5e-6, 10e-6)
        output = 0.15 * np.sin(2 * np.pi * 100 * time) + 1e-4 * np.sin(4 * np.pi * 100 * time)
        write_wrdata(folder / "thd.txt", ("time", time), {"v(outp)": output / 2, "v(outn)": -output / 2})
        write_lines(folder / "thd.cfg", "fundamental 100", "settle 0.02")

        folder = extracted / "spec" / "slew" / corner
        time = np.arange(0, 6e-3 + 0.5e-6, 1e-6)
        vin = np.interp(time, [0, 2e-3, 2.001e-3, 4e-3, 4.001e-3, 6e-3], [-0.025, -0.025, 0.025, 0.025, -0.025, -0.025])
        vout = 10 * np.interp(time, [0, 2e-3, 2.01e-3, 4e-3, 4.01e-3, 6e-3], [-0.025, -0.025, 0.025, 0.025, -0.025, -0.025])
        write_wrdata(
            folder / "slew.txt",
            ("time", time),
            {"v(inp)": vin / 2, "v(inn)": -vin / 2, "v(outp)": vout / 2, "v(outn)": -vout / 2},
        )
        write_lines(folder / "slew.cfg", "rise 1.99e-3 3.9e-3", "fall 3.99e-3 5.9e-3")

        write_lines(model / "spec" / "model" / corner / "model_ac.txt", *model_ac_lines())

    folder = extracted / "spec" / "ecg" / "tt"
    time = np.linspace(0, 3.6, 7201)
    vin = 1e-3 * np.sin(2 * np.pi * 1.2 * time)
    write_wrdata(
        folder / "error.txt",
        ("time", time),
        {"v(inp)": vin / 2, "v(inn)": -vin / 2, "v(outp)": 5.1 * vin, "v(outn)": -5.1 * vin},
    )
    write_lines(folder / "error.cfg", "settle 0.05")
    write_lines(model / "spec" / "model" / "tt" / "model_ecg.txt", *model_ecg_lines(stop=10.0, count=20001))
    return [extracted], [schematic], [model]


def test_a_whole_set_of_runs_loads(tmp_path):
    extracted, schematic, model = write_runs(tmp_path)
    data = plots.load(extracted, schematic, model)
    assert len(data["gain"]) == 9
    assert ("model", "fast_hot") in data["gain"]
    assert data["thd"]["tt"][2] == pytest.approx(20 * math.log10(1e-4 / 0.15), abs=0.05)
    names = list(data["ecg"])
    assert names[0].startswith("model, tt, error 0.00 %")
    assert names[1].startswith("transistors, tt, error 2.00 %")
    lines = plots.summary(data)
    assert any(line.startswith("gain model tt: 20.000 dB at 100 Hz") for line in lines)
    assert any(line.startswith("step tt: rise 8.0 us") for line in lines)


def test_the_transistor_plots_load_without_a_model(tmp_path):
    extracted, schematic, _ = write_runs(tmp_path)
    data = plots.load(extracted, schematic)
    assert not any(source == "model" for source, _ in data["gain"])
    assert len(data["ecg"]) == 1


@pytest.mark.parametrize("name", ["model_ac.txt", "model_ecg.txt"])
def test_a_bad_model_file_stops_the_script_before_drawing(tmp_path, capsys, name):
    extracted, schematic, model = write_runs(tmp_path)
    path = model[0] / "spec" / "model" / "tt" / name
    path.write_text(path.read_text().replace("output_v", "out_v").replace("model_im", "model_imag"))
    out = tmp_path / "img"
    arguments = ["--extracted", *map(str, extracted), "--schematic", *map(str, schematic)]
    assert plots.main([*arguments, "--model", *map(str, model), "--out", str(out)]) == 1
    assert f"{name}: unknown column" in capsys.readouterr().err
    assert not out.exists()


def test_a_missing_bench_file_stops_the_script_before_drawing(tmp_path, capsys):
    extracted, schematic, _ = write_runs(tmp_path)
    (extracted[0] / "spec" / "slew" / "slow_cold" / "slew.cfg").unlink()
    out = tmp_path / "img"
    assert plots.main(["--extracted", str(extracted[0]), "--schematic", str(schematic[0]), "--out", str(out)]) == 1
    assert "slow_cold/slew.cfg: missing" in capsys.readouterr().err
    assert not out.exists()


def test_the_module_leaves_matplotlib_alone():
    assert "matplotlib" not in sys.modules
