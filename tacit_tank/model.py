"""The VCO's model: the tank's capacitance and loss, its steady state, and Leeson's phase noise.

Every admittance is differential, at the tank nodes TP and TN: Y = G + j w C, where C is half the
capacitance of one side. The coil is a parallel L_p and G with L_p = -1 / (w Im Y_coil), so the tank
resonates where

    f = 1 / (2 pi sqrt(L_p(f) C(f, A))),   C = C_core(A) + C_bank(code) + C_varactor(VTUNE, A) + C_buffer(A)

and the swing settles where the core's negative conductance meets the loss of everything else,

    G_core(f, A) + G_coil(f) + G_bank(code) + G_varactor(VTUNE, A) + G_buffer(A) = 0,

with A the differential peak amplitude. C_core is the divider at its steady state: Cs / (1 + x^2) rises
as the swing pulls the large-signal Gm, and x with it, down from the small-signal value. The driven block
runs measure C_core, the varactor averaged over the swing and the buffer at each amplitude, so the model
takes them at the A it solves for. Each block's wiring is in its own netlist and so in its admittance.
"""

import math
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
BAND_HZ = (1.9e9, 3.0e9)


class ModelError(RuntimeError):
    pass


@dataclass
class Admittances:
    """A linear block's differential admittance against frequency (from .ac)."""
    freq: np.ndarray
    value: np.ndarray

    def at(self, f_hz):
        if not self.freq[0] <= f_hz <= self.freq[-1]:
            raise ModelError(f"{f_hz / 1e6:.1f} MHz is outside the .ac band")
        return complex(np.interp(f_hz, self.freq, self.value.real), np.interp(f_hz, self.freq, self.value.imag))


@dataclass
class Blocks:
    """The block runs of one corner: .ac for coil and bank, driven runs for core, buffer and varactor."""
    coil: Admittances
    bank: dict
    drive_hz: np.ndarray
    amplitudes: np.ndarray
    core: np.ndarray
    buffer: np.ndarray
    varactor: dict


def resonance(inductance, capacitance):
    return 1 / (2 * math.pi * math.sqrt(inductance * capacitance))


def parallel_inductance(y_coil, f_hz):
    return -1 / (2 * math.pi * f_hz * y_coil.imag)


def driven(table, drive_hz, amplitudes, f_hz, amplitude):
    """A driven block at f and A: C and G each interpolated in A, then taken linearly in f between the drives."""
    if not amplitudes[0] <= amplitude <= amplitudes[-1]:
        raise ModelError(f"amplitude {amplitude:.3f} V is outside the driven runs")
    capacitance = table.imag / (2 * math.pi * drive_hz[:, None])
    conductance = table.real
    c_rows = [np.interp(amplitude, amplitudes, row) for row in capacitance]
    g_rows = [np.interp(amplitude, amplitudes, row) for row in conductance]
    share = (f_hz - drive_hz[0]) / (drive_hz[-1] - drive_hz[0])
    c = c_rows[0] + share * (c_rows[-1] - c_rows[0])
    g = g_rows[0] + share * (g_rows[-1] - g_rows[0])
    return complex(g, 2 * math.pi * f_hz * c)


