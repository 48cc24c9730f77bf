"""Impulse sensitivity of the oscillator's nodes from kicked transients, and the phase noise it predicts."""

import math
import re
from dataclasses import dataclass

import numpy as np

from .macro import KICK_EDGE_PS, KICK_END_PS, KICK_WIDTH_PS, run_macro
from .measure import MeasurementError, checked_signal, cycle_swings, period
from .model import ModelError
from .noise import check_sparse, device_densities, device_path, read_spectrum, write_spectrum
from .spice import SimulationError

CODE = 16
VTUNE = 0.6
TANK_KICK = 0.3     # the start-up kick of macro.oscillate
TANK = "v(x1.tp)-v(x1.tn)"
STEP_PS = 2          # gear at 2 ps, as the record was made

# L = Gamma_rms^2 S_i / (ISF_K q_max^2 (2 pi fm)^2) with S_i one-sided: the phase density is
# Gamma_rms^2 S_i / (q_max^2 (2 pi fm)^2), and half of it falls in each sideband.
ISF_K = 2.0

# one finger of the core's NMOS as drawn, for the noise-modulating function
FINGER = "w=10u l=0.13u ng=1 as=1.9p ad=1.9p ps=10.38u pd=10.38u"
SHORT_F = "1u"


# the settled cycle

@dataclass
class Cycle:
    start: float         # rising zero crossing of TP - TN that opens the reference cycle (s)
    period: float        # mean period after settling (s)
    change: float        # last cycles' swing over the swing up to the reference cycle, less one


def reference_cycle(time, tank, settle_s, cycles=10, tolerance=0.01):
    """The first whole cycle of TP - TN from settle_s on, once the swing has settled within tolerance.

    The swing of the cycles up to the reference cycle is compared with that of the run's last cycles.
    """
    time, tank = checked_signal(time, tank)
    kicked = time >= KICK_END_PS * 1e-12
    ends, swings = cycle_swings(time[kicked], tank[kicked])
    after = np.nonzero(ends >= settle_s)[0]
    if len(after) < 2 * cycles or after[0] < cycles:
        raise MeasurementError(f"need {cycles} cycles before {settle_s * 1e9:g} ns and {2 * cycles} after")
    first = after[0]
    early = float(np.mean(swings[first - cycles + 1:first + 1]))
    late = float(np.mean(swings[-cycles:]))
    change = late / early - 1
    if abs(change) > tolerance:
        raise MeasurementError(f"the swing moves {change * 100:.2f}% after {settle_s * 1e9:g} ns, "
                               f"more than {tolerance * 100:g}%")
    return Cycle(float(ends[first]), period(time, tank, settle_s), change)


# zero crossings and the shift between two runs

