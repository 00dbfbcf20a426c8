import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from model import decks, spice, terms

MISMATCH_SAMPLES = 4
MISMATCH_HALVINGS = 6
PWL_TOLERANCE_V = 20e-6

# widest last bracket of a 50 % point that the agreement row compares
POINT_BRACKET_E = 3.0

# ngspice runs at once, each on one thread: the channel and the mismatch samples
WORKERS = 3


def front_end(kit, directory):
    log = spice.run(decks.front_end(kit), "front_end", directory)
    names = [f"buf_edge_{q}" for q in decks.REFERENCE_CHARGES_E] + ["out_rest"]
    values = spice.figures(log, names, "front_end.log")
    waves = {q: spice.read_columns(directory / f"out_{q}.txt") for q in decks.REFERENCE_CHARGES_E}
    noise = spice.read_columns(directory / "noise_buf.txt")
    return values, waves, noise


def replay(waves):
    times = waves[0][:, 0]
    base = waves[0][:, 1]
    deltas = [np.interp(times, waves[int(q)][:, 0], waves[int(q)][:, 1]) - base for q in terms.THRESHOLDS_E]
    keep = decks.decimate(times, np.vstack([base] + [1.5 * d for d in deltas]), PWL_TOLERANCE_V)
    return times[keep], base[keep], [d[keep] for d in deltas]


def row_search():
    """bracket ends and halvings of the searches whose points the agreement row compares"""
    low = [0.5 * q for q in terms.THRESHOLDS_E]
    high = [1.5 * q for q in terms.THRESHOLDS_E]
    return low, high, [decks.halvings(a, b, POINT_BRACKET_E) for a, b in zip(low, high)]


def comparators(kit, directory, waveform, steps_v, low_e, high_e, halvings, nominal, seed=None):
    control = decks.comparator_search(steps_v, low_e, high_e, halvings, nominal)
    if seed is not None:
        control = "alterparam mc_mm_switch = 1\n" + control
    name = "comparators" if seed is None else f"comparators_seed{seed}"
    if seed is not None:
        kit = spice.kit_header(seed)
    log = spice.run(decks.comparators(kit, *waveform, control), name, directory)
    names = [f"point{k}_{kind}" for k in (1, 2, 3) for kind in ("e", "bracket_e")]
    if nominal:
        names += [f"gate_per_e{k}" for k in (1, 2, 3)]
    values = spice.figures(log, names, f"{name}.log")
    points = [values[f"point{k}_e"] for k in (1, 2, 3)]
    brackets = [values[f"point{k}_bracket_e"] for k in (1, 2, 3)]
    gates = [values[f"gate_per_e{k}"] for k in (1, 2, 3)] if nominal else None
    return points, brackets, gates


def gate_noise(kit, directory, out_rest):
    spice.run(decks.gate_noise(kit, out_rest), "gate_noise", directory)
    return [spice.read_columns(directory / f"noise_gate{k}.txt") for k in (1, 2, 3)]


def channel(kit, directory):
    log = spice.run(decks.channel(kit, *row_search()), "channel", directory)
    names = ["channel_gain_mv_per_ke"]
    names += [f"channel_point{k}_{kind}" for k in (1, 2, 3) for kind in ("e", "bracket_e")]
    values = spice.figures(log, names, "channel.log")
    points = [values[f"channel_point{k}_e"] for k in (1, 2, 3)]
    brackets = [values[f"channel_point{k}_bracket_e"] for k in (1, 2, 3)]
    return values["channel_gain_mv_per_ke"], points, brackets


def build(directory):
    kit = spice.kit_header()
    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return blocks(kit, directory, pool, started)


