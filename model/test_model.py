import math
import sys
import tempfile
from pathlib import Path

import numpy as np

from model import decks, hitrate, spice, terms


def expect_failure(action, error=spice.SimulationError):
    try:
        action()
    except error:
        return
    raise AssertionError(f"{action} did not fail")


def test_gain_and_step():
    gain = terms.gain_at_edge(0.366, 0.300, 3000)
    assert abs(gain - 22e-6) < 1e-12
    assert abs(terms.threshold_step(1200, gain) - 26.4e-3) < 1e-9
    assert abs(terms.threshold_step(1200, gain, c1=30e-15, c2=60e-15) - 13.2e-3) < 1e-9
    assert terms.gain_at_edge(0.300, 0.366, 3000) < 0


def test_offset_sign():
    assert terms.offset_residue(1448, 1200) == 248
    assert terms.hit_point(1200, -300) == 900


def test_white_noise_after_double_sampling():
    # 4 sin^2 averages to 2, so 1 uV/rtHz flat to 1 GHz gives sqrt(2e-3) V
    frequency = np.linspace(0, 1e9, 400001)
    density = np.full_like(frequency, 1e-6)
    enc = terms.csa_noise_e(frequency, density, 22e-6)
    assert abs(enc - math.sqrt(2e-3) / 22e-6) / enc < 0.01
    ktc = terms.ktc_noise_e(frequency, density, 10e-6)
    assert abs(ktc - math.sqrt(1e-3) / 10e-6) / ktc < 1e-6
    assert abs(terms.total_noise_e(30, 40) - 50) < 1e-12


def test_scurve():
    assert abs(terms.hit_probability(1500, 1500, 100) - 0.5) < 1e-12
    assert abs(terms.hit_probability(1600, 1500, 100) - 0.841345) < 1e-5
    assert abs(terms.hit_probability(1300, 1500, 100) - 0.022750) < 1e-5
    assert abs(terms.mean_code(10000, (1200, 3000, 6000), (100, 100, 100)) - 3) < 1e-9


def test_code():
    points = (1200, 3000, 6000)
    zero = np.zeros(4)
    codes = terms.code(np.array([800, 1600, 3600, 7000]), points, zero, [zero] * 3)
    assert list(codes) == [0, 1, 2, 3]
    rng = np.random.default_rng(1)
    probabilities = terms.code_probabilities(np.array([2000.0]), points, 100, (50, 50, 50), rng)
    assert abs(probabilities.sum() - 1) < 1e-12 and probabilities[0, 1] > 0.99


def test_worst_in_both_orders():
    assert terms.hit_point_error([1000, 2000, 4000], [1100, 1950, 4010]) == 100
    assert terms.hit_point_error([1100, 1950, 4010], [1000, 2000, 4000]) == 100
    assert terms.hit_point_error([1000, 2000, 4000], [1010, 2150, 4000]) == 150
    assert terms.hit_point_error([1010, 2150, 4000], [1000, 2000, 4000]) == 150
    expect_failure(lambda: terms.hit_point_error([1000], [1000, 2000]), ValueError)


def test_bound_of_the_error():
    # middles 100 e apart, brackets of 4 and 6 e: at most 105 e apart
    assert abs(terms.hit_point_error_bound([1000, 3000], [4, 2], [1100, 3010], [6, 2]) - 105) < 1e-12
    assert abs(terms.hit_point_error_bound([1100, 3010], [6, 2], [1000, 3000], [4, 2]) - 105) < 1e-12
    assert abs(terms.hit_point_error_bound([1000, 3000], [4, 2], [1010, 3150], [6, 40]) - 171) < 1e-12
    expect_failure(lambda: terms.hit_point_error_bound([1000], [4, 2], [1100], [6]), ValueError)
    expect_failure(lambda: terms.hit_point_error_bound([1000], [-4], [1100], [6]), ValueError)


def test_halvings():
    assert decks.halvings(3000, 9000, 3) == 11
    assert decks.halvings(600, 1800, 3) == 9
    assert decks.halvings(600, 1800, 1200) == 0
    expect_failure(lambda: decks.halvings(1800, 600, 3), ValueError)
    expect_failure(lambda: decks.halvings(600, 1800, 0), ValueError)