def zero_crossings(time, value, start, stop):
    """Times where value crosses zero (both ways) inside [start, stop], and the sense of each (+1 rising).

    Each crossing is found on the cubic through the two samples either side of it, so a 2 ps grid does
    not pull the crossings of a distorted sine around by the curvature between samples.
    """
    time, value = checked_signal(time, value)
    if not start < stop:
        raise MeasurementError("the window is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError("the window lies outside the run")
    signs = np.sign(value)
    index = np.nonzero((signs[:-1] != signs[1:]) & (signs[1:] != 0))[0]
    index = index[(index >= 1) & (index + 2 < len(time))]
    crossings, senses = [], []
    for low in index:
        points = slice(low - 1, low + 3)
        scale = time[low + 1] - time[low]
        coefficients = np.polyfit((time[points] - time[low]) / scale, value[points], 3)
        linear = -value[low] / (value[low + 1] - value[low])
        roots = np.roots(coefficients)
        roots = roots[(np.abs(roots.imag) < 1e-9) & (roots.real >= -1e-9) & (roots.real <= 1 + 1e-9)].real
        root = roots[np.argmin(np.abs(roots - linear))] if len(roots) else linear
        at = time[low] + root * scale
        if start <= at <= stop:
            crossings.append(at)
            senses.append(1 if value[low + 1] > value[low] else -1)
    return np.array(crossings), np.array(senses, dtype=int)


def phase_shift(reference, kicked, f0_hz, start, stop, min_crossings=20):
    """Mean delay (s) of the kicked run's zero crossings behind the reference run's, inside [start, stop].

    reference and kicked are (time, value) pairs. Returns the mean delay and its drift, the mean over the
    second half of the crossings less that over the first half. Every reference crossing must meet a
    kicked crossing of the same sense within an eighth of a period.
    """
    if not (np.isfinite(f0_hz) and f0_hz > 0):
        raise MeasurementError("the frequency must be positive")
    times, senses = zero_crossings(*reference, start, stop)
    if len(times) < min_crossings:
        raise MeasurementError(f"{len(times)} crossings in the window, at least {min_crossings} needed")

    # the kicked run's crossings a quarter period either side, so none at an edge of the window is lost
    margin = 0.25 / f0_hz
    others, other_senses = zero_crossings(*kicked, max(start - margin, kicked[0][0]), min(stop + margin, kicked[0][-1]))
    if not len(others):
        raise MeasurementError("the kicked run has no crossing in the window")
    nearest = np.abs(others[None, :] - times[:, None]).argmin(axis=1)
    delays = others[nearest] - times
    if (len(set(nearest)) != len(nearest) or np.any(other_senses[nearest] != senses)
            or np.any(np.abs(delays) > 0.125 / f0_hz)):
        raise MeasurementError("the kicked run's crossings do not pair with the reference's")
    half = len(delays) // 2
    return float(np.mean(delays)), float(np.mean(delays[-half:]) - np.mean(delays[:half]))


def node_step(reference, kicked, at):
    """Voltage step a kick left on its node: kicked less reference at time at (V)."""
    (time, value), (kicked_time, kicked_value) = reference, kicked
    time, value = checked_signal(time, value)
    kicked_time, kicked_value = checked_signal(kicked_time, kicked_value)
    if not (time[0] <= at <= time[-1] and kicked_time[0] <= at <= kicked_time[-1]):
        raise MeasurementError("the step is read outside the runs")
    return float(np.interp(at, kicked_time, kicked_value) - np.interp(at, time, value))


# Gamma and its moments

def gamma(delay_s, f0_hz, q_max, charge):
    """Gamma from the lasting delay of the crossings after a kick of charge (C) into a node of swing q_max.

    Gamma = 2 pi f0 (-delay) q_max / charge, so a kick that brings the crossings earlier (a phase advance)
    reads positive, and a lone LC tank kicked at its own rising zero crossing reads +1.
    """
    values = np.array([delay_s, f0_hz, q_max, charge], dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasurementError("Gamma needs a finite delay, frequency, charge swing and charge")
    if f0_hz <= 0 or q_max <= 0 or charge == 0:
        raise MeasurementError("Gamma needs a positive frequency and charge swing and a non-zero charge")
    return -2 * math.pi * f0_hz * delay_s * q_max / charge


def _cycle(phases, values):
    """Phases (rad) and values checked as samples evenly spread over one cycle."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.ndim != 1 or phases.shape != values.shape:
        raise MeasurementError("phases and values differ in shape")
    if len(phases) < 4:
        raise MeasurementError("too few phases for a cycle")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
        raise MeasurementError("a phase or a value is missing")
    spacing = 2 * math.pi / len(phases)
    if np.any(np.abs(np.diff(phases) - spacing) > 0.02 * spacing) or not 0 <= phases[0] < spacing:
        raise MeasurementError("the phases are not evenly spread over one cycle")
    return phases, values


def gamma_rms(phases, values):
    _, values = _cycle(phases, values)
    return float(np.sqrt(np.mean(values ** 2)))


def gamma_dc(phases, values):
    _, values = _cycle(phases, values)
    return float(np.mean(values))


def resample(phases, values, count):
    """Values at count even phases from the first, by trigonometric interpolation of one cycle's samples."""
    phases, values = _cycle(phases, values)
    if count < len(values):
        raise MeasurementError("resampling only adds phases")
    spectrum = np.fft.rfft(values)
    if len(values) % 2 == 0:
        spectrum[-1] /= 2   # the Nyquist term splits between its two images
    padded = np.zeros(count // 2 + 1, complex)
    padded[:len(spectrum)] = spectrum
    return np.fft.irfft(padded, count) * count / len(values)


def effective_rms(phases, values, modulation):
    """rms of Gamma times a noise-modulating function, both sampled at the same phases."""
    phases, values = _cycle(phases, values)
    _, modulation = _cycle(phases, modulation)
    if np.any(modulation < 0):
        raise MeasurementError("a noise-modulating function must not be negative")
    return float(np.sqrt(np.mean((values * modulation) ** 2)))


# phase noise from Gamma

def white_phase_noise(rms, density_a2_per_hz, q_max, offset_hz):
    """Noise to carrier ratio (linear, per Hz) of a white current noise S_i through an ISF of rms Gamma_rms."""
    if not np.all(np.isfinite([rms, density_a2_per_hz, q_max, offset_hz])):
        raise ModelError("the ISF noise term needs finite values")
    if rms < 0 or density_a2_per_hz < 0 or q_max <= 0 or offset_hz <= 0:
        raise ModelError("the ISF noise term needs a positive charge swing and offset")
    return rms ** 2 * density_a2_per_hz / (ISF_K * q_max ** 2 * (2 * math.pi * offset_hz) ** 2)


# kicked runs of the macro

def kick_train(node, centres_s, charges):
    """A bench current source from ground into node with one pulse at each centre, of the given charges (C).

    Every kicked run and its unkicked reference carry the same pulses, most of them of zero charge, so
    that all of them break the time step at the same instants: at tt a run with sixteen empty pulses
    read 43 fs from one without any.
    """
    amps = np.asarray(charges, dtype=float) / ((KICK_WIDTH_PS + KICK_EDGE_PS) * 1e-12)
    if len(amps) != len(centres_s):
        raise ValueError("one charge for each pulse")
    points = []
    for centre, amp in zip(centres_s, amps):
        start = centre * 1e12 - KICK_EDGE_PS - KICK_WIDTH_PS / 2
        for at, level in ((start, 0), (start + KICK_EDGE_PS, amp), (start + KICK_EDGE_PS + KICK_WIDTH_PS, amp),
                          (start + 2 * KICK_EDGE_PS + KICK_WIDTH_PS, 0)):
            points.append(f"{at:.4f}p {level:.6g}")
    return f"IISF{re.sub(r'[^A-Za-z0-9]', '', node)} 0 {node} pwl(" + " ".join(points) + ")"


def kicked_run(env, name, vectors, stop_ns, trains=()):
    """The macro started as macro.oscillate starts it, with the given kick trains; time and vectors."""
    return run_macro(env, name, CODE, VTUNE, vectors, stop_ns, TANK_KICK, STEP_PS, "gear", extra=trains)


# noise densities at the source nodes

@dataclass
class SideNoise:
    core: tuple          # A^2/Hz into SP and SN, one-sided, at the DC bias
    tail: tuple
    source_volts: tuple  # DC of SP and SN


def side_noise(env, f_hz):
    """Short-circuit noise current of the core and of the tail into SP and into SN, at their DC bias.

    The gates are tied to VDD, as the coil holds them at DC, and each source node goes to ground through
    a meter and a capacitor that shorts it at f0, so each device's noise is read where it is injected.
    """
    tag = "isf_sides"
    lines = [
        "* core and tail at their bias, each source node shorted to ground at f0 through a meter",
        ".option sparse",
        f"VDD VDD 0 dc {env.vdd} ac 1",
        "IBIAS VDD IREF 100u",
        "RBIAS VDD IREF 10Meg noisy=0",
        f"VEN EN 0 {env.vdd}",
        "XCORE VDD 0 VDD VDD SP SN vco_core",
        "XTAIL VDD 0 IREF EN SP SN NB VB vco_tail",
        "VMP SP SPS 0", f"CSP SPS 0 {SHORT_F}", "HMP OUTP 0 VMP 1",
        "VMN SN SNS 0", f"CSN SNS 0 {SHORT_F}", "HMN OUTN 0 VMN 1",
        ".control",
        "op",
        "let bias_sp = v(sp)",
        "let bias_sn = v(sn)",
        "echo source_bias $&bias_sp $&bias_sn",
    ]
    for side in "pn":
        lines += [f"noise v(out{side}) vdd lin 1 {f_hz:.9g} {f_hz:.9g} 1", *write_spectrum(f"{tag}_{side}")]
    lines.append(".endc")
    log = env.run(tag, "\n".join(lines))
    check_sparse(log, tag)
    bias = re.findall(r"^source_bias (\S+) (\S+)", log, re.M)
    if len(bias) != 1:
        raise SimulationError(f"{tag}: no source bias line")

    core, tail = [], []
    for side in "pn":
        names, table = read_spectrum(env, f"{tag}_{side}")
        devices, total = device_densities(names, table)
        paths = {device_path(device): power[0] for device, power in devices.items()}
        if any(not path.startswith(("xcore.", "xtail.")) for path in paths):
            raise SimulationError(f"{tag}: noise from outside core and tail")
        core.append(sum(power for path, power in paths.items() if path.startswith("xcore.")))
        tail.append(sum(power for path, power in paths.items() if path.startswith("xtail.")))
        if not core[-1] > 0 or not tail[-1] > 0:
            raise SimulationError(f"{tag}: no noise from the core or the tail at S{side.upper()}")
    return SideNoise(tuple(core), tuple(tail), tuple(float(value) for value in bias[0]))


def channel_noise(env, f_hz, points):
    """Drain noise current density (A^2/Hz) of one core finger, bulk on source, at each (vgs, vds) in points."""
    tag = "isf_finger"
    lines = [
        "* one core finger at a list of operating points, its drain current read by a meter",
        ".option sparse",
        "VG G 0 dc 0 ac 1",
        "VD D 0 0",
        f"XM D G 0 0 sg13_lv_nmos {FINGER}",
        "HM OUT 0 VD 1",
        ".control",
    ]
    for index, (vgs, vds) in enumerate(points):
        lines += [f"alter @vg[dc] = {vgs:.6f}", f"alter @vd[dc] = {vds:.6f}",
                  f"noise v(out) vg lin 1 {f_hz:.9g} {f_hz:.9g} 1", *write_spectrum(f"{tag}_{index}")]
    lines.append(".endc")
    log = env.run(tag, "\n".join(lines))
    check_sparse(log, tag)
    densities = []
    for index in range(len(points)):
        names, table = read_spectrum(env, f"{tag}_{index}")
        _, total = device_densities(names, table)
        densities.append(float(total[0]))
    densities = np.array(densities)
    if not np.all(np.isfinite(densities)) or np.any(densities <= 0):
        raise SimulationError(f"{tag}: a finger density is missing or not positive")
    return densities
