import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import bench  # noqa: E402
import busnel  # noqa: E402
import measure  # noqa: E402


def ideal_values(**changes):
    values = {
        "Gm": 1e-2, "f_m": 1e12, "G_o": 1e-15, "C_o": 0.0, "C_in": 0.0, "G_in": 0.0, "I_ota": 1e-6,
        "gm_X": 1e-2, "gm_X_hf": 1e-2, "gm_Z": 1e-2, "gm_Z_mid": 1e-2, "gm_Z_hf": 1e-2,
        "C_c": 1e-18, "R_null": 0.0, "C_gi": 0.0, "C_gi_hf": 0.0, "g_x": 0.0, "C_Xi": 0.0,
        "g_z": 0.0, "C_Zi": 0.0, "C_gz": 0.0, "C_xz": 0.0, "I_ccii": 1e-6,
        "A_buf": 1.0, "f_buf": 1e15, "C_buf": 0.0, "I_buf": 1e-6,
    }
    values.update(changes)
    return values


def ideal_passives(**changes):
    passives = {"R_G_half": 250e3, "R_Z": 2.5e6, "C_ret": 30e-12, "C_RG": 0.0, "C_div": 0.0, "C_well": 0.0}
    passives.update(changes)
    return passives


def amplifier(values=None, passives=None):
    side = busnel.Side(values or ideal_values())
    return busnel.Amplifier(side, side, passives or ideal_passives())


# gain

def test_ideal_blocks_give_twice_r_z_over_r_g():
    gain = amplifier().differential_gain([100.0])[0]
    assert abs(gain) == pytest.approx(2 * 2.5e6 / 500e3, rel=1e-4)
    assert gain.real > 0


def test_ideal_alpha_and_beta_are_one():
    model = amplifier()
    s = np.array([2j * math.pi * 100.0])
    y_load = 2 / model.R_G
    assert model.sides[0].alpha(s, y_load, model.passives)[0] == pytest.approx(1.0, abs=1e-4)
    assert model.sides[0].beta(s, y_load, model.passives)[0] == pytest.approx(1.0, abs=1e-4)


def test_halving_r_g_doubles_the_gain():
    full = abs(amplifier().differential_gain([100.0])[0])
    half = abs(amplifier(passives=ideal_passives(R_G_half=125e3)).differential_gain([100.0])[0])
    assert half / full == pytest.approx(2.0, rel=1e-4)


def test_half_z_transconductance_halves_the_gain():
    full = abs(amplifier().differential_gain([100.0])[0])
    values = ideal_values(gm_Z=5e-3, gm_Z_mid=5e-3, gm_Z_hf=5e-3)
    assert abs(amplifier(values).differential_gain([100.0])[0]) / full == pytest.approx(0.5, rel=1e-3)


def test_one_pole_buffer_gives_its_own_corner():
    frequency = np.geomspace(1, 1e7, 2001)
    gain = amplifier(ideal_values(f_buf=10e3)).differential_gain(frequency)
    _, corner = measure.bandwidth(frequency, gain)
    assert corner == pytest.approx(10e3, rel=1e-2)


def test_z_capacitance_sets_the_z_pole():
    frequency = np.geomspace(1, 1e7, 2001)
    # 2.5 Mohm and 6.366 pF put the pole at 10 kHz
    gain = amplifier(ideal_values(C_Zi=1 / (2 * math.pi * 10e3 * 2.5e6))).differential_gain(frequency)
    _, corner = measure.bandwidth(frequency, gain)
    assert corner == pytest.approx(10e3, rel=1e-2)


def test_two_sided_network_agrees_with_the_closed_form():
    values = ideal_values(Gm=1.6e-6, f_m=150e3, G_o=2e-9, C_o=80e-15, C_in=1.7e-12, gm_X=3.8e-6,
                          gm_X_hf=4.7e-6, gm_Z=3.8e-6, gm_Z_mid=4.0e-6, gm_Z_hf=4.7e-6, C_c=2.3e-12,
                          R_null=1.2e6, C_gi=3e-12, C_gi_hf=2.7e-12, g_x=3e-9, C_Xi=140e-15,
                          g_z=3e-9, C_Zi=160e-15, A_buf=0.95, f_buf=150e3, C_buf=190e-15)
    model = amplifier(values)
    frequency = np.geomspace(10, 1e6, 50)
    assert np.allclose(model.two_sided_gain(frequency), model.differential_gain(frequency), rtol=1e-6)


# cmrr

def test_equal_sides_give_infinite_cmrr():
    assert busnel.cmrr_from_sides(0.998, 0.998, 2.6e6, 2.6e6, 500e3, 30e-12, 50.0) == math.inf


