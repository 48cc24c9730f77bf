"""Noise block runs of the phase-noise model: poly-resistor check, core noise at the tank, tuning noise."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .macro import fixture
from .model import BOLTZMANN, KELVIN, ModelError, noise_factor
from .spice import SimulationError, read_complex, retargeted
SPECTRUM_PLOT = "Noise Spectral Density Curves"

# poly resistors under test: sizes as used in the macro, load close to each one's own value
RESISTORS = {
    "rppd": ("w=0.5u l=96u", "50k"),
    "rhigh": ("w=0.5u l=70u", "200k"),
    "rsil": ("w=0.5u l=50u", "700"),
}
RESISTOR_BIAS_V = 0.4
CHECK_HZ = 1e6
CHECK_TEMPERATURES = (25.0, 85.0)

# core bench
FIXTURE_HENRY = "1"
MEASURING_OHM = "200"

# tuning bench
TUNING_CODE = 16


@dataclass
class CoreNoise:
    frequencies: np.ndarray
    total: np.ndarray        # S_i, A^2/Hz, one-sided, differential short-circuit current
    core: np.ndarray
    tail: np.ndarray
    impedance: np.ndarray    # Z between TP and TN, ohm, complex
    kelvin: float

    @property
    def conductance(self):
        """S_i as an equivalent noise conductance S_i / (4 k T)."""
        return self.total / (4 * BOLTZMANN * self.kelvin)


@dataclass
class TuningNoise:
    offsets: np.ndarray
    total: np.ndarray        # S_u, V^2/Hz, one-sided
    source: np.ndarray       # the 1 kOhm on VTUNE
    gate_bias: np.ndarray    # the varactor's rhigh gate-bias resistors
    vb: np.ndarray           # everything in vco_tail
    other: np.ndarray        # core, coil, bank, buffer, varicaps, supply and the other pins


# ngspice output

def read_raw(path):
    """Read an ngspice ASCII rawfile of real vectors; returns plot name, vector names and a points x vectors array."""
    lines = Path(path).read_text().splitlines()
    fields = {}
    for index, line in enumerate(lines):
        if line.startswith("Variables:"):
            break
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    else:
        raise SimulationError(f"{path}: no Variables section")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise SimulationError(f"{path}: bad rawfile header") from error
    if "complex" in fields.get("Flags", ""):
        raise SimulationError(f"{path}: complex data, expected real")

    names = []
    for line in lines[index + 1:index + 1 + count]:
        words = line.strip("\t ").split("\t")
        if len(words) < 2 or not words[0].isdigit() or int(words[0]) != len(names):
            raise SimulationError(f"{path}: bad variable line {line!r}")
        names.append(words[1])
    if len(lines) <= index + 1 + count or lines[index + 1 + count].strip() != "Values:":
        raise SimulationError(f"{path}: expected Values after {count} variables")

    tokens = " ".join(lines[index + 2 + count:]).split()
    if len(tokens) != points * (count + 1):
        raise SimulationError(f"{path}: expected {points} points of {count} values, found {len(tokens)} numbers")
    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)
    except ValueError as error:
        raise SimulationError(f"{path}: non-numeric value") from error
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise SimulationError(f"{path}: point indices out of order")
    return fields.get("Plotname", ""), names, table[:, 1:]


def analysis_kelvin(log):
    """The temperature ngspice simulated at, from its log."""
    found = {float(value) for value in re.findall(r"Doing analysis at TEMP = ([-+0-9.eE]+)", log)}
    if len(found) != 1:
        raise SimulationError(f"expected one analysis temperature, found {sorted(found)}")
    return found.pop() + KELVIN


def device_densities(names, table):
    """Output noise power density (V^2/Hz) per noisy device, and the total, from a spectrum plot."""
    columns = {name: table[:, index] for index, name in enumerate(names)}
    if "onoise_spectrum" not in columns:
        raise SimulationError("no onoise_spectrum in the noise plot")
    outputs = [name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"]
    prefixes = {name for name in outputs if any(other.startswith(name + "_") for other in outputs)}
    devices = {name[len("onoise_"):]: columns[name] ** 2 for name in prefixes}
    total = columns["onoise_spectrum"] ** 2
    if not devices:
        raise SimulationError("no per-device noise; the noise command needs its points-per-summary argument")
    if not np.allclose(sum(devices.values()), total, rtol=1e-3, atol=0):
        raise SimulationError("per-device noise does not add up to the total")
    return devices, total


def device_path(device):
    """Instance path of a noise device: n.x1.xvar.x2.nr1 -> x1.xvar.x2.nr1, rvt -> rvt."""
    kind, dot, path = device.partition(".")
    return path if dot else kind


def source_densities(names, table, device):
    """Noise power density per named source of one device (sources sharing a name are added)."""
    prefix = f"onoise_{device}_"
    sources = {}
    for index, name in enumerate(names):
        if name.startswith(prefix):
            key = name[len(prefix):]
            sources[key] = sources.get(key, 0) + table[:, index] ** 2
    if not sources:
        raise SimulationError(f"no noise sources for {device}")
    return sources


def write_spectrum(name):
    # after a one-point noise run the spectrum is the current plot; after a sweep the integral is
    return ["set filetype=ascii", f"write {name}.raw"]


def read_spectrum(env, name):
    plot, names, table = read_raw(env.folder / f"{name}.raw")
    if plot != SPECTRUM_PLOT:
        raise SimulationError(f"{name}.raw holds '{plot}', not the noise spectrum")
    return names, table


def check_sparse(log, name):
    if "Using SPARSE" not in log or "Using KLU" in log:
        raise SimulationError(f"{name}: .noise must run on the Sparse solver, KLU breaks it")


# poly resistors

def resistor_deck(kelvin):
    lines = ["* each poly resistor alone into a noiseless load", ".option sparse",
             f"VS A 0 dc {RESISTOR_BIAS_V} ac 1"]
    for name, (size, load) in RESISTORS.items():
        lines += [f"X{name} A O{name} 0 {name} {size} b=0", f"RL{name} O{name} 0 {load} noisy=0"]

    lines += [".control", "op"]
    for name, (size, load) in RESISTORS.items():
        lines += [f"let r = (v(a) - v(o{name})) * {load} / v(o{name})",
                  f"let expected = 4 * {BOLTZMANN} * {kelvin} * r * ({load} / (r + {load}))^2",
                  f"set r_{name} = \"$&r\"", f"set expected_{name} = \"$&expected\""]
    for name in RESISTORS:
        lines += [f"noise v(o{name}) vs lin 1 {CHECK_HZ:g} {CHECK_HZ:g}",
                  "let measured = onoise_spectrum^2",
                  f"let ratio = measured / $expected_{name}",
                  f"echo check {name} r_ohm $r_{name} measured_v2_hz $&measured "
                  f"expected_v2_hz $expected_{name} ratio $&ratio"]
    lines.append(".endc")
    return "\n".join(lines)


def resistor_noise_check(env, temperatures=CHECK_TEMPERATURES):
    """Measured over expected output noise power at 1 MHz, per resistor and temperature (C)."""
    ratios = {name: {} for name in RESISTORS}
    for celsius in temperatures:
        name = f"noise_resistors_{celsius:g}c"
        bench = retargeted(env, env.vdd, celsius, name)
        kelvin = celsius + KELVIN
        log = bench.run(name, resistor_deck(kelvin))
        check_sparse(log, name)
        if abs(analysis_kelvin(log) - kelvin) > 1e-6:
            raise SimulationError(f"{name}: ran at {analysis_kelvin(log) - KELVIN:g} C")
        for resistor, ratio in re.findall(r"^check (\w+) r_ohm \S+ measured_v2_hz \S+ expected_v2_hz \S+ ratio (\S+)",
                                          log, re.M):
            ratios[resistor][celsius] = float(ratio)
        missing = [resistor for resistor in RESISTORS if celsius not in ratios[resistor]]
        if missing:
            raise SimulationError(f"{name}: no check line for {', '.join(missing)}")
    return ratios


# core noise current at the tank

def core_deck(env, frequencies, tag):
    lines = [
        "* core and tail at their bias, tank nodes held at VDD by noiseless coils",
        ".option sparse",
        f"VDD VDD 0 {env.vdd}",
        "IBIAS VDD IREF 100u",
        "RBIAS VDD IREF 10Meg noisy=0",
        f"VEN EN 0 {env.vdd}",
        "XCORE VDD 0 TP TN SP SN vco_core",
        "XTAIL VDD 0 IREF EN SP SN NB VB vco_tail",
        f"LP TP VDD {FIXTURE_HENRY}",
        f"LN TN VDD {FIXTURE_HENRY}",
        f"RM TP TN {MEASURING_OHM} noisy=0",
        "IAC TN TP dc 0 ac 1",
        ".control",
        "op",
    ]
    for index, frequency in enumerate(frequencies):
        lines += [f"ac lin 1 {frequency:.9g} {frequency:.9g}",
                  f"wrdata {tag}_z{index}.txt v(tp)-v(tn)",
                  f"noise v(tp,tn) iac lin 1 {frequency:.9g} {frequency:.9g} 1",
                  *write_spectrum(f"{tag}_n{index}")]
    lines.append(".endc")
    return "\n".join(lines)


def core_noise_current(env, frequencies):
    """Differential short-circuit noise current of core plus tail at the tank nodes, at their DC bias.

    .noise is linear about the operating point, so the switching of the core over a cycle (cyclostationary
    noise) and the tail noise folded down from 2 f0 are left out.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    tag = "noise_core"
    log = env.run(tag, core_deck(env, frequencies, tag))
    check_sparse(log, tag)
    kelvin = analysis_kelvin(log)

    total, core, tail, impedance = [], [], [], []
    for index, frequency in enumerate(frequencies):
        _, (z,) = read_complex(env.folder / f"{tag}_z{index}.txt", 1)
        names, table = read_spectrum(env, f"{tag}_n{index}")
        devices, output = device_densities(names, table)
        paths = {device_path(device): power[0] for device, power in devices.items()}
        if any(path in ("rm", "rbias") for path in paths):
            raise SimulationError(f"{tag}: noisy=0 did not silence the bench resistors")
        if any(not path.startswith(("xcore.", "xtail.")) for path in paths):
            raise SimulationError(f"{tag}: noise from outside core and tail")
        scale = abs(z[0]) ** 2
        input_referred = table[0, names.index("inoise_spectrum")] ** 2
        if not np.isclose(output[0] / scale, input_referred, rtol=1e-3):
            raise SimulationError(f"{tag}: .ac and .noise disagree on |Z| at {frequency:g} Hz")
        impedance.append(z[0])
        total.append(output[0] / scale)
        core.append(sum(power for path, power in paths.items() if path.startswith("xcore.")) / scale)
        tail.append(sum(power for path, power in paths.items() if path.startswith("xtail.")) / scale)

    return CoreNoise(frequencies, np.array(total), np.array(core), np.array(tail), np.array(impedance), kelvin)


