#!/usr/bin/env python3
"""negr bench: start-up ratio of the core at the code trimmed at 1.2 V and 25 C, by analysis and by .ac."""

import sys

import numpy as np

from tacit_tank.bench import run
from tacit_tank.macro import TUNING, bits, held_code
from tacit_tank.measure import MeasurementError
from tacit_tank.negres import AnalysisError, crossings, even_mode, half_devices, oscillation_point, series_feedback
from tacit_tank.spice import Environment, SimulationError, differential, figure, read_complex
from tacit_tank.trim import TARGET_MHZ, TRIM_TEMP, TRIM_VDD, TRIM_VTUNE

ODD_BAND = "lin 801 1.5g 3.5g"
EVEN_BAND = "dec 200 0.5g 15g"
CENTRE_CODE = 16
CENTRE_VTUNE = TRIM_VTUNE
SOURCES = ("vg", "vd", "vbb", "vf", "vtp", "vtn", "vlp", "vln", "vqp", "vqn")


def circuit(env, transistor, feedback, source_volts):
    vdd = env.vdd
    vsp, vsn = source_volts
    lines = [
        f"VDD VDD 0 {vdd}",
        f"VEN EN 0 {vdd}",
        "VENL ENL 0 0",

        "* core with its tail, driven at the tank nodes",
        "IBD VDD IREFD 100u",
        "RBD VDD IREFD 10Meg",
        "XCORE VDD 0 TPD TND SPD SND vco_core",
        "XTAILD VDD 0 IREFD EN SPD SND NBD VBD vco_tail",
        f"VTP TPD 0 dc {vdd} ac 0",
        f"VTN TND 0 dc {vdd} ac 0",

        "* one half split at its source: transistor side and feedback side",
        f"VG TP 0 dc {vdd} ac 0",
        f"VD DD 0 dc {vdd} ac 0",
        "VBB BB 0 dc 0 ac 0",
        f"VS ST 0 dc {vsp}",
        f"VF SF 0 dc {vsp} ac 0",
        f"VSN SNH 0 dc {vsn}",
        "IBH VDD IREFH 100u",
        "RBH VDD IREFH 10Meg",
        "XTAILH VDD 0 IREFH EN SF SNH NBH VBH vco_tail",
        *transistor,
        *feedback,

        "* passive tank with bank, varactor pair and buffer",
        "IBL VDD IREFL 100u",
        "RBL VDD IREFL 10Meg",
        "XTAILL VDD 0 IREFL ENL SPL SNL NBL VBL vco_tail",
        "RSPL SPL 0 1Meg",
        "RSNL SNL 0 1Meg",
        "XCOIL TPL TNL VDD 0 vco_inductor",
        "XBANK VDD 0 TPL TNL B4 B3 B2 B1 B0 vco_bank",
        "XVAR 0 TPL TNL VTUNE VBL vco_varactor",
        "XBUF VDD 0 TPL TNL OUTP OUTN NBL EN vco_buffer",
        "CLP OUTP 0 0.3p",
        "CLN OUTN 0 0.3p",
        f"VVT VTS 0 {CENTRE_VTUNE}",
        "RVT VTS VTUNE 1k",
        f"VLP TPL 0 dc {vdd} ac 0",
        f"VLN TNL 0 dc {vdd} ac 0",

        "* coil alone",
        "XCOILQ TPQ TNQ VDD 0 vco_inductor",
        f"VQP TPQ 0 dc {vdd} ac 0",
        f"VQN TNQ 0 dc {vdd} ac 0",
    ]
    for name, level in zip(("B4", "B3", "B2", "B1", "B0"), bits(CENTRE_CODE)):
        lines += [f"V{name} {name}S 0 {vdd * level}", f"R{name} {name}S {name} 1k"]
    return "\n".join(lines)