def test_unequal_sides_give_finite_cmrr_in_both_orders():
    one = busnel.cmrr_from_sides(0.998, 0.997, 2.6e6, 2.6e6, 500e3, 30e-12, 50.0)
    other = busnel.cmrr_from_sides(0.997, 0.998, 2.6e6, 2.6e6, 500e3, 30e-12, 50.0)
    assert math.isfinite(one) and one == pytest.approx(other, abs=1e-6)
    # a difference of 1e-3 in alpha leaves the differential gain over it, about 80 dB
    assert one == pytest.approx(20 * math.log10(0.9975 / 1e-3), abs=0.5)


def test_unequal_transimpedance_needs_the_midpoint_current():
    one = busnel.cmrr_from_sides(0.998, 0.998, 2.6e6, 2.5e6, 500e3, 30e-12, 50.0)
    other = busnel.cmrr_from_sides(0.998, 0.998, 2.5e6, 2.6e6, 500e3, 30e-12, 50.0)
    assert math.isfinite(one) and one == pytest.approx(other, abs=1e-6)
    # the midpoint's return carries 2 pi 50 Hz 30 pF of the common mode over about 4 uS a side
    midpoint = 2 * math.pi * 50 * 30e-12
    common = 0.1e6 * (2 / 500e3) * 0.998 * midpoint / (2 * 2 / 500e3)
    assert one == pytest.approx(20 * math.log10(2.55e6 * (2 / 500e3) * 0.998 / common), abs=0.3)


def test_garbled_side_fails():
    with pytest.raises(busnel.ParameterError):
        busnel.cmrr_from_sides(float("nan"), 0.998, 2.6e6, 2.6e6, 500e3, 30e-12, 50.0)


# parameters

def test_printout_gives_symbols_in_si():
    text = "\n".join(f"{name} = 1.5" for name in busnel.BLOCK_PARAMETERS["buffer"])
    found = busnel.parse_printout(text, "buffer")
    assert found["A_buf"] == 1.5 and found["f_buf"] == 1500.0 and found["C_buf"] == pytest.approx(1.5e-15)


def test_missing_parameter_is_named():
    names = list(busnel.BLOCK_PARAMETERS["buffer"])
    text = "\n".join(f"{name} = 1.5" for name in names[1:])
    with pytest.raises(busnel.ParameterError, match=names[0]):
        busnel.parse_printout(text, "buffer")


@pytest.mark.parametrize("value", ["abc", "nan", "inf"])
def test_garbled_parameter_fails(value):
    names = list(busnel.BLOCK_PARAMETERS["buffer"])
    text = "\n".join(f"{name} = {value if index == 0 else '1.0'}" for index, name in enumerate(names))
    with pytest.raises(busnel.ParameterError, match=names[0]):
        busnel.parse_printout(text, "buffer")


def test_side_without_a_symbol_fails():
    values = ideal_values()
    del values["gm_X"]
    with pytest.raises(busnel.ParameterError, match="gm_X"):
        busnel.Side(values)


def test_amplifier_without_a_passive_fails():
    passives = ideal_passives()
    del passives["R_Z"]
    with pytest.raises(busnel.ParameterError, match="R_Z"):
        busnel.Amplifier(busnel.Side(ideal_values()), busnel.Side(ideal_values()), passives)


def test_gate_coupling_time_from_the_mid_point():
    tau = 40e-6
    omega = 2 * math.pi * busnel.MID_FREQUENCY_HZ
    middle = abs(3.8e-6 + 0.9e-6 * 1j * omega * tau / (1 + 1j * omega * tau))
    side = busnel.Side(ideal_values(gm_Z=3.8e-6, gm_Z_hf=4.7e-6, gm_Z_mid=middle))
    assert side.tau_n == pytest.approx(tau, rel=1e-3)


def test_mid_point_outside_its_ends_fails():
    with pytest.raises(busnel.ParameterError):
        busnel.Side(ideal_values(gm_Z=3.8e-6, gm_Z_hf=4.7e-6, gm_Z_mid=5.5e-6))


# fixture and noise

def test_fixture_passes_the_band_and_blocks_dc():
    assert abs(busnel.fixture_transfer([100.0])[0]) == pytest.approx(1.0, abs=2e-3)
    assert abs(busnel.fixture_transfer([1e-3])[0]) < 0.02
    corner = 1 / (2 * math.pi * 20e6 * 100e-9)
    assert abs(busnel.fixture_transfer([corner])[0]) == pytest.approx(1 / math.sqrt(2), abs=0.01)