# the tank at a swing, and the resistors behind every resistor term

def check_resistors(env):
    """The kit's poly resistors must make their thermal noise at this corner, or every resistor term reads low."""
    for resistor, ratios in resistor_noise_check(env, (env.temp,)).items():
        if not 0.9 < ratios[env.temp] < 1.1:
            raise ModelError(f"{resistor} gives {ratios[env.temp]:.3f} of its thermal noise in .noise")


@dataclass
class Tank:
    f0: float          # Hz
    loss: float        # S, differential
    quality: float
    power: float       # W in the tank's loss
    factor: float      # Leeson's F


def tank_at(env, model, code, vtune, amplitude):
    """The model's tank at a differential peak amplitude, with F from the core's noise at the tank nodes."""
    f0 = model.frequency_at(code, vtune, amplitude)
    loss = model.loss(code, vtune, f0, amplitude)
    core = core_noise_current(env, [f0])
    return Tank(f0, loss, model.quality(code, vtune, f0, amplitude), model.signal_power(code, vtune, f0, amplitude),
                noise_factor(core.total[0], env.temp, loss)), core


# low-frequency noise of the core halves, the tail legs and NB

@dataclass
class LowFrequencyNoise:
    offsets: np.ndarray
    core_p: np.ndarray       # V^2/Hz in series with M1's gates, everything in that half
    core_n: np.ndarray
    core_flicker: np.ndarray # flicker's share of core_p
    tail_p: np.ndarray       # A^2/Hz of the SP leg from its own devices
    tail_n: np.ndarray
    tail_common: np.ndarray  # A^2/Hz in each leg from what the legs share: NT, its filter and the reference
    common_mismatch: float   # largest relative difference of the common part between the two legs
    nb: np.ndarray           # V^2/Hz on NB, everything in the tail