class Model:
    """Frequency, swing and side capacitance of the VCO at one corner, from its block runs."""

    def __init__(self, blocks):
        self.blocks = blocks
        self.vtunes = np.array(sorted(blocks.varactor))

    # each block's admittance
    def coil(self, f_hz):
        return self.blocks.coil.at(f_hz)

    def bank(self, code, f_hz):
        if code not in self.blocks.bank:
            raise ModelError(f"no bank run at code {code}")
        return self.blocks.bank[code].at(f_hz)

    def core(self, f_hz, amplitude):
        return driven(self.blocks.core, self.blocks.drive_hz, self.blocks.amplitudes, f_hz, amplitude)

    def buffer(self, f_hz, amplitude):
        return driven(self.blocks.buffer, self.blocks.drive_hz, self.blocks.amplitudes, f_hz, amplitude)

    def varactor(self, vtune, f_hz, amplitude):
        """The pair averaged over the swing, linear in VTUNE between the driven runs."""
        if not self.vtunes[0] <= vtune <= self.vtunes[-1]:
            raise ModelError(f"VTUNE {vtune:g} V is outside the driven runs")
        upper = int(min(np.searchsorted(self.vtunes, vtune), len(self.vtunes) - 1))
        lower = max(upper - 1, 0)
        values = [driven(self.blocks.varactor[self.vtunes[index]], self.blocks.drive_hz, self.blocks.amplitudes,
                         f_hz, amplitude) for index in (lower, upper)]
        if upper == lower:
            return values[0]
        share = (vtune - self.vtunes[lower]) / (self.vtunes[upper] - self.vtunes[lower])
        return values[0] + share * (values[1] - values[0])

    def shares(self, code, vtune, f_hz, amplitude):
        """Admittance of every block at the tank nodes."""
        return {
            "core": self.core(f_hz, amplitude),
            "bank": self.bank(code, f_hz),
            "varactor": self.varactor(vtune, f_hz, amplitude),
            "buffer": self.buffer(f_hz, amplitude),
        }

    def capacitance(self, code, vtune, f_hz, amplitude):
        """Differential tank capacitance without the coil (F); the side's is twice this."""
        w = 2 * math.pi * f_hz
        return sum(value.imag for value in self.shares(code, vtune, f_hz, amplitude).values()) / w

    def loss(self, code, vtune, f_hz, amplitude):
        """Differential loss conductance of the passive tank: coil, bank, varactor and buffer (S)."""
        shares = self.shares(code, vtune, f_hz, amplitude)
        return self.coil(f_hz).real + shares["bank"].real + shares["varactor"].real + shares["buffer"].real

    def frequency_at(self, code, vtune, amplitude, f_hz=2.44e9, tolerance_hz=1e3):
        """f = 1 / (2 pi sqrt(L_p C)) at a given swing, by fixed point (L_p and C move slowly with f)."""
        for _ in range(50):
            inductance = parallel_inductance(self.coil(f_hz), f_hz)
            following = resonance(inductance, self.capacitance(code, vtune, f_hz, amplitude))
            if not BAND_HZ[0] <= following <= BAND_HZ[1]:
                raise ModelError(f"resonance {following / 1e6:.1f} MHz is outside the model's band")
            if abs(following - f_hz) < tolerance_hz:
                return following
            f_hz = following
        raise ModelError("resonance did not converge")

    def net_conductance(self, code, vtune, amplitude):
        f_hz = self.frequency_at(code, vtune, amplitude)
        return self.core(f_hz, amplitude).real + self.loss(code, vtune, f_hz, amplitude), f_hz

    def steady_state(self, code, vtune, tolerance=1e-5):
        """Swing A where the core's conductance cancels the loss, and f there: (f_hz, A)."""
        low, high = self.blocks.amplitudes[0], self.blocks.amplitudes[-1]
        g_low, _ = self.net_conductance(code, vtune, low)
        g_high, _ = self.net_conductance(code, vtune, high)
        if g_low >= 0:
            raise ModelError(f"code {code}, {vtune:g} V: no net negative conductance at {low:g} V, no start-up")
        if g_high <= 0:
            raise ModelError(f"code {code}, {vtune:g} V: the swing exceeds the driven runs ({high:g} V)")
        while high - low > tolerance:
            middle = 0.5 * (low + high)
            if self.net_conductance(code, vtune, middle)[0] < 0:
                low = middle
            else:
                high = middle
        amplitude = 0.5 * (low + high)
        return self.frequency_at(code, vtune, amplitude), amplitude

    def frequency(self, code, vtune):
        return self.steady_state(code, vtune)[0]

    def quality(self, code, vtune, f_hz, amplitude):
        """Loaded Q of the tank: w C / G with the core's steady-state capacitance and the passive loss."""
        w = 2 * math.pi * f_hz
        return w * self.capacitance(code, vtune, f_hz, amplitude) / self.loss(code, vtune, f_hz, amplitude)

    def signal_power(self, code, vtune, f_hz, amplitude):
        """Power dissipated in the tank's loss at a differential peak amplitude (W)."""
        return 0.5 * self.loss(code, vtune, f_hz, amplitude) * amplitude ** 2


# phase noise ("Circuit Techniques of the VCO", Section 3 (2), eq. 3-3)

def kt(temp_c):
    return BOLTZMANN * (temp_c + KELVIN)


def leeson(noise_factor, temp_c, power_w, f0_hz, quality, offset_hz, flicker_hz=0.0):
    """Leeson's single-sideband noise to carrier ratio (linear, per Hz) of the tank's own noise."""
    if min(noise_factor, power_w, f0_hz, quality, offset_hz) <= 0 or flicker_hz < 0:
        raise ModelError("Leeson's expression needs positive F, Ps, f0, Q and offset")
    return (2 * noise_factor * kt(temp_c) / power_w) * (1 + (f0_hz / (2 * quality * offset_hz)) ** 2) \
        * (1 + flicker_hz / offset_hz)


def modulation_term(sensitivity, density, offset_hz):
    """Noise to carrier ratio (linear, per Hz) of a low-frequency noise that moves the frequency.

    A one-sided density S (V^2/Hz or A^2/Hz) at a port whose sensitivity is K = df/dx (Hz/V or Hz/A) gives
    a frequency density K^2 S, a phase density K^2 S / fm^2, and half of that in each sideband. It holds
    while fm is far below f0 and below every pole between the port and the frequency, so the oscillator
    follows x quasi-statically. On the tuning port K is Kvco.
    """
    if density < 0 or offset_hz <= 0:
        raise ModelError("a noise density must not be negative and the offset must be positive")
    return sensitivity ** 2 * density / (2 * offset_hz ** 2)


def flicker_corner(white, low_frequency, offset_hz):
    """Leeson's flicker corner that puts low_frequency on top of white at offset_hz (both linear, per Hz)."""
    if white <= 0 or low_frequency < 0 or offset_hz <= 0:
        raise ModelError("the white term must be positive, the low-frequency one not negative")
    return offset_hz * low_frequency / white


def dbc(ratio):
    if ratio <= 0:
        raise ModelError("a noise to carrier ratio must be positive")
    return 10 * math.log10(ratio)


def noise_factor(core_current_a2_per_hz, temp_c, loss_s):
    """F = 1 + (the core's noise current at the tank) / (the tank loss's own 4kTG)."""
    if loss_s <= 0 or core_current_a2_per_hz < 0:
        raise ModelError("the tank loss must be positive and a noise density not negative")
    return 1 + core_current_a2_per_hz / (4 * kt(temp_c) * loss_s)
