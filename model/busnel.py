"""Small-signal model of the Busnel instrumentation amplifier."""

import math

import numpy as np
from scipy import optimize

BOLTZMANN = 1.380649e-23
KELVIN = 273.15


class ParameterError(Exception):
    pass


# name in the block benches' printout, symbol, scale to SI
BLOCK_PARAMETERS = {
    "ota": {
        "gm_us": ("Gm", 1e-6),
        "mirror_pole_khz": ("f_m", 1e3),
        "go_ns": ("G_o", 1e-9),
        "co_ff": ("C_o", 1e-15),
        "cin_ff": ("C_in", 1e-15),
        "gin_ns": ("G_in", 1e-9),
        "ota_iq_na": ("I_ota", 1e-9),
    },
    "ccii": {
        "gmx_us": ("gm_X", 1e-6),
        "gmx_hf_us": ("gm_X_hf", 1e-6),
        "gmz_us": ("gm_Z", 1e-6),
        "gmz_mid_us": ("gm_Z_mid", 1e-6),
        "gmz_hf_us": ("gm_Z_hf", 1e-6),
        "cc_pf": ("C_c", 1e-12),
        "rnull_mohm": ("R_null", 1e6),
        "cg_lo_ff": ("C_gi", 1e-15),
        "cg_hf_ff": ("C_gi_hf", 1e-15),
        "gx_ns": ("g_x", 1e-9),
        "cx_ff": ("C_Xi", 1e-15),
        "gz_ns": ("g_z", 1e-9),
        "cz_ff": ("C_Zi", 1e-15),
        "cgz_ff": ("C_gz", 1e-15),
        "cxz_ff": ("C_xz", 1e-15),
        "ccii_iq_na": ("I_ccii", 1e-9),
    },
    "buffer": {
        "abuf": ("A_buf", 1.0),
        "pole_khz": ("f_buf", 1e3),
        "cin_ff": ("C_buf", 1e-15),
        "buffer_iq_na": ("I_buf", 1e-9),
    },
    "bias": {
        "bias_iq_na": ("I_bias", 1e-9),
        "vbg_slope": ("k_vbg", 1.0),
    },
    "passives": {
        "rg_half_kohm": ("R_G_half", 1e3),
        "rz_kohm": ("R_Z", 1e3),
        "creturn_pf": ("C_ret", 1e-12),
        "crg_ff": ("C_RG", 1e-15),
        "cdivider_ff": ("C_div", 1e-15),
        "cwell_ff": ("C_well", 1e-15),
    },
}

# the two kHz point of the z transconductance places the corner of the nmos gate coupling
MID_FREQUENCY_HZ = 2e3

FIXTURE = {
    "R_s": 1e3,
    "R_e": 51e3,
    "C_e": 47e-9,
    "C_c": 100e-9,
    "R_b": 20e6,
}


def parse_printout(text, block):
    """The block bench's `name = value` lines as symbols in SI units."""
    found = {}
    for line in text.splitlines():
        words = line.split("=")
        if len(words) != 2:
            continue
        name = words[0].strip()
        if name not in BLOCK_PARAMETERS[block]:
            continue
        try:
            value = float(words[1])
        except ValueError:
            raise ParameterError(f"{block}: {name} is not a number ({words[1].strip()})") from None
        if not math.isfinite(value):
            raise ParameterError(f"{block}: {name} is {value}")
        symbol, scale = BLOCK_PARAMETERS[block][name]
        found[symbol] = value * scale
    missing = [name for name, (symbol, _) in BLOCK_PARAMETERS[block].items() if symbol not in found]
    if missing:
        raise ParameterError(f"{block}: the block bench printed no {', '.join(missing)}")
    return found


