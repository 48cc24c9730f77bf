#!/usr/bin/env python3
"""isf bench: impulse sensitivity of TP and SP at code 16 and 0.6 V, and the white phase noise it gives.

Kept outside CI (`make isf`). It writes isf.csv and isf_cycle.csv into its run folder for `make plots`.
"""

import csv
import math
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from tacit_tank.bench import run
from tacit_tank.isf import (CODE, TANK, VTUNE, channel_noise, effective_rms, gamma, gamma_dc, gamma_rms,
                            kick_train, kicked_run, node_step, phase_shift, reference_cycle, resample,
                            side_noise, white_phase_noise)
from tacit_tank.macro import KICK_EDGE_PS, KICK_WIDTH_PS, RUN_NS, SETTLE_NS
from tacit_tank.measure import MeasurementError, frequency, fundamental, swing
from tacit_tank.model import Model, dbc, kt, leeson
from tacit_tank.noise import check_resistors, tank_at
from tacit_tank.parameters import measure_blocks
from tacit_tank.spice import Environment, figure

NODES = {"tp": "x1.tp", "sp": "x1.sp"}
# node capacitances only to size the kicks; the bench measures its own from the step each kick leaves
SIZING_F = {"tp": 1.1e-12, "sp": 1.7e-12}
KICK_SHARES = (0.0025, 0.005)
LARGEST_SHARE = 0.01
PHASES = 16
STOP_NS = 31.0
AFTER_NS = 7.0          # from the end of the reference cycle to the measured crossings
AGREEMENT = 0.02        # of the node's largest |Gamma|, between the two kick sizes
DRIFT = 0.01            # of the node's largest |Gamma|, across the measured crossings
MODULATION_POINTS = 64
OFFSET_HZ = 1e6
WORKERS = 2
OPERATING_POINT = ["v(x1.tp)", "v(x1.sp)", "v(vdd)"]


def parallel(jobs):
    """Call each job on its own thread, at most WORKERS at once (each runs one ngspice at a time)."""
    with ThreadPoolExecutor(WORKERS) as pool:
        futures = [pool.submit(job) for job in jobs]
        try:
            return [future.result() for future in futures]
        except BaseException:
            for future in futures:
                future.cancel()
            raise


def tank_and_noise(env, amplitude):
    """The model's tank at the transient's swing, Leeson's terms, and the noise densities of the sources."""
    check_resistors(env)
    model = Model(measure_blocks(env, (VTUNE,)))
    tank, _ = tank_at(env, model, CODE, VTUNE, amplitude)
    f_model, loss, quality, power, factor = tank.f0, tank.loss, tank.quality, tank.power, tank.factor
    return {
        "f_model": f_model, "loss": loss, "quality": quality, "power": power, "factor": factor,
        "leeson_white": leeson(factor, env.temp, power, f_model, quality, OFFSET_HZ),
        "leeson_tank": leeson(1.0, env.temp, power, f_model, quality, OFFSET_HZ),
        "sides": side_noise(env, f_model),
    }


def trains(centres, node=None, index=0, charge=0.0):
    """Kick trains into every node, all pulses empty except one."""
    lines = []
    for name, path in NODES.items():
        charges = np.zeros(len(centres))
        if name == node:
            charges[index] = charge
        lines.append(kick_train(path, centres, charges))
    return lines