def excite(**drives):
    """alter lines that set every source's AC drive: name=(magnitude, phase)."""
    lines = []
    for source in SOURCES:
        magnitude, phase = drives.get(source, (0, 0))
        lines += [f"alter @{source}[acmag] = {magnitude}", f"alter @{source}[acphase] = {phase}"]
    return lines


def set_load(env, code, vtune):
    lines = [f"alter @vvt[dc] = {vtune}"]
    for name, level in zip(("b4", "b3", "b2", "b1", "b0"), bits(code)):
        lines.append(f"alter @v{name}[dc] = {env.vdd * level}")
    return lines


def odd_load(env, points):
    """Control lines for the passive tank's odd-mode sweep at each (code, vtune)."""
    lines = excite(vlp=(0.5, 0), vln=(0.5, 180))
    for code, vtune in points:
        lines += set_load(env, code, vtune)
        lines += [f"ac {ODD_BAND}", f"wrdata load_c{code}_v{vtune:g}.txt i(vlp) i(vln)"]
    return lines


def source_voltages(env):
    body = "\n".join([
        f"VDD VDD 0 {env.vdd}",
        f"VEN EN 0 {env.vdd}",
        "IBD VDD IREFD 100u",
        "RBD VDD IREFD 10Meg",
        "XCORE VDD 0 TPD TND SPD SND vco_core",
        "XTAILD VDD 0 IREFD EN SPD SND NBD VBD vco_tail",
        f"VTP TPD 0 {env.vdd}",
        f"VTN TND 0 {env.vdd}",
        ".control",
        "op",
        "wrdata negr_op.txt v(spd) v(snd)",
        ".endc",
    ])
    env.run("negr_op", body)
    values = (env.folder / "negr_op.txt").read_text().split()
    try:
        return float(values[1]), float(values[3])
    except (IndexError, ValueError):
        raise SimulationError("negr_op: source voltages not written") from None


