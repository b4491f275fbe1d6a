#!/usr/bin/env python3
"""Model bench: block benches at the corner, the model, and the extracted amplifier beside it."""

import argparse
import collections
import math
import os
import pathlib
import re
import subprocess
import sys
import warnings

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import busnel  # noqa: E402
import ecg  # noqa: E402
import measure  # noqa: E402

BLOCKS = ["ota", "ccii", "buffer", "bias", "passives"]

# nets of the first cfoa in the extracted core, by role
SIDE_NETS = {"xcfoa1_g": "g", "x1": "x", "xs1": "x", "z1": "z", "w1": "w", "y1": "y"}
OTA_PREFIX = "xcfoa1_xota_"
CCII_PREFIX = "xcfoa1_xccii_"

MISMATCH_SECTIONS = {
    "cornerMOSlv.lib": "{}_mismatch",
    "cornerMOShv.lib": "{}_mismatch",
    "cornerRES.lib": "{}_mismatch",
    "cornerCAP.lib": "{}_mismatch",
    "cornerHBT.lib": "{}_mismatch",
}

CMRR_SAMPLES = 30
OFFSET_SAMPLES = 30
RECORD = ROOT / "tests" / "cases" / "ecg_model_record.txt"


class BenchError(Exception):
    pass


# extracted wiring

def read_capacitors(path):
    """Every two-terminal capacitor of the extracted netlist as (net, net, farads)."""
    capacitors = []
    for number, line in enumerate(pathlib.Path(path).read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words or not words[0][0] in "Cc" or words[0].lower().startswith("cap"):
            continue
        if len(words) < 4:
            raise BenchError(f"{path}:{number}: capacitor line with {len(words)} fields")
        try:
            value = float(words[3])
        except ValueError:
            raise BenchError(f"{path}:{number}: capacitor value {words[3]} is not a number") from None
        capacitors.append((words[1], words[2], value))
    if not capacitors:
        raise BenchError(f"{path}: no extracted capacitor, so the core's wiring is unknown")
    return capacitors


def role(net):
    if net in SIDE_NETS:
        return "terminal", SIDE_NETS[net]
    if net.startswith(OTA_PREFIX):
        return "ota", net[len(OTA_PREFIX):]
    if net.startswith(CCII_PREFIX):
        return "ccii", net[len(CCII_PREFIX):]
    return "ground", None


def split_wiring(capacitors):
    """Capacitors of the first CFOA, sorted into the OTA and CCII decks and the model's node loads."""
    decks = {"ota": collections.Counter(), "ccii": collections.Counter()}
    boundary = collections.Counter()
    ota_terminal = {"x": "xs", "y": "y", "g": "g"}
    ccii_terminal = {"x": "x", "g": "g", "z": "z"}
    for first, second, value in capacitors:
        ends = [role(first), role(second)]
        kinds = {end[0] for end in ends}
        if kinds == {"ground"}:
            continue
        for block, terminals in (("ota", ota_terminal), ("ccii", ccii_terminal)):
            if block not in kinds:
                continue
            nodes = []
            for kind, name in ends:
                if kind == block:
                    nodes.append(f"x{block}.{name}")
                elif kind == "terminal" and name in terminals:
                    nodes.append(terminals[name])
                else:
                    nodes.append("0")
            if nodes[0] != nodes[1]:
                decks[block][tuple(sorted(nodes))] += value
        if "ota" in kinds or "ccii" in kinds:
            continue
        names = sorted(name or "0" for _, name in ends)
        pair = tuple(names)
        if pair in {("g", "x"), ("g", "z"), ("x", "z")}:
            decks["ccii"][pair] += value
        elif pair in {("g", "y"), ("x", "y"), ("x", "x")}:
            continue
        elif pair == ("w", "z"):
            boundary["zw"] += value
        else:
            for name in names:
                if name in ("g", "x", "z"):
                    boundary[name] += value
    return decks, boundary


def wiring_text(block, capacitors):
    lines = [f"* wiring of the drawn core's first cfoa on the {block} under test, written by model/bench.py"]
    for index, ((first, second), value) in enumerate(sorted(capacitors.items())):
        lines.append(f"cwire_{block}{index} {first} {second} {value:.6g}")
    return "\n".join(lines) + "\n"


# runs

def mismatch_header(text, seed):
    """The corner's header with the kit's mismatch sections and its own seed."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib":
            name = pathlib.Path(words[1]).name
            if name in MISMATCH_SECTIONS:
                line = f"{words[0]} {words[1]} {MISMATCH_SECTIONS[name].format(words[2])}"
        lines.append(line)
    text = "\n".join(lines) + "\n"
    text, count = re.subn(r"seed=\d+", f"seed={seed}", text)
    if count != 1:
        raise BenchError("the header sets no seed, so the mismatch samples cannot be placed")
    return text


def run_deck(deck, folder, header, extra=None):
    """Runs model/DECK.sp in its own folder and returns its `name = value` printout."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header)
    for name, text in (extra or {}).items():
        (folder / name).write_text(text)
    source = (ROOT / "model" / f"{deck}.sp").read_text().replace("$ROOT", str(ROOT))
    (folder / f"{deck}.sp").write_text(source)
    log = folder / f"{deck}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", f"{deck}.sp"], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT, check=False)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^error", text, re.MULTILINE | re.IGNORECASE):
        raise BenchError(f"{deck}: ngspice failed, see {log}")
    return text