LEGS = {"p": ("xtailt.xmt1.", "xtailt.xms1."), "n": ("xtailt.xmt2.", "xtailt.xms2.")}


def low_frequency_deck(env, offsets, tag):
    """The core and the tail at their DC bias, each half and leg held at the source voltages of the pair."""
    vdd = env.vdd
    lines = [
        "* core halves and tail legs at the DC bias of the pair, held at its source voltages",
        ".option sparse",
        f"VDD VDD 0 {vdd}",
        f"VEN EN 0 {vdd}",

        "* the pair, for its source voltages",
        "IBO VDD IREFO 100u",
        "RBO VDD IREFO 10Meg noisy=0",
        "XCOREO VDD 0 VDD VDD SPO SNO vco_core",
        "XTAILO VDD 0 IREFO EN SPO SNO NBO VBO vco_tail",

        "* core with its sources held; the held currents are the outputs, the gate sources the inputs",
        f"VGP TPH 0 dc {vdd} ac 1",
        f"VGN TNH 0 dc {vdd} ac 1",
        "XCOREH VDD 0 TPH TNH SPH SNH vco_core",
        "VHP SPH 0 dc 0",
        "VHN SNH 0 dc 0",
        "HCP OCP 0 VHP 1",
        "HCN OCN 0 VHN 1",

        "* tail with its legs held",
        "IBT VDD IREFT dc 100u ac 1",
        "RBT VDD IREFT 10Meg noisy=0",
        "XTAILT VDD 0 IREFT EN SPT SNT NBT VBT vco_tail",
        "VTP SPT 0 dc 0",
        "VTN SNT 0 dc 0",
        "HTP OTP 0 VTP 1",
        "HTN OTN 0 VTN 1",
        ".control",
        "op",
        'set sp = "$&v(spo)"',
        'set sn = "$&v(sno)"',
        "alter vhp dc = $sp",
        "alter vtp dc = $sp",
        "alter vhn dc = $sn",
        "alter vtn dc = $sn",
        "op",
        "echo held sp $&v(sph) sn $&v(snh) tail $&v(spt) $&v(snt) pair $sp $sn",
    ]
    outputs = [("cp", "v(ocp) vgp"), ("cn", "v(ocn) vgn"), ("tp", "v(otp) ibt"), ("tn", "v(otn) ibt"),
               ("nb", "v(nbt) ibt")]
    for index, offset in enumerate(offsets):
        for label, target in outputs:
            lines += [f"noise {target} lin 1 {offset:.9g} {offset:.9g} 1", *write_spectrum(f"{tag}_{label}{index}")]
    lines.append(".endc")
    return "\n".join(lines)