def main():
    env = Environment()
    transistor, feedback = half_devices(env.netlist.read_text())
    netlist = circuit(env, transistor, feedback, source_voltages(env))

    # odd and even mode, analysis ports, coil, and the load at code 16
    control = [".control", "save " + " ".join(f"i({source})" for source in SOURCES)]
    control += excite(vg=(1, 0), vf=(1, 0), vtp=(0.5, 0), vtn=(0.5, 180), vqp=(0.5, 0), vqn=(0.5, 180))
    control += [f"ac {ODD_BAND}", "wrdata odd.txt i(vg) i(vd) i(vbb) i(vf) i(vtp) i(vtn) i(vqp) i(vqn)"]
    control += excite(vd=(1, 0))
    control += [f"ac {ODD_BAND}", "wrdata drain.txt i(vg) i(vd) i(vbb)"]
    control += excite(vbb=(1, 0))
    control += [f"ac {ODD_BAND}", "wrdata substrate.txt i(vg) i(vd) i(vbb)"]
    control += excite(vtp=(1, 0), vtn=(1, 0), vlp=(1, 0), vln=(1, 0))
    control += [f"ac {EVEN_BAND}", "wrdata even.txt i(vtp) i(vtn) i(vlp) i(vln)"]
    control += odd_load(env, [(CENTRE_CODE, CENTRE_VTUNE)])
    env.run("negr", netlist + "\n" + "\n".join(control + [".endc"]))

    freq, (*gate_port, feed, core_p, core_n, coil_p, coil_n) = read_complex(env.folder / "odd.txt", 8)
    _, drain_port = read_complex(env.folder / "drain.txt", 3)
    _, substrate_port = read_complex(env.folder / "substrate.txt", 3)
    y_core = differential(core_p, core_n)

    # columns: gate, drain and substrate driven in turn; rows: current into each
    y_transistor = -np.stack([np.stack(port, -1) for port in (gate_port, drain_port, substrate_port)], -1)
    y_analysis = 1 / series_feedback(y_transistor, 1 / -feed) / 2

    def load(code, vtune):
        _, (load_p, load_n) = read_complex(env.folder / f"load_c{code}_v{vtune:g}.txt", 2)
        return differential(load_p, load_n)

    # analysis against .ac at code 16 and 0.6 V
    y_centre = load(CENTRE_CODE, CENTRE_VTUNE)
    f_direct, ratio_direct = oscillation_point(freq, y_core, y_centre)
    f_analysis, ratio_analysis = oscillation_point(freq, y_analysis, y_centre)
    figure("centre_f_mhz", f_direct / 1e6, 6)
    figure("centre_ratio", ratio_direct)
    figure("analysis_f_mhz", f_analysis / 1e6, 6)
    figure("analysis_ratio", ratio_analysis)
    figure("analysis_f_err_pct", abs(f_analysis / f_direct - 1) * 100)
    figure("analysis_ratio_err_pct", abs(ratio_analysis / ratio_direct - 1) * 100)

    # coil alone
    index = int(np.argmin(abs(freq - 2.4e9)))
    z_coil = 1 / differential(coil_p, coil_n)[index]
    figure("coil_q", z_coil.imag / z_coil.real)

    # even mode
    even_freq, (even_p, even_n, even_load_p, even_load_n) = read_complex(env.folder / "even.txt", 4)
    f_even, ratio_even = even_mode(even_freq, -(even_p + even_n), -(even_load_p + even_load_n))
    figure("even_f_mhz", f_even / 1e6)
    figure("even_ratio", ratio_even)

    # the code that the trim picks at 1.2 V and 25 C, held here as in the part
    try:
        code, counter = held_code(env)
        codes = [code]
        figure("trim_transients", len(counter.counts))
        if (env.vdd, env.temp) == (TRIM_VDD, TRIM_TEMP):
            figure("large_signal_shift_pct", (1 - counter(CENTRE_CODE) / (f_direct / 1e6)) * 100)
    except MeasurementError as error:
        # A macro that does not oscillate still gets its ratio judged, at both codes about small-signal f.
        print(f"negr: no oscillation at {TRIM_VDD:g} V, {TRIM_TEMP:g} C ({error}), codes from small-signal f",
              file=sys.stderr)
        codes = small_signal_codes(env, netlist, freq, y_core, load)
    figure("trim_code", codes[0])

    # least ratio over the tuning range at that code
    points = [(code, vtune) for code in codes for vtune in TUNING]
    fresh = [point for point in points if point != (CENTRE_CODE, CENTRE_VTUNE)]
    run_loads(env, "negr_trimmed", netlist, fresh)
    results = {point: oscillation_point(freq, y_core, load(*point)) for point in points}
    for vtune in TUNING:
        figure(f"ratio_{int(round(vtune * 10)):02d}", min(results[code, vtune][1] for code in codes))
    at, ratio = min(results.values(), key=lambda result: result[1])
    figure("f_osc_mhz", at / 1e6, 6)
    figure("gm_ratio", ratio)


def run_loads(env, name, netlist, points):
    env.run(name, netlist + "\n" + "\n".join([".control", "save i(vlp) i(vln)"] + odd_load(env, points) + [".endc"]))


def small_signal_codes(env, netlist, freq, y_core, load):
    """The two codes about 2440 MHz by small-signal f at this corner, for a macro that does not oscillate."""
    run_loads(env, "negr_codes", netlist, [(code, CENTRE_VTUNE) for code in range(32)])
    small = {}
    for code in range(32):
        found = crossings(freq, y_core, load(code, CENTRE_VTUNE))
        if len(found) != 1:
            raise AnalysisError(f"code {code}: {len(found)} resonances")
        small[code] = found[0][0] / 1e6
    upper = max([code for code, f in small.items() if f >= TARGET_MHZ], default=0)
    return sorted({upper, min(upper + 1, 31)})


if __name__ == "__main__":
    run("negr", main)