def blocks(kit, directory, pool, started):
    # the transistors' own points, beside the block runs
    spice.write_init(directory)
    transistors = pool.submit(channel, kit, directory)

    # front end alone
    edges, waves, buf_noise = front_end(kit, directory)
    gain = terms.gain_at_edge(edges["buf_edge_3000"], edges["buf_edge_0"], 3000)
    steps = [terms.threshold_step(q, gain) for q in terms.THRESHOLDS_E]
    csa_e = terms.csa_noise_e(buf_noise[:, 0], buf_noise[:, 1], gain)
    waveform = replay(waves)

    # the front end's figures stand even when a later search fails
    print(f"gain_mv_per_ke = {gain * 1e6:.6g}\nenc_csa_e = {csa_e:.6g}", flush=True)

    # comparators behind the buffer, nominal
    block_points, block_brackets, gate_gains = comparators(kit, directory, waveform, steps, *row_search(), True)
    offsets = [terms.offset_residue(p, q) for p, q in zip(block_points, terms.THRESHOLDS_E)]
    gate_spectra = gate_noise(kit, directory, edges["out_rest"])
    ktc = [terms.ktc_noise_e(s[:, 0], s[:, 1], g) for s, g in zip(gate_spectra, gate_gains)]

    # mismatch samples, fixed seeds
    low = [0.1 * p for p in block_points]
    high = [2 * p for p in block_points]
    halvings = [MISMATCH_HALVINGS] * 3
    runs = [pool.submit(comparators, kit, directory, waveform, steps, low, high, halvings, False, seed=seed)
            for seed in range(1, MISMATCH_SAMPLES + 1)]
    samples = np.array([run.result()[0] for run in runs])
    channel_gain, transistor_points, transistor_brackets = transistors.result()
    sigmas = [terms.mismatch_sigma(samples[:, k], block_points[k]) for k in range(3)]

    model_points = [terms.hit_point(q, d) for q, d in zip(terms.THRESHOLDS_E, offsets)]
    parameters = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "gain_v_per_e": gain,
        "steps_v": steps,
        "offsets_e": offsets,
        "sigmas_e": sigmas,
        "mismatch_samples_e": samples.tolist(),
        "enc_csa_e": csa_e,
        "enc_ktc_e": ktc,
        "gate_v_per_e": gate_gains,
        "model_points_e": model_points,
        "model_brackets_e": block_brackets,
        "transistor_points_e": transistor_points,
        "transistor_brackets_e": transistor_brackets,
        "channel_gain_v_per_e": channel_gain * 1e-6,
        "seconds": time.monotonic() - started,
    }
    (directory / "model.json").write_text(json.dumps(parameters, indent=1))
    return parameters


def report(parameters):
    gain = parameters["gain_v_per_e"]
    model, transistors = parameters["model_points_e"], parameters["transistor_points_e"]
    model_brackets, transistor_brackets = parameters["model_brackets_e"], parameters["transistor_brackets_e"]
    bound = terms.hit_point_error_bound(model, model_brackets, transistors, transistor_brackets)
    lines = [("hit_point_error_e", terms.hit_point_error(model, transistors)),
             ("hit_point_error_bound_e", bound),
             ("channel_gain_mv_per_ke", parameters["channel_gain_v_per_e"] * 1e6)]
    for k in range(3):
        n = k + 1
        ktc = parameters["enc_ktc_e"][k]
        lines += [(f"model_point{n}_e", model[k]),
                  (f"model_point{n}_bracket_e", model_brackets[k]),
                  (f"transistor_point{n}_e", transistors[k]),
                  (f"transistor_point{n}_bracket_e", transistor_brackets[k]),
                  (f"step{n}_mv", parameters["steps_v"][k] * 1e3),
                  (f"offset{n}_e", parameters["offsets_e"][k]),
                  (f"offset{n}_mv", parameters["offsets_e"][k] * gain * 1e3),
                  (f"sigma{n}_e", parameters["sigmas_e"][k]),
                  (f"enc_ktc{n}_e", ktc),
                  (f"noise{n}_e", terms.total_noise_e(parameters["enc_csa_e"], ktc))]
    lines += [("mismatch_samples", len(parameters["mismatch_samples_e"])),
              ("bench_seconds", parameters["seconds"])]
    return "\n".join(f"{name} = {value:.6g}" for name, value in lines)


def main():
    directory = Path(os.environ.get("SIGNOFF_DIR", "build/model")).resolve()
    try:
        parameters = build(directory)
    except (spice.SimulationError, ValueError) as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        return 1
    print(report(parameters))
    return 0


if __name__ == "__main__":
    sys.exit(main())
