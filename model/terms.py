import math

import numpy as np

ELECTRON = 1.602e-19
THRESHOLDS_E = (1200.0, 3000.0, 6000.0)
DOUBLE_SAMPLING_S = 12.5e-9


# S_buf = (V_buf(Q) - V_buf(0)) / Q, at the sampling edge
def gain_at_edge(buf_charged_v, buf_empty_v, charge_e):
    return (buf_charged_v - buf_empty_v) / charge_e


# V_step = Q_thr * S_buf * C1/C2
def threshold_step(threshold_e, gain_v_per_e, c1=1.0, c2=1.0):
    return threshold_e * gain_v_per_e * c1 / c2


# dQ = Q50 - Q_thr, the comparator's mean 50 % point shift after auto-zero
def offset_residue(point_e, threshold_e):
    return point_e - threshold_e


# sigma = rms(Q50_sample - Q50_nominal)
def mismatch_sigma(sample_points_e, nominal_point_e):
    shifts = np.asarray(sample_points_e, dtype=float) - nominal_point_e
    if shifts.size < 2:
        raise ValueError("a mismatch sigma needs at least two samples")
    return float(np.sqrt(np.mean(shifts ** 2)))


# v^2 = integral of S_v(f) df
def integrated_power(frequency, density_v_per_rthz, weight=None):
    power = np.asarray(density_v_per_rthz, dtype=float) ** 2
    if weight is not None:
        power = power * weight
    frequency = np.asarray(frequency, dtype=float)
    return float(np.sum(np.diff(frequency) * (power[1:] + power[:-1]) / 2))


# |H(f)|^2 = 4 sin^2(pi f T), buf sampled at the end of the auto-zero and at the edge
def double_sampling_weight(frequency, interval_s=DOUBLE_SAMPLING_S):
    return 4 * np.sin(np.pi * np.asarray(frequency, dtype=float) * interval_s) ** 2


# ENC_csa = sqrt(integral S_buf(f) 4 sin^2(pi f T) df) / S_buf
def csa_noise_e(frequency, density, gain_v_per_e, interval_s=DOUBLE_SAMPLING_S):
    weight = double_sampling_weight(frequency, interval_s)
    return math.sqrt(integrated_power(frequency, density, weight)) / gain_v_per_e


# ENC_ktc = sqrt(integral S_gate(f) df) / (dV_gate/dQ), frozen when S1 opens
def ktc_noise_e(frequency, density, gate_v_per_e):
    return math.sqrt(integrated_power(frequency, density)) / gate_v_per_e


# sigma_n = sqrt(ENC_csa^2 + ENC_ktc^2)
def total_noise_e(csa_e, ktc_e):
    return math.hypot(csa_e, ktc_e)


# Q50 = Q_thr + dQ
def hit_point(threshold_e, offset_e):
    return threshold_e + offset_e


# P_hit(Q) = Phi((Q - Q50) / sigma_n)
def hit_probability(charge_e, point_e, noise_e):
    z = (np.asarray(charge_e, dtype=float) - point_e) / (noise_e * math.sqrt(2))
    return 0.5 * (1 + np.vectorize(math.erf)(z))


# <code(Q)> = sum_k P_hit,k(Q)
def mean_code(charge_e, points_e, noises_e):
    return sum(hit_probability(charge_e, point, noise) for point, noise in zip(points_e, noises_e))


# P(code = n | Q), with the CSA noise common to the three comparators and kT/C their own
def code_probabilities(charge_e, points_e, csa_e, ktc_e, rng, draws=4000):
    charge = np.asarray(charge_e, dtype=float)[:, None]
    common = rng.normal(0, csa_e, size=(1, draws))
    codes = np.zeros((charge.shape[0], draws), dtype=int)
    for point, ktc in zip(points_e, ktc_e):
        own = rng.normal(0, ktc, size=(1, draws))
        codes += (charge + common + own > point).astype(int)
    return np.stack([(codes == n).mean(axis=1) for n in range(len(points_e) + 1)], axis=1)


# code = sum_k [Q + n_csa + n_k > Q50_k]
def code(charge_e, points_e, csa_noise_e, ktc_noises_e):
    charge = np.asarray(charge_e, dtype=float) + csa_noise_e
    return sum((charge + noise > point).astype(int) for point, noise in zip(points_e, ktc_noises_e))


# error = max_k |Q50_model,k - Q50_transistors,k|
def hit_point_error(model_points_e, transistor_points_e):
    if len(model_points_e) != len(transistor_points_e) or not len(model_points_e):
        raise ValueError("the model and the transistors need the same thresholds")
    return max(abs(m - t) for m, t in zip(model_points_e, transistor_points_e))


# bound = max_k (|Q50_model,k - Q50_transistors,k| + (w_model,k + w_transistors,k) / 2), w the bisection brackets
def hit_point_error_bound(model_points_e, model_brackets_e, transistor_points_e, transistor_brackets_e):
    sizes = {len(model_points_e), len(model_brackets_e), len(transistor_points_e), len(transistor_brackets_e)}
    if len(sizes) != 1 or not len(model_points_e):
        raise ValueError("the model and the transistors need a point and a bracket at every threshold")
    if min(list(model_brackets_e) + list(transistor_brackets_e)) < 0:
        raise ValueError("a bisection bracket cannot be negative")
    return max(abs(m - t) + (wm + wt) / 2
               for m, wm, t, wt in zip(model_points_e, model_brackets_e, transistor_points_e, transistor_brackets_e))