def split_by_prefix(names, table, groups):
    """Output power density of a spectrum split by device-path prefix groups; the rest goes under 'other'."""
    devices, total = device_densities(names, table)
    parts = {key: 0.0 for key in [*groups, "other"]}
    for device, power in devices.items():
        path = device_path(device)
        key = next((key for key, prefixes in groups.items() if path.startswith(prefixes)), "other")
        parts[key] += power[0]
    return parts, total[0]


def low_frequency_noise(env, offsets):
    """Densities at each offset of what moves the oscillator's frequency from baseband, at the DC bias.

    The core halves are referred to their gates, so they pair with a sensitivity to a DC offset in series with
    the gates; the tail legs give their short-circuit current, split into each leg's own devices and the part
    both legs share through NT.
    """
    offsets = np.asarray(offsets, dtype=float)
    tag = "noise_lf"
    log = env.run(tag, low_frequency_deck(env, offsets, tag))
    check_sparse(log, tag)
    held = re.search(r"^held sp (\S+) sn (\S+) tail (\S+) (\S+) pair (\S+) (\S+)", log, re.M)
    if not held:
        raise SimulationError(f"{tag}: no held source voltages in the log")
    values = [float(value) for value in held.groups()]
    if max(values) - min(values) > 0.3 or not all(0.1 < value < env.vdd for value in values):
        raise SimulationError(f"{tag}: held source voltages {values} are not those of the pair")

    found = {key: np.zeros(len(offsets)) for key in
             ("core_p", "core_n", "core_flicker", "tail_p", "tail_n", "tail_common", "nb")}
    mismatch = 0.0
    for index in range(len(offsets)):
        for side, gate in (("p", "cp"), ("n", "cn")):
            names, table = read_spectrum(env, f"{tag}_{gate}{index}")
            found[f"core_{side}"][index] = table[0, names.index("inoise_spectrum")] ** 2
            if side == "p":
                devices, output = device_densities(names, table)
                flicker = sum(source_densities(names, table, device).get("flicker", np.zeros(1))[0]
                              for device in devices if device.startswith("n.xcoreh."))
                found["core_flicker"][index] = flicker / output[0]
        common = []
        for side in "pn":
            names, table = read_spectrum(env, f"{tag}_t{side}{index}")
            parts, _ = split_by_prefix(names, table, {"own": LEGS[side], "tail": ("xtailt.",)})
            found[f"tail_{side}"][index] = parts["own"]
            common.append(parts["tail"])
        found["tail_common"][index] = np.mean(common)
        mismatch = max(mismatch, abs(common[0] - common[1]) / max(common))
        names, table = read_spectrum(env, f"{tag}_nb{index}")
        found["nb"][index] = table[0, names.index("onoise_spectrum")] ** 2
    if not np.all(found["tail_common"] > 0) or not np.all(found["core_p"] > 0):
        raise SimulationError(f"{tag}: no noise from the tail's shared part or the core")
    return LowFrequencyNoise(offsets, common_mismatch=mismatch, **found)