class Side:
    """One CFOA: OTA, CCII and buffer, with the wiring of the drawn core."""

    REQUIRED = [symbol for block in ("ota", "ccii", "buffer") for symbol, _ in BLOCK_PARAMETERS[block].values()]

    def __init__(self, values, wiring=None):
        missing = [symbol for symbol in self.REQUIRED if symbol not in values]
        if missing:
            raise ParameterError(f"no value for {', '.join(missing)}")
        for symbol in self.REQUIRED:
            value = values[symbol]
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ParameterError(f"{symbol} is {value!r}")
        self.values = dict(values)
        wiring = wiring or {}
        for symbol, value in values.items():
            setattr(self, symbol, value)
        self.C_wire_g = wiring.get("g", 0.0)
        self.C_wire_x = wiring.get("x", 0.0)
        self.C_wire_z = wiring.get("z", 0.0)
        self.tau_n = self._gate_coupling_time()

    def _gate_coupling_time(self):
        """Time constant of the nmos gates' dc path, from the z transconductance at 2 kHz."""
        step = self.gm_Z_hf - self.gm_Z
        if abs(step) < 1e-3 * self.gm_Z:
            return 0.0
        omega = 2 * math.pi * MID_FREQUENCY_HZ

        def excess(log_tau):
            tau = math.exp(log_tau)
            high_pass = 1j * omega * tau / (1 + 1j * omega * tau)
            return abs(self.gm_Z + step * high_pass) - self.gm_Z_mid

        low, high = math.log(1e-8), math.log(1e-1)
        if excess(low) * excess(high) > 0:
            raise ParameterError(f"gm_Z_mid {self.gm_Z_mid:.3g} S lies outside gm_Z and gm_Z_hf")
        return math.exp(optimize.brentq(excess, low, high, xtol=1e-6))

    def coupling(self, s):
        """Share of the nmos halves in the inverters' drive, 0 at dc and 1 well above the corner."""
        if self.tau_n == 0.0:
            return np.ones_like(s)
        return s * self.tau_n / (1 + s * self.tau_n)

    def gm_x(self, s):
        return self.gm_X + (self.gm_X_hf - self.gm_X) * self.coupling(s)

    def gm_z(self, s):
        return self.gm_Z + (self.gm_Z_hf - self.gm_Z) * self.coupling(s)

    def gm(self, s):
        """OTA transconductance with its mirror pole."""
        return self.Gm / (1 + s / (2 * math.pi * self.f_m))

    def miller(self, s):
        """a = s Cc', the Miller branch with its nulling resistor."""
        return s * self.C_c / (1 + s * self.R_null * self.C_c)

    def c_g(self, s):
        gates = self.C_gi_hf + (self.C_gi - self.C_gi_hf) * (1 - self.coupling(s))
        return self.C_o + gates + self.C_wire_g

    def c_x(self, passives):
        return self.C_Xi + self.C_in + passives["C_well"] + passives["C_RG"] + self.C_wire_x

    def c_z(self, passives):
        return self.C_Zi + self.C_buf + passives["C_div"] + self.C_wire_z

    def z_gain(self, s, passives):
        """K_z = gm_Z Z_Z, the Z inverter's voltage gain from g to z."""
        return self.gm_z(s) * self.z_z(s, passives)

    def y_g(self, s, passives):
        """g node admittance without the Miller branch, with the Z inverter's gate-drain Miller term."""
        return self.G_o + s * self.c_g(s) + s * self.C_gz * (1 + self.z_gain(s, passives))

    def y_x(self, s, passives, y_load=0.0):
        """x node admittance without the Miller branch, the load added.

        z swings K_z Y_load / gm_X against x, so the x-z capacitance acts with 1 - that ratio.
        """
        z_over_x = self.z_gain(s, passives) * y_load / self.gm_x(s)
        return y_load + self.g_x + self.G_in + s * self.c_x(passives) + s * self.C_xz * (1 - z_over_x)

    def z_z(self, s, passives):
        """Z_Z: the divider in parallel with r_z and C_Z."""
        return 1 / (1 / passives["R_Z"] + self.g_z + s * self.c_z(passives))

    def a_buf(self, s):
        return self.A_buf / (1 + s / (2 * math.pi * self.f_buf))

    def loop_gain(self, s, y_load, passives):
        """T(s) of the Y-to-X loop with the x node loaded by y_load."""
        a = self.miller(s)
        y_x = self.y_x(s, passives, y_load)
        y_g = self.y_g(s, passives)
        return self.gm(s) * (self.gm_x(s) - a) / (y_x * y_g + a * (y_x + y_g + self.gm_x(s)))

    def alpha(self, s, y_load, passives):
        loop = self.loop_gain(s, y_load, passives)
        return loop / (1 + loop)

    def beta(self, s, y_load, passives):
        """Z current over the current into the load, with the zero of the Miller branch."""
        a = self.miller(s)
        y_x = self.y_x(s, passives, y_load)
        return self.gm_z(s) * (y_x + a) / ((self.gm_x(s) - a) * y_load)

    def thevenin(self, s, passives):
        """Open-circuit follower gain and x output impedance: v_x = alpha_o v_y - r_x i_x."""
        a = self.miller(s)
        y_x = self.y_x(s, passives)
        y_g = self.y_g(s, passives)
        gm = self.gm(s)
        gm_x = self.gm_x(s)
        determinant = (y_x + a) * (y_g + a) - (gm + a) * (a - gm_x)
        return gm * (gm_x - a) / determinant, (y_g + a) / determinant

    def z_current(self, s, v_y, v_x, passives):
        """Z current for a given v_y and v_x, from the g node."""
        a = self.miller(s)
        gm = self.gm(s)
        return self.gm_z(s) * (gm * v_y - (gm + a) * v_x) / (self.y_g(s, passives) + a)


