"""Block runs that give the model its parameters at one corner.

Every block is driven at the tank nodes by its own pair of bench sources, so each one's current is read
alone. The coil and the bank are linear and come from one .ac run. The core with its tail, the buffer with
the mixer's load and the varactor pair at each VTUNE are driven by a differential sine at a set of
amplitudes and at two frequencies inside the band, and the fundamental of each block's current gives its
admittance at that swing. The model takes each driven block linearly in frequency through the two.
"""

import numpy as np

from .macro import LOAD, SOURCE_OHM, bits
from .measure import fundamental
from .model import Admittances, Blocks
from .spice import differential, read_complex, read_table

AC_BAND = "lin 111 1.9g 3g"
DRIVE_MHZ = (2300.0, 2600.0)
AMPLITUDES = (0.2, 0.8, 1.2, 1.4, 1.5, 1.6, 1.7, 1.8, 2.0, 2.3)   # differential peak, V
VTUNE_POINTS = tuple(round(0.2 + 0.1 * step, 1) for step in range(9))
DRIVE_CYCLES = 10
FOURIER_CYCLES = 4
POINTS_PER_CYCLE = 200


def _drive(name, plus, minus, vdd, amplitude=0.0, f_hz=None):
    """A pair of bench sources that hold two tank nodes at VDD and swing them in antiphase."""
    if f_hz is None:
        return [f"V{name}P {plus} 0 dc {vdd} ac 0.5", f"V{name}N {minus} 0 dc {vdd} ac 0.5 180"]
    half = amplitude / 2
    return [f"V{name}P {plus} 0 sin({vdd} {half:.6g} {f_hz:.6g} 0 0 0)",
            f"V{name}N {minus} 0 sin({vdd} {half:.6g} {f_hz:.6g} 0 0 180)"]


def _groups(vdd, vtunes, amplitude, f_hz):
    """Core with tail, buffer with load, and one varactor pair per VTUNE, each on its own drive."""
    lines = [
        f"VDD VDD 0 {vdd}",
        "IBIAS VDD IREF 100u",
        "RBIAS VDD IREF 10Meg",
        f"VEN ENS 0 {vdd}",
        f"REN ENS EN {SOURCE_OHM}",

        "* core and its tail",
        "XCORE VDD 0 TPC TNC SP SN vco_core",
        "XTAIL VDD 0 IREF EN SP SN NB VB vco_tail",
        *_drive("CORE", "TPC", "TNC", vdd, amplitude, f_hz),

        "* buffer into the mixer's gates",
        "XBUF VDD 0 TPB TNB OUTP OUTN NB EN vco_buffer",
        f"CLP OUTP 0 {LOAD}",
        f"CLN OUTN 0 {LOAD}",
        *_drive("BUF", "TPB", "TNB", vdd, amplitude, f_hz),
    ]
    for index, vtune in enumerate(vtunes):
        lines += [
            f"* varactor pair at {vtune:g} V",
            f"VVT{index} VTS{index} 0 {vtune}",
            f"RVT{index} VTS{index} VT{index} {SOURCE_OHM}",
            f"XVAR{index} 0 TPV{index} TNV{index} VT{index} VB vco_varactor",
            *_drive(f"VAR{index}", f"TPV{index}", f"TNV{index}", vdd, amplitude, f_hz),
        ]
    return lines


def _sources(vtunes):
    names = ["vcore", "vbuf"] + [f"vvar{index}" for index in range(len(vtunes))]
    return [f"{name}{side}" for name in names for side in "pn"]