# tuning noise at baseband

def tuning_deck(env, vtune, offsets, tag):
    bench = fixture(TUNING_CODE, vtune, env.vdd, "high").splitlines()
    bench = [line + " ac 1" if line.startswith("VVT ") else line for line in bench]
    lines = [
        "* the whole macro at baseband, u = (v(GP) + v(GN)) / 2 - v(VTUNE) formed by noiseless sources",
        ".option sparse",
        *bench,
        "EUP U UM x1.xvar.gp 0 0.5",
        "EUN UM UV x1.xvar.gn 0 0.5",
        "EUV UV 0 0 vtune 1",
        ".control",
        "op",
        "print v(u) v(x1.vb) v(vtune)",
    ]
    for index, offset in enumerate(offsets):
        lines += [f"noise v(u) vvt lin 1 {offset:.9g} {offset:.9g} 1", *write_spectrum(f"{tag}_n{index}")]
    lines.append(".endc")
    return "\n".join(lines)


def tuning_part(path):
    if path == "rvt":
        return "source"
    if path.startswith("x1.xvar.") and path.endswith(".nr1"):
        return "gate_bias"
    if path.startswith("x1.xtail."):
        return "vb"
    return "other"


def tuning_noise(env, vtune, offsets):
    """Noise density of the mean gate-to-well voltage u (V^2/Hz), in total and by part, at code 16."""
    offsets = np.asarray(offsets, dtype=float)
    tag = f"noise_tuning_v{vtune:g}"
    log = env.run(tag, tuning_deck(env, vtune, offsets, tag))
    check_sparse(log, tag)

    parts = {key: np.zeros(len(offsets)) for key in ("total", "source", "gate_bias", "vb", "other")}
    for index in range(len(offsets)):
        names, table = read_spectrum(env, f"{tag}_n{index}")
        devices, output = device_densities(names, table)
        parts["total"][index] = output[0]
        for device, power in devices.items():
            parts[tuning_part(device_path(device))][index] += power[0]
    if not np.all(parts["source"] > 0) or not np.all(parts["gate_bias"] > 0):
        raise SimulationError(f"{tag}: no noise from the VTUNE source or the gate-bias resistors")
    return TuningNoise(offsets, **parts)