def write(env, name, header, rows):
    with open(env.folder / name, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def main():
    env = Environment()

    # settled swing and the reference cycle, from a run without kick trains
    time, (tank, *nodes) = kicked_run(env, "isf_plain", [TANK, *(f"v({path})" for path in NODES.values())], STOP_NS)
    settle = SETTLE_NS * 1e-9
    cycle = reference_cycle(time, tank, settle)
    f0 = 1 / cycle.period
    phases = 2 * math.pi * np.arange(PHASES) / PHASES
    centres = cycle.start + np.arange(PHASES) / PHASES * cycle.period
    peaks = {node: swing(time, value, settle, reference=tank) / 2 for node, value in zip(NODES, nodes)}
    charges = {node: [share * SIZING_F[node] * peaks[node] for share in KICK_SHARES] for node in NODES}

    # Leeson's terms take the swing as the noise bench does, over the same window of a short run
    short = time <= RUN_NS * 1e-9
    f_short = frequency(time[short], tank[short], settle)
    amplitude = float(abs(fundamental(time[short], tank[short], f_short, settle)))

    # the model and the noise runs beside the reference and the kicked runs
    jobs = [lambda: tank_and_noise(env, amplitude),
            lambda: kicked_run(env, "isf_reference", [TANK, *OPERATING_POINT], STOP_NS, trains(centres))]
    kicks = []
    for node, path in NODES.items():
        for index in range(PHASES):
            for size, charge in enumerate(charges[node]):
                name = f"isf_{node}_{index:02d}_{size}"
                kicks.append((node, index, size, charge))
                jobs.append(lambda name=name, path=path, node=node, index=index, charge=charge: kicked_run(
                    env, name, [TANK, f"v({path})"], STOP_NS, trains(centres, node, index, charge)))
    tank_model, (reference_time, (reference, tp, sp, vdd)), *kicked = parallel(jobs)
    node_volts = {"tp": tp, "sp": sp}

    # lasting delay, its drift and the node's step after every kick
    start = cycle.start + cycle.period + AFTER_NS * 1e-9
    stop = STOP_NS * 1e-9 - cycle.period / 2
    pulse_end = (KICK_EDGE_PS + KICK_WIDTH_PS / 2) * 1e-12
    delays, drifts, capacitances = {}, {}, {node: [] for node in NODES}
    for (node, index, size, charge), (kicked_time, (kicked_tank, kicked_node)) in zip(kicks, kicked):
        delay, drift = phase_shift((reference_time, reference), (kicked_time, kicked_tank), f0, start, stop)
        step = node_step((reference_time, node_volts[node]), (kicked_time, kicked_node), centres[index] + pulse_end)
        if not step > 0:
            raise MeasurementError(f"the kick into {node.upper()} at phase {index} left no step on its node")
        delays[node, index, size], drifts[node, index, size] = delay, drift
        capacitances[node].append(charge / step)

    # Gamma at each phase, both sizes; a point whose sizes disagree or whose shift drifts fails
    results, failures, rows = {}, [], []
    for node in NODES:
        capacitance = float(np.mean(capacitances[node]))
        peak = swing(reference_time, node_volts[node], settle, reference=reference) / 2
        q_max = capacitance * peak
        share = max(charges[node]) / q_max
        if share >= LARGEST_SHARE:
            raise MeasurementError(f"the larger kick into {node.upper()} is {share * 100:.2f}% of q_max")
        values = np.array([[gamma(delays[node, index, size], f0, q_max, charges[node][size])
                            for size in range(len(KICK_SHARES))] for index in range(PHASES)])
        drifted = np.array([[gamma(drifts[node, index, size], f0, q_max, charges[node][size])
                             for size in range(len(KICK_SHARES))] for index in range(PHASES)])
        scale = np.max(np.abs(values[:, 0]))
        difference = np.abs(values[:, 1] - values[:, 0]) / scale
        drift = np.max(np.abs(drifted), axis=1) / scale
        for index in range(PHASES):
            reasons = []
            if difference[index] > AGREEMENT:
                reasons.append(f"sizes differ by {difference[index] * 100:.2f}% of the peak")
            if drift[index] > DRIFT:
                reasons.append(f"shift drifts by {drift[index] * 100:.2f}% of the peak")
            if reasons:
                failures.append(f"{node.upper()} at {math.degrees(phases[index]):g} deg: {', '.join(reasons)}")
            rows.append([node, index, math.degrees(phases[index]), *(charge * 1e15 for charge in charges[node]),
                         *(delays[node, index, size] * 1e15 for size in range(len(KICK_SHARES))),
                         *values[index], difference[index] * 100, drift[index] * 100, int(not reasons)])
        results[node] = {"values": values[:, 0], "q_max": q_max, "capacitance": capacitance, "peak": peak,
                         "share": share, "difference": float(difference.max()), "drift": float(drift.max())}
    write(env, "isf.csv", ["node", "index", "phase_deg", "charge_fc", "charge_double_fc", "delay_fs",
                           "delay_double_fs", "gamma", "gamma_double", "difference_pct", "drift_pct", "passed"], rows)

    # noise-modulating function of the core's channel noise over the reference cycle
    fine = cycle.start + np.arange(MODULATION_POINTS) / MODULATION_POINTS * cycle.period
    vgs = np.interp(fine, reference_time, tp - sp)
    vds = np.interp(fine, reference_time, vdd - sp)
    sides = tank_model["sides"]
    bias = env.vdd - sides.source_volts[0]
    densities = channel_noise(env, tank_model["f_model"], [(bias, bias), *zip(vgs, vds)])
    modulation = np.sqrt(densities[1:] / densities[0])
    fine_phases = 2 * math.pi * np.arange(MODULATION_POINTS) / MODULATION_POINTS
    source_fine = resample(phases, results["sp"]["values"], MODULATION_POINTS)
    effective = effective_rms(fine_phases, source_fine, modulation)
    write(env, "isf_cycle.csv", ["phase_deg", "tank_v", "tp_v", "sp_v", "modulation", "gamma_sp"],
          zip(np.degrees(fine_phases), np.interp(fine, reference_time, reference),
              np.interp(fine, reference_time, tp), np.interp(fine, reference_time, sp), modulation, source_fine))

    # white phase noise: the tank's loss through TP and TN, the core and the tail through SP and SN
    tank_side = 4 * kt(env.temp) * 2 * tank_model["loss"]
    rms = {node: gamma_rms(phases, results[node]["values"]) for node in NODES}
    q_tp, q_sp = results["tp"]["q_max"], results["sp"]["q_max"]
    terms = {
        "tank": 2 * white_phase_noise(rms["tp"], tank_side, q_tp, OFFSET_HZ),
        "core": sum(white_phase_noise(rms["sp"], density, q_sp, OFFSET_HZ) for density in sides.core),
        "core_modulated": sum(white_phase_noise(effective, density, q_sp, OFFSET_HZ) for density in sides.core),
        "tail": sum(white_phase_noise(rms["sp"], density, q_sp, OFFSET_HZ) for density in sides.tail),
    }
    terms["white"] = terms["tank"] + terms["core"] + terms["tail"]
    terms["white_modulated"] = terms["tank"] + terms["core_modulated"] + terms["tail"]

    figure("f0_mhz", f0 / 1e6, 6)
    figure("reference_cycle_ns", cycle.start * 1e9, 6)
    figure("swing_change_pct", cycle.change * 100)
    figure("amplitude_v", amplitude)
    for node, result in results.items():
        figure(f"c_{node}_pf", result["capacitance"] * 1e12)
        figure(f"v_{node}_peak_v", result["peak"])
        figure(f"q_{node}_pc", result["q_max"] * 1e12)
        figure(f"kick_{node}_largest_pct", result["share"] * 100)
        figure(f"gamma_rms_{node}", rms[node])
        figure(f"gamma_dc_{node}", gamma_dc(phases, result["values"]))
        figure(f"gamma_peak_{node}", float(np.max(np.abs(result["values"]))))
        figure(f"sizes_differ_{node}_pct", result["difference"] * 100)
        figure(f"drift_{node}_pct", result["drift"] * 100)
    figure("gamma_rms_sp_modulated", effective)
    figure("modulation_rms", float(np.sqrt(np.mean(modulation ** 2))))
    figure("s_tank_side_a2hz", tank_side)
    figure("s_core_sp_a2hz", sides.core[0])
    figure("s_core_sn_a2hz", sides.core[1])
    figure("s_tail_sp_a2hz", sides.tail[0])
    figure("s_tail_sn_a2hz", sides.tail[1])
    for name, value in terms.items():
        figure(f"isf_{name}_dbc", dbc(value))
    figure("f_model_mhz", tank_model["f_model"] / 1e6, 6)
    figure("q_load", tank_model["quality"])
    figure("ps_dbm", 10 * math.log10(tank_model["power"] / 1e-3))
    figure("noise_factor_db", 10 * math.log10(tank_model["factor"]))
    figure("leeson_tank_dbc", dbc(tank_model["leeson_tank"]))
    figure("leeson_white_dbc", dbc(tank_model["leeson_white"]))
    figure("isf_against_leeson_db", dbc(terms["white"]) - dbc(tank_model["leeson_white"]))
    figure("failed_points", len(failures))
    figure("runs", env.runs)
    if failures:
        raise MeasurementError(f"{len(failures)} of {len(NODES) * PHASES} points failed: " + "; ".join(failures))


if __name__ == "__main__":
    run("isf", main)
