import json
import sys

import numpy as np

from model import terms

CYCLE_S = 25e-9
DISCHARGE_A = 0.5e-9
LEAK_RANGE_A = 10e-9
LEAK_TIME_S = 10e-6
# out may rise 360 mV above its baseline, 13440 e at 26.7 mV/ke
RANGE_E = 13440.0
OVERFLOW_LIMIT = 1e-3
# the discharge already runs after a lone hit, so only the 2 ns between the clock fall and the
# hit are lost when an earlier hit is still draining
EARLY_DROOP_S = 2e-9
SEED = 1


def drain_per_cycle_e(current_a):
    return current_a * CYCLE_S / terms.ELECTRON


def workload(charges_e, sensor_leak_a=0.0):
    """charge left on Cf above the baseline at the start of each cycle, and the peak after each hit"""
    discharge = drain_per_cycle_e(DISCHARGE_A)
    loop_limit = drain_per_cycle_e(max(LEAK_RANGE_A - sensor_leak_a, 0.0))
    follow = CYCLE_S / LEAK_TIME_S
    left = np.zeros(len(charges_e))
    peak = np.zeros(len(charges_e))
    stored = 0.0
    loop = 0.0
    for n, charge in enumerate(charges_e):
        left[n] = stored
        stored += charge
        peak[n] = stored
        # the leak loop follows the mean hit current within its range
        loop = min(loop + (charge - loop) * follow, loop_limit)
        stored = max(stored - discharge - loop, 0.0)
    return left, peak


def hit_train(rate_hz, cycles, rng, spectrum):
    hits = rng.random(cycles) < rate_hz * CYCLE_S
    return np.where(hits, spectrum(rng, cycles), 0.0)


def sustained_rate_hz(mean_charge_e=3000.0, cycles=200000, sensor_leak_a=0.0):
    def in_range(rate):
        rng = np.random.default_rng(SEED)
        charges = hit_train(rate, cycles, rng, lambda r, n: np.full(n, mean_charge_e))
        hits = charges > 0
        overflows = np.count_nonzero(workload(charges, sensor_leak_a)[1][hits] > RANGE_E)
        return overflows <= OVERFLOW_LIMIT * max(np.count_nonzero(hits), 1)

    low, high = 0.0, 1 / CYCLE_S
    for _ in range(30):
        middle = (low + high) / 2
        low, high = (middle, high) if in_range(middle) else (low, middle)
    return low


def flat_spectrum(rng, size, top_e=10000.0):
    return rng.uniform(0.0, top_e, size)


def code_error_rate(occupancy, points_e, csa_e, ktc_e, cycles=100000):
    rng = np.random.default_rng(SEED)
    charges = hit_train(occupancy / CYCLE_S, cycles, rng, flat_spectrum)
    left, _ = workload(charges)
    hit = charges > 0

    # the same noise draw for the hit in this pixel and alone in an empty one
    csa = rng.normal(0, csa_e, cycles)
    ktc = [rng.normal(0, sigma, cycles) for sigma in ktc_e]
    alone = terms.code(charges, points_e, csa, ktc)
    droop = np.where(left > 0, drain_per_cycle_e(DISCHARGE_A) * EARLY_DROOP_S / CYCLE_S, 0.0)
    seen = np.minimum(charges - droop, RANGE_E - left)
    busy = terms.code(seen, points_e, csa, ktc)
    errors = np.count_nonzero(hit & (busy != alone))
    return errors / max(np.count_nonzero(hit), 1), int(np.count_nonzero(hit))


def main(path):
    parameters = json.loads(open(path).read())
    points = parameters["model_points_e"]
    rate = sustained_rate_hz()
    discharge_only = DISCHARGE_A / (3000 * terms.ELECTRON)
    print(f"discharge_only_rate_mhz = {discharge_only / 1e6:.4g}")
    print(f"sustained_rate_mhz = {rate / 1e6:.4g}")
    for occupancy in (0.01, 0.02, 0.05):
        rate_of_errors, hits = code_error_rate(occupancy, points, parameters["enc_csa_e"], parameters["enc_ktc_e"])
        print(f"code_error_rate_{int(occupancy * 100)}pct = {rate_of_errors:.3g} ({hits} hits)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