class Amplifier:
    """Two CFOAs, R_G in halves with its midpoint return, the Z dividers and the buffers."""

    def __init__(self, side_1, side_2, passives, temperature_c=27.0):
        missing = [symbol for _, (symbol, _) in BLOCK_PARAMETERS["passives"].items() if symbol not in passives]
        if missing:
            raise ParameterError(f"no value for {', '.join(missing)}")
        self.sides = (side_1, side_2)
        self.passives = dict(passives)
        self.R_G = 2 * passives["R_G_half"]
        self.temperature_c = temperature_c

    def differential_gain(self, frequency):
        """A_d(s) = (2 Z_Z / R_G) alpha beta A_buf of the first side, both sides alike."""
        s = 2j * np.pi * np.asarray(frequency, float)
        side = self.sides[0]
        y_load = 2 / self.R_G
        return (2 * side.z_z(s, self.passives) / self.R_G) * side.alpha(s, y_load, self.passives) \
            * side.beta(s, y_load, self.passives) * side.a_buf(s)

    def midpoint_admittance(self, s):
        """The R_G midpoint's return, R_G/4 in series with C_ret."""
        return 1 / (self.R_G / 4 + 1 / (s * self.passives["C_ret"]))

    def outputs(self, frequency, v_y1, v_y2):
        """w_1 and w_2 for pin voltages v_y1 and v_y2, the sides taken apart."""
        s = 2j * np.pi * np.asarray(frequency, float)
        conductance = 1 / self.passives["R_G_half"]
        loaded = []
        for side, v_y in zip(self.sides, (v_y1, v_y2)):
            alpha_open, r_x = side.thevenin(s, self.passives)
            loaded.append((alpha_open * v_y / (1 + r_x * conductance), r_x / (1 + r_x * conductance)))
        drive = sum(item[0] for item in loaded)
        share = sum(item[1] for item in loaded)
        v_m = conductance * drive / (self.midpoint_admittance(s) + 2 * conductance - conductance ** 2 * share)
        result = []
        for side, v_y, (follow, impedance) in zip(self.sides, (v_y1, v_y2), loaded):
            v_x = follow + impedance * conductance * v_m
            i_z = side.z_current(s, v_y, v_x, self.passives)
            result.append(side.a_buf(s) * side.z_z(s, self.passives) * i_z)
        return result[0], result[1]

    def common_gain(self, frequency):
        """Differential output for 1 V of common mode at both pins."""
        w_1, w_2 = self.outputs(frequency, 1.0, 1.0)
        return w_1 - w_2

    def two_sided_gain(self, frequency):
        w_1, w_2 = self.outputs(frequency, 0.5, -0.5)
        return w_1 - w_2

    def cmrr_db(self, frequency):
        common = np.abs(self.common_gain(frequency))
        differential = np.abs(self.two_sided_gain(frequency))
        with np.errstate(divide="ignore"):
            return 20 * np.log10(differential / common)


def fixture_transfer(frequency, electrode=None, input_admittance=0.0):
    """Pin voltage over body voltage through an electrode, the coupling and the bias resistor."""
    parts = dict(FIXTURE)
    parts.update(electrode or {})
    s = 2j * np.pi * np.asarray(frequency, float)
    z_electrode = parts["R_s"] + parts["R_e"] / (1 + s * parts["R_e"] * parts["C_e"])
    z_series = z_electrode + 1 / (s * parts["C_c"])
    z_shunt = 1 / (1 / parts["R_b"] + input_admittance)
    return z_shunt / (z_series + z_shunt)