def known_point_deck(point_e):
    """a source that reads 1.8 V above a known charge, searched by the bench's own bisection"""
    def run(charge):
        return [f"alterparam charge = $&{charge}", "reset", "op", "let qlevel = v(q)"]

    steps = decks.halvings(3000, 9000, 3)
    lines = decks.SEARCH_VECTORS + decks.bisection("point", 3000, 9000, steps, run, "qlevel gt 0.9")
    return "\n".join(["bisection about a known point", ".param charge = 0",
                      f"vq q 0 {{charge > {point_e} ? 1.8 : 0}}", "rq q 0 1k",
                      ".control", "set noaskquit", *lines, ".endc", ".end"]) + "\n"


def test_bisection_finds_a_known_point():
    with tempfile.TemporaryDirectory() as directory:
        log = spice.run(known_point_deck(4321.7), "known", directory)
    values = spice.figures(log, ["point_e", "point_bracket_e"])
    # echo prints six digits
    assert abs(values["point_bracket_e"] - 6000 / 2 ** 11) < 1e-4
    assert abs(values["point_e"] - 4321.7) <= values["point_bracket_e"] / 2


def test_bisection_fails_outside_its_bracket():
    for point in (2500, 9500):
        with tempfile.TemporaryDirectory() as directory:
            expect_failure(lambda: spice.run(known_point_deck(point), "outside", directory))


def test_mismatch_sigma():
    assert abs(terms.mismatch_sigma([1100, 1300], 1200) - 100) < 1e-12
    expect_failure(lambda: terms.mismatch_sigma([1100], 1200), ValueError)


def test_log_parsing():
    log = "point1_e = 1523.44\ngate_per_e1 = 9.7e-06\n"
    assert spice.figures(log, ["point1_e"]) == {"point1_e": 1523.44}
    expect_failure(lambda: spice.figures(log, ["point2_e"]))
    expect_failure(lambda: spice.figures("point1_e = nan\n", ["point1_e"]))
    expect_failure(lambda: spice.figures("point1_e = 15x3\n", ["point1_e"]))
    expect_failure(lambda: spice.check_log("Error: RHS \"(a - b)/3\" invalid\n"))
    expect_failure(lambda: spice.check_log("search failed: comparator 1 fires at 600 e\n"))
    spice.check_log("Warning: Source conductance reset to 1.0e3 mho.\n")
    with tempfile.TemporaryDirectory() as directory:
        expect_failure(lambda: spice.read_columns(Path(directory) / "out_0.txt"))
        (Path(directory) / "short.txt").write_text("0 0.7\n")
        expect_failure(lambda: spice.read_columns(Path(directory) / "short.txt"))


def test_decimation():
    times = np.linspace(0, 10, 1001)
    curve = np.where(times < 5, 0.0, times - 5)
    keep = decks.decimate(times, curve, 1e-9)
    assert keep[0] == 0 and keep[-1] == len(times) - 1
    assert len(keep) <= 4
    assert np.max(np.abs(np.interp(times, times[keep], curve[keep]) - curve)) < 1e-9


def test_hit_rate():
    # one cycle drains 0.5 nA * 25 ns = 78.0 e
    assert abs(hitrate.drain_per_cycle_e(0.5e-9) - 78.03) < 0.01
    left, peak = hitrate.workload(np.array([3000.0, 0, 0, 0]))
    assert peak[0] == 3000 and 2900 < left[1] < 3000 and left[2] < left[1]
    slow = hitrate.sustained_rate_hz(cycles=20000)
    assert 0 < slow < 1 / hitrate.CYCLE_S


def main():
    tests = [value for name, value in sorted(globals().items()) if name.startswith("test_")]
    failed = 0
    for test in tests:
        try:
            test()
        except Exception as failure:
            failed += 1
            print(f"FAIL {test.__name__}: {failure!r}")
    print(f"{len(tests) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