def printed(text, name, deck):
    match = re.search(rf"^{re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
    if not match:
        raise BenchError(f"{deck}: printed no {name}")
    try:
        return float(match.group(1))
    except ValueError:
        raise BenchError(f"{deck}: {name} is {match.group(1)}") from None


def amplifier_response(folder):
    table = measure.read_table(folder / "amplifier.txt")
    vin_d = table.complex("v(inp)") - table.complex("v(inn)")
    vout_d = table.complex("v(outp)") - table.complex("v(outn)")
    if np.any(vin_d == 0):
        raise BenchError("amplifier: the differential input is zero at some frequency")
    return table.real("frequency"), vout_d / vin_d


# the model

def build_model(folder, header, netlist, temperature):
    decks, boundary = split_wiring(read_capacitors(netlist))
    extra = {"wiring_ota.spice": wiring_text("ota", decks["ota"]), "wiring_ccii.spice": wiring_text("ccii", decks["ccii"])}
    values = {}
    passives = {}
    for block in BLOCKS:
        text = run_deck(block, folder / block, header, extra)
        found = busnel.parse_printout(text, block)
        (passives if block == "passives" else values).update(found)
    wiring = {"g": boundary["g"], "x": boundary["x"], "z": boundary["z"] + (1 - values["A_buf"]) * boundary["zw"]}
    side = busnel.Side(values, wiring)
    return busnel.Amplifier(side, side, passives, temperature), extra, wiring


def cfoa_noise(folder, header, extra):
    run_deck("noise", folder / "noise", header, extra)
    table = measure.read_table(folder / "noise" / "noise_density.txt")
    return table.real("frequency"), table.real("inoise_spectrum")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.parse_args(argv)

    # a warning quotes its source line, which signoff could read as a figure
    warnings.simplefilter("error")
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as missing:
        print(f"error: {missing} is not set; the model bench runs under signoff", file=sys.stderr)
        return 1
    try:
        return run(folder, header, netlist, temperature, corner)
    except (BenchError, busnel.ParameterError, measure.MeasureError, OSError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1


def cfoa_offsets(folder, header, gain):
    """Input offset of one CFOA on each mismatch sample, from its output's shift (V)."""
    nominal = printed(run_deck("offset", folder / "offset" / "nominal", header), "w_rest_mv", "offset")
    shifts = []
    for seed in range(1, OFFSET_SAMPLES + 1):
        text = run_deck("offset", folder / "offset" / f"sample_{seed}", mismatch_header(header, seed))
        shifts.append((printed(text, "w_rest_mv", "offset") - nominal) * 1e-3 / gain)
    return np.array(shifts)


def worst_cmrr_sample(folder, header, netlist_text, passives):
    """The sample of lowest CMRR at 50 Hz, with each side's alpha and transimpedance on it."""
    conductance = 1 / passives["R_G_half"]
    worst = None
    for seed in range(1, CMRR_SAMPLES + 1):
        place = folder / "cmrr" / f"sample_{seed}"
        run_deck("cmrr", place, mismatch_header(header, seed), {"netlist.spice": netlist_text})
        drives = {}
        for drive in ("differential", "common"):
            blocks = measure.read_blocks(place / f"cmrr_{drive}.txt")
            if len(blocks) != 1:
                raise BenchError(f"cmrr sample {seed}: {len(blocks)} runs in the {drive} file")
            table = blocks[0]
            drives[drive] = {name: table.complex(name)[0] for name in
                             ("v(inp)", "v(inn)", "v(x1.x1)", "v(x1.x2)", "v(x1.xia.cm)", "v(outp)", "v(outn)")}
        differential = drives["differential"]
        common = drives["common"]
        gain = abs((differential["v(outp)"] - differential["v(outn)"]) / (differential["v(inp)"] - differential["v(inn)"]))
        common_gain = abs((common["v(outp)"] - common["v(outn)"]) / (0.5 * (common["v(inp)"] + common["v(inn)"])))
        if common_gain == 0:
            raise BenchError(f"cmrr sample {seed}: no common-mode gain")
        cmrr_db = 20 * math.log10(gain / common_gain)
        if worst is None or cmrr_db < worst["cmrr_db"]:
            sides = []
            for pin, x_node, output in (("v(inp)", "v(x1.x1)", "v(outp)"), ("v(inn)", "v(x1.x2)", "v(outn)")):
                current = conductance * (differential[x_node] - differential["v(x1.xia.cm)"])
                sides.append((differential[x_node] / differential[pin], differential[output] / current))
            worst = {"seed": seed, "cmrr_db": cmrr_db, "sides": sides}
    return worst


def record_through_model(amplifier, worst, electrode):
    """The ten-second record through the fixture and the model, the worst sample's sides for its common mode."""
    lines = [line for line in RECORD.read_text().splitlines() if line and not line.startswith("#")]
    if not lines or lines[0].split() != ["time_s", "differential_v", "common_v"]:
        raise BenchError(f"{RECORD}: the columns must be time_s differential_v common_v")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError:
        raise BenchError(f"{RECORD}: a value is not a number") from None
    if data.ndim != 2 or data.shape[1] != 3 or data.shape[0] < 1000:
        raise BenchError(f"{RECORD}: {data.shape} values, three columns of a long record were expected")
    time, differential, common = data.T
    body_p = common + 0.5 * differential
    body_n = common - 0.5 * differential

    # pins through each electrode and its coupling
    pin_p = busnel.filter_record(time, body_p, lambda f: busnel.fixture_transfer(f))
    pin_n = busnel.filter_record(time, body_n, lambda f: busnel.fixture_transfer(f, electrode))
    pin_d = pin_p - pin_n
    pin_c = 0.5 * (pin_p + pin_n)

    # differential path of the model, and the worst sample's common-mode gain at 50 hz
    (alpha_1, k_1), (alpha_2, k_2) = worst["sides"]
    common_gain = busnel.sides_output(alpha_1, alpha_2, k_1, k_2, amplifier.R_G, amplifier.passives["C_ret"],
                                      50.0, 1.0, 1.0)
    output = busnel.filter_record(time, pin_d, amplifier.differential_gain)
    output = output + busnel.filter_record(time, pin_c, lambda f: np.full(f.shape, common_gain))
    return time, differential, pin_d, output


def record_figures(time, pin_d, output, gain_at_mains, settle):
    error = measure.error_pct(time, pin_d, output, settle, 10.0)
    window = time >= settle
    residual = output[window] - 10.0 * pin_d[window]
    span = time[window]
    count = int(np.floor((span[-1] - span[0]) * 50.0))
    stop = span[0] + count / 50.0
    keep = span < stop
    phase = 2 * math.pi * 50.0 * span[keep]
    mains = 2 * abs(np.mean(residual[keep] * np.exp(-1j * phase)))
    return error, mains / abs(gain_at_mains)


def r_wave_gain(time, pin_d, output, settle):
    """Least-squares gain over 60 ms around each r peak after the settling time."""
    match = re.search(r"r peaks at ([0-9. ]+) s", RECORD.read_text())
    if not match:
        raise BenchError(f"{RECORD}: no r peak times in its header")
    peaks = [float(word) for word in match.group(1).split()]
    ratios = []
    for peak in peaks:
        if peak - 0.03 < settle or peak + 0.03 > time[-1]:
            continue
        window = (time >= peak - 0.03) & (time <= peak + 0.03)
        source = pin_d[window] - np.mean(pin_d[window])
        result = output[window] - np.mean(output[window])
        ratios.append(np.dot(result, source) / np.dot(source, source))
    if not ratios:
        raise BenchError("no r peak lies inside the record after its settling time")
    return float(np.mean(ratios))


def run(folder, header, netlist, temperature, corner):
    amplifier, extra, wiring = build_model(folder, header, netlist, temperature)
    side = amplifier.sides[0]
    netlist_text = netlist.read_text()

    # bandwidth and gain, model and transistors at the same corner and residual
    run_deck("amplifier", folder / "amplifier", header, {"netlist.spice": netlist_text})
    frequency, transistors = amplifier_response(folder / "amplifier")
    model = amplifier.differential_gain(frequency)
    model_gain_db, model_bw = measure.bandwidth(frequency, model)
    transistor_gain_db, transistor_bw = measure.bandwidth(frequency, transistors)
    with open(folder / "model_ac.txt", "w") as output:
        output.write("frequency_hz model_re model_im transistor_re transistor_im\n")
        for point, one, other in zip(frequency, model, transistors):
            output.write(f"{point:.6e} {one.real:.6e} {one.imag:.6e} {other.real:.6e} {other.imag:.6e}\n")

    # noise density, two cfoas and the fixture
    noise_frequency, cfoa_density = cfoa_noise(folder, header, extra)
    density = busnel.input_noise(noise_frequency, cfoa_density, temperature)
    model_noise = busnel.integrated_rms(noise_frequency, density) * 1e6
    text = run_deck("amplifier_noise", folder / "amplifier_noise", header, {"netlist.spice": netlist_text})
    transistor_noise = printed(text, "noise_uvrms", "amplifier_noise")
    with open(folder / "model_noise.txt", "w") as output:
        output.write("frequency_hz model_v_per_rthz\n")
        for point, value in zip(noise_frequency, density):
            output.write(f"{point:.6e} {value:.6e}\n")

    # offset, one side's spread over the samples, two sides apart
    gain_dc = abs(amplifier.differential_gain([1.0])[0])
    shifts = cfoa_offsets(folder, header, gain_dc)
    offset_sigma = math.sqrt(2) * float(np.std(shifts, ddof=1)) * 1e3

    # cmrr from the worst sample's two sides
    worst = worst_cmrr_sample(folder, header, netlist_text, amplifier.passives)
    (alpha_1, k_1), (alpha_2, k_2) = worst["sides"]
    model_cmrr = busnel.cmrr_from_sides(alpha_1, alpha_2, k_1, k_2, amplifier.R_G, amplifier.passives["C_ret"], 50.0)

    # ten-second record, the second electrode 20 % off the first
    electrode = {"R_e": 1.2 * busnel.FIXTURE["R_e"], "C_e": busnel.FIXTURE["C_e"] / 1.2}
    time, body_d, pin_d, output = record_through_model(amplifier, worst, electrode)
    gain_at_mains = amplifier.differential_gain([50.0])[0]
    error, mains = record_figures(time, pin_d, output, gain_at_mains, 0.5)
    r_gain = r_wave_gain(time, pin_d, output, 0.5)
    with open(folder / "model_ecg.txt", "w") as handle:
        handle.write("time_s input_v output_v\n")
        for moment, one, other in zip(time, pin_d, output):
            handle.write(f"{moment:.4f} {one:.6e} {other:.6e}\n")

    s_100 = np.array([2j * math.pi * 100.0])
    y_load = 2 / amplifier.R_G
    power = (float(os.environ.get("SIGNOFF_VDD")) - float(os.environ.get("SIGNOFF_VSS"))) \
        * (side.I_ota * 2 + side.I_ccii * 2 + side.I_buf * 2 + side.I_bias)
    figures = [
        ("gain_db", model_gain_db, 4),
        ("transistor_gain_db", transistor_gain_db, 4),
        ("model_bw_khz", model_bw / 1e3, 3),
        ("transistor_bw_khz", transistor_bw / 1e3, 3),
        ("bw_error_pct", abs(model_bw - transistor_bw) / transistor_bw * 100, 3),
        ("alpha", side.alpha(s_100, y_load, amplifier.passives)[0].real, 5),
        ("beta", side.beta(s_100, y_load, amplifier.passives)[0].real, 5),
        ("model_noise_uvrms", model_noise, 3),
        ("transistor_noise_uvrms", transistor_noise, 3),
        ("offset_sigma_mv", offset_sigma, 3),
        ("model_cmrr_db", model_cmrr, 2),
        ("transistor_cmrr_db", worst["cmrr_db"], 2),
        ("cmrr_sample", worst["seed"], 0),
        ("ecg_error_pct", error, 3),
        ("ecg_mains_uv", mains * 1e6, 3),
        ("ecg_rwave_gain", r_gain, 4),
        ("model_power_uw", power * 1e6, 3),
        ("wire_g_ff", wiring["g"] * 1e15, 2),
        ("wire_x_ff", wiring["x"] * 1e15, 2),
        ("wire_z_ff", wiring["z"] * 1e15, 2),
    ]
    for name, value, digits in figures:
        print(f"{name} = {value:.{digits}f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