def test_flat_density_integrates_to_its_bandwidth():
    frequency = np.geomspace(0.5, 150, 40)
    assert busnel.integrated_rms(frequency, np.full(40, 2e-6)) == pytest.approx(2e-6 * math.sqrt(149.5), rel=1e-4)


def test_noise_grid_short_of_the_band_fails():
    with pytest.raises(busnel.ParameterError):
        busnel.integrated_rms(np.geomspace(1, 150, 40), np.ones(40))


def test_two_cfoas_add_in_power():
    frequency = np.array([100.0])
    quiet = busnel.input_noise(frequency, np.array([0.0]), 27.0)[0]
    loud = busnel.input_noise(frequency, np.array([1e-6]), 27.0)[0]
    assert math.sqrt(loud ** 2 - quiet ** 2) == pytest.approx(math.sqrt(2) * 1e-6 / abs(busnel.fixture_transfer(frequency)[0]), rel=1e-6)


def test_garbled_noise_density_fails():
    with pytest.raises(busnel.ParameterError):
        busnel.input_noise(np.array([1.0, 2.0]), np.array([1e-6, float("nan")]), 27.0)


def test_unity_filter_returns_the_record():
    time = np.arange(1000) / 500.0
    signal = np.sin(2 * math.pi * 7 * time)
    result = busnel.filter_record(time, signal, lambda f: np.ones(f.shape, complex))
    assert np.allclose(result, signal, atol=1e-9)


def test_gain_of_ten_scales_the_record():
    time = np.arange(1000) / 500.0
    signal = np.sin(2 * math.pi * 7 * time)
    result = busnel.filter_record(time, signal, lambda f: np.full(f.shape, 10.0 + 0j))
    assert np.allclose(result, 10 * signal, atol=1e-8)


def test_uneven_record_fails():
    with pytest.raises(busnel.ParameterError):
        busnel.filter_record(np.array([0.0, 1.0, 3.0] * 10), np.zeros(30), lambda f: np.ones(f.shape))


# bench helpers

HEADER = """* tt
.lib /kit/cornerMOSlv.lib mos_tt
.lib /kit/cornerRES.lib res_typ
.lib /kit/cornerDIO.lib dio_tt
.option seed=1 method=gear reltol=1e-4
"""


def test_mismatch_header_names_the_sections_and_the_seed():
    text = bench.mismatch_header(HEADER, 16)
    assert "mos_tt_mismatch" in text and "res_typ_mismatch" in text and "dio_tt\n" in text
    assert "seed=16 " in text and "seed=1 " not in text


def test_header_without_a_seed_fails():
    with pytest.raises(bench.BenchError):
        bench.mismatch_header(HEADER.replace("seed=1 ", ""), 3)


def test_wiring_is_sorted_by_block(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text("\n".join([
        ".subckt busnel_core y1 x1 z1",
        "Cw0 xcfoa1_xccii_gn vss 100f",
        "Cw1 xcfoa1_xota_a vdd 50f",
        "Cw2 xcfoa1_g vss 20f",
        "Cw3 xcfoa1_g x1 10f",
        "Cw4 z1 w1 30f",
        "Cw5 xcfoa2_g vss 70f",
        "Cw6 xcfoa1_xota_d4 xcfoa1_g 5f",
        ".ends",
    ]).replace("f\n", "e-15\n").replace(" 5f", " 5e-15"))
    decks, boundary = bench.split_wiring(bench.read_capacitors(netlist))
    assert decks["ccii"][("0", "xccii.gn")] == pytest.approx(100e-15)
    assert decks["ccii"][("g", "x")] == pytest.approx(10e-15)
    assert decks["ota"][("0", "xota.a")] == pytest.approx(50e-15)
    assert decks["ota"][("g", "xota.d4")] == pytest.approx(5e-15)
    assert boundary["g"] == pytest.approx(20e-15)
    assert boundary["zw"] == pytest.approx(30e-15)
    assert boundary["x"] == 0 and boundary["z"] == 0


def test_garbled_capacitor_fails(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text("Cw0 a b ten\n")
    with pytest.raises(bench.BenchError):
        bench.read_capacitors(netlist)


def test_netlist_without_capacitors_fails(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text(".subckt busnel_core a b\nX0 a b vss vss sg13_lv_nmos w=1u l=1u\n.ends\n")
    with pytest.raises(bench.BenchError):
        bench.read_capacitors(netlist)


def test_record_case_matches_its_generator():
    sys.path.insert(0, str(ROOT / "tests" / "cases"))
    import ecg_model_record

    assert (ROOT / "tests" / "cases" / "ecg_model_record.txt").read_text() == ecg_model_record.text()
