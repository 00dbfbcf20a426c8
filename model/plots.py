import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from model import terms

SEED = 1
MATRIX = (8, 4)


def scurves(parameters, path):
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    charge = np.linspace(0, 8000, 801)
    for k, (point, ktc) in enumerate(zip(parameters["model_points_e"], parameters["enc_ktc_e"])):
        noise = terms.total_noise_e(parameters["enc_csa_e"], ktc)
        axes.plot(charge, terms.hit_probability(charge, point, noise),
                  label=f"comparator {k + 1}, 50 % at {point:.0f} e, {noise:.0f} e rms")
        axes.axvline(terms.THRESHOLDS_E[k], color="0.7", linewidth=0.8, linestyle=":")
    axes.set_xlabel("charge (e)")
    axes.set_ylabel("hit probability")
    axes.set_title("Model s-curves at tt (dotted: thresholds)", fontsize=10)
    axes.legend(fontsize=8, loc="lower right")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def code_map(parameters, path):
    rng = np.random.default_rng(SEED)
    charge = np.linspace(0, 13440, 673)
    probabilities = terms.code_probabilities(charge, parameters["model_points_e"],
                                             parameters["enc_csa_e"], parameters["enc_ktc_e"], rng)
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for code in range(probabilities.shape[1]):
        axes.plot(charge, probabilities[:, code], label=f"code {code}")
    axes.plot(charge, np.searchsorted(terms.THRESHOLDS_E, charge) / 3, color="0.5",
              linewidth=0.8, linestyle="--", label="ideal code / 3")
    axes.set_xlabel("charge (e)")
    axes.set_ylabel("probability of the code")
    axes.set_title("Model code against charge at tt", fontsize=10)
    axes.legend(fontsize=8, loc="center right")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def matrix_spread(parameters, path):
    rng = np.random.default_rng(SEED)
    pixels = MATRIX[0] * MATRIX[1]
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for k, (point, sigma) in enumerate(zip(parameters["model_points_e"], parameters["sigmas_e"])):
        points = rng.normal(point, sigma, pixels)
        axes.hist(points, bins=12, alpha=0.7,
                  label=f"comparator {k + 1}: mean {points.mean():.0f} e, rms {points.std():.0f} e")
    axes.set_xlabel("50 % point (e)")
    axes.set_ylabel("pixels")
    axes.set_title(f"50 % points of an {MATRIX[0]} by {MATRIX[1]} matrix, model at tt", fontsize=10)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(parameters_path, directory):
    parameters = json.loads(Path(parameters_path).read_text())
    directory = Path(directory)
    scurves(parameters, directory / "model_scurves.png")
    code_map(parameters, directory / "model_code_map.png")
    matrix_spread(parameters, directory / "model_matrix_spread.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1], sys.argv[2]))