def linear_blocks(env):
    """Coil and bank at every code: one .ac run."""
    vdd = env.vdd
    lines = [
        "* coil alone",
        "XCOIL TPL TNL VDD 0 vco_inductor",
        *_drive("COIL", "TPL", "TNL", vdd),
        "* bank",
        "XBANK VDD 0 TPK TNK B4 B3 B2 B1 B0 vco_bank",
        *_drive("BANK", "TPK", "TNK", vdd),
    ]
    for name in ("B4", "B3", "B2", "B1", "B0"):
        lines += [f"V{name} {name}S 0 0", f"R{name} {name}S {name} {SOURCE_OHM}"]

    control = [".control", "save i(vcoilp) i(vcoiln)", f"ac {AC_BAND}", "wrdata ac_coil.txt i(vcoilp) i(vcoiln)",
               "save i(vbankp) i(vbankn)"]
    for code in range(32):
        control += [f"alter @v{name}[dc] = {vdd * level}"
                    for name, level in zip(("b4", "b3", "b2", "b1", "b0"), bits(code))]
        control += [f"ac {AC_BAND}", f"wrdata ac_bank_{code}.txt i(vbankp) i(vbankn)"]
    env.run("model_ac", "\n".join(lines + control + [".endc"]))

    freq, (coil_p, coil_n) = read_complex(env.folder / "ac_coil.txt", 2)
    bank = {}
    for code in range(32):
        _, (bank_p, bank_n) = read_complex(env.folder / f"ac_bank_{code}.txt", 2)
        bank[code] = differential(bank_p, bank_n)
    return freq, differential(coil_p, coil_n), bank


def driven_blocks(env, vtunes=VTUNE_POINTS, amplitudes=AMPLITUDES, drive_mhz=DRIVE_MHZ):
    """Large-signal admittance of the core, the buffer and each varactor pair at every amplitude.

    Returns arrays indexed [frequency, amplitude] for the core and the buffer, and a dict of the same
    for the varactor pair at each VTUNE.
    """
    sources = _sources(vtunes)
    shape = (len(drive_mhz), len(amplitudes))
    core, buffer = np.zeros(shape, complex), np.zeros(shape, complex)
    varactor = {vtune: np.zeros(shape, complex) for vtune in vtunes}
    for row, f_mhz in enumerate(drive_mhz):
        f_hz = f_mhz * 1e6
        step = 1 / (f_hz * POINTS_PER_CYCLE)
        stop = DRIVE_CYCLES / f_hz
        # one deck per frequency: the amplitude steps by alter, which keeps the models loaded
        lines = _groups(env.vdd, vtunes, amplitudes[0], f_hz)
        control = [".control", "save " + " ".join(f"i({source})" for source in sources)]
        for column, amplitude in enumerate(amplitudes):
            for source in sources:
                control.append(f"alter @{source}[sin] = [ {env.vdd} {amplitude / 2:.6g} {f_hz:.6g} 0 0 "
                               f"{0 if source.endswith('p') else 180} ]")
            control += [f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
                        f"wrdata drive_{row}_{column}.txt " + " ".join(f"i({source})" for source in sources)]
        env.run(f"model_drive_{row}", "\n".join(lines + control + [".endc"]))

        for column, amplitude in enumerate(amplitudes):
            time, currents = read_table(env.folder / f"drive_{row}_{column}.txt", len(sources))
            start = time[-1] - FOURIER_CYCLES / f_hz
            values = [fundamental(time, current, f_hz, start) for current in currents]
            # the drive is +v/2 sin and -v/2 sin, so the differential voltage's fundamental is amplitude
            voltage = fundamental(time, amplitude * np.sin(2 * np.pi * f_hz * time), f_hz, start)
            admittances = [differential(values[2 * index], values[2 * index + 1]) / voltage
                           for index in range(len(sources) // 2)]
            core[row, column], buffer[row, column] = admittances[0], admittances[1]
            for vtune, value in zip(vtunes, admittances[2:]):
                varactor[vtune][row, column] = value
    return core, buffer, varactor


def measure_blocks(env, vtunes=VTUNE_POINTS):
    """Every block run of the model at env's corner, gathered into the model's Blocks."""
    freq, coil, bank = linear_blocks(env)
    core, buffer, varactor = driven_blocks(env, vtunes)
    return Blocks(
        coil=Admittances(freq, coil),
        bank={code: Admittances(freq, value) for code, value in bank.items()},
        drive_hz=np.array(DRIVE_MHZ) * 1e6,
        amplitudes=np.array(AMPLITUDES),
        core=core,
        buffer=buffer,
        varactor=varactor,
    )