def fixture_noise(frequency, temperature_c):
    """Thermal noise density (V^2/Hz) at one pin from the electrode and the bias resistor."""
    parts = FIXTURE
    s = 2j * np.pi * np.asarray(frequency, float)
    four_kt = 4 * BOLTZMANN * (temperature_c + KELVIN)
    z_electrode = parts["R_s"] + parts["R_e"] / (1 + s * parts["R_e"] * parts["C_e"])
    z_series = z_electrode + 1 / (s * parts["C_c"])
    from_bias = four_kt * parts["R_b"] * np.abs(z_series / (z_series + parts["R_b"])) ** 2
    from_electrode = four_kt * z_electrode.real * np.abs(parts["R_b"] / (z_series + parts["R_b"])) ** 2
    return from_bias + from_electrode


def input_noise(frequency, cfoa_density, temperature_c):
    """Input-referred density at the electrodes (V/rtHz): two CFOAs and two pins of the fixture."""
    frequency = np.asarray(frequency, float)
    cfoa_density = np.asarray(cfoa_density, float)
    if frequency.shape != cfoa_density.shape or np.any(cfoa_density < 0) or not np.all(np.isfinite(cfoa_density)):
        raise ParameterError("the CFOA noise density is missing or garbled")
    at_pins = 2 * cfoa_density ** 2 + 2 * fixture_noise(frequency, temperature_c)
    return np.sqrt(at_pins) / np.abs(fixture_transfer(frequency))


def integrated_rms(frequency, density, low=0.5, high=150.0):
    """sqrt of the integral of density^2 from low to high, trapezoids on a log-interpolated grid."""
    frequency = np.asarray(frequency, float)
    density = np.asarray(density, float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise ParameterError("the noise grid must rise")
    if frequency[0] > low * (1 + 1e-6) or frequency[-1] < high * (1 - 1e-6):
        raise ParameterError(f"the noise grid does not span {low:g} Hz to {high:g} Hz")
    grid = np.geomspace(low, high, 2000)
    power = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, 1e-30) ** 2)))
    return float(math.sqrt(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(grid))))


def sides_output(alpha_1, alpha_2, k_1, k_2, R_G, C_ret, frequency, v_1, v_2):
    """Differential output of two sides given each one's alpha and its transimpedance k = beta Z_Z A_buf.

    Each x follows its pin by alpha, R_G's halves return to the midpoint, which sees R_G/4 and
    C_ret to ground, and each output is k times its own x current.
    """
    for name, value in (("alpha_1", alpha_1), ("alpha_2", alpha_2), ("k_1", k_1), ("k_2", k_2)):
        if not np.isfinite(value) or value == 0:
            raise ParameterError(f"{name} is {value!r}")
    s = 2j * math.pi * frequency
    conductance = 2 / R_G
    midpoint = 1 / (R_G / 4 + 1 / (s * C_ret))
    x_1, x_2 = alpha_1 * v_1, alpha_2 * v_2
    v_m = conductance * (x_1 + x_2) / (2 * conductance + midpoint)
    return k_1 * conductance * (x_1 - v_m) - k_2 * conductance * (x_2 - v_m)


def cmrr_from_sides(alpha_1, alpha_2, k_1, k_2, R_G, C_ret, frequency):
    """CMRR (dB) of two sides, from sides_output."""
    sides = (alpha_1, alpha_2, k_1, k_2, R_G, C_ret, frequency)
    differential = abs(sides_output(*sides, 0.5, -0.5))
    common = abs(sides_output(*sides, 1.0, 1.0))
    if common <= 1e-12 * differential:
        return math.inf
    return 20 * math.log10(differential / common)


def filter_record(time, signal, response):
    """Passes a uniformly sampled record through response(frequency), zero-padded to twice its length."""
    time = np.asarray(time, float)
    step = np.diff(time)
    if time.size < 16 or np.any(step <= 0) or np.ptp(step) > 1e-6 * step.mean():
        raise ParameterError("the record must be sampled uniformly")
    count = 2 * time.size
    frequency = np.fft.rfftfreq(count, step.mean())
    spectrum = np.fft.rfft(np.asarray(signal, float), count)
    gain = np.ones(frequency.size, complex)
    gain[1:] = response(frequency[1:])
    gain[0] = response(np.array([frequency[1] * 1e-3]))[0].real
    return np.fft.irfft(spectrum * gain, count)[: time.size]
