import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from nartune import swarm
from nartune.swarm import Variable

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent

CENTRE = np.array([1.0, -2.0, 0.5, 3.0])
SPHERE_VARIABLES = [Variable(f"x{index}", -5.0, 5.0) for index in range(4)]
ROSENBROCK_VARIABLES = [Variable("x", -2.0, 2.0), Variable("y", -2.0, 2.0)]


def sphere(candidates):
    return [float(np.sum((np.array([candidate[f"x{index}"] for index in range(4)]) - CENTRE) ** 2))
            for candidate in candidates]


def rosenbrock(candidates):
    return [(1 - point["x"]) ** 2 + 100 * (point["y"] - point["x"] ** 2) ** 2 for point in candidates]


def as_array(best, names):
    return np.array([best[name] for name in names])


def test_finds_shifted_sphere():
    result = swarm.search(SPHERE_VARIABLES, sphere, particles=30, iterations=200, seed=1)
    assert np.max(np.abs(as_array(result.best, ["x0", "x1", "x2", "x3"]) - CENTRE)) < 0.01
    assert result.best_cost < 1e-3


def test_finds_rosenbrock_minimum():
    result = swarm.search(ROSENBROCK_VARIABLES, rosenbrock, particles=30, iterations=300, seed=1)
    assert np.max(np.abs(as_array(result.best, ["x", "y"]) - 1.0)) < 0.02
    assert result.best_cost < 1e-3


def test_same_seed_same_result():
    first = swarm.search(ROSENBROCK_VARIABLES, rosenbrock, particles=10, iterations=20, seed=7)
    second = swarm.search(ROSENBROCK_VARIABLES, rosenbrock, particles=10, iterations=20, seed=7)
    other = swarm.search(ROSENBROCK_VARIABLES, rosenbrock, particles=10, iterations=20, seed=8)
    assert first.best == second.best
    assert all(np.array_equal(a, b) for a, b in zip(first.positions, second.positions))
    assert first.best != other.best


def test_steps_are_clamped_and_positions_bounded():
    # a steep cost at a corner pulls hard, so the clamp is exercised
    def corner(candidates):
        return [1e6 * ((point["x"] - 2.0) ** 2 + (point["y"] + 2.0) ** 2) for point in candidates]

    result = swarm.search(ROSENBROCK_VARIABLES, corner, particles=12, iterations=30, seed=3)
    positions = np.array(result.positions)
    steps = np.abs(np.diff(positions, axis=0))
    assert positions.min() >= 0.0 and positions.max() <= 1.0
    assert steps.max() <= swarm.VELOCITY_LIMIT + 1e-12
    assert steps.max() > 0.09
    assert result.best == pytest.approx({"x": 2.0, "y": -2.0}, abs=1e-3)


def test_whole_swarm_goes_to_evaluate_at_once():
    sizes = []

    def counting(candidates):
        sizes.append(len(candidates))
        return sphere(candidates)

    swarm.search(SPHERE_VARIABLES, counting, particles=9, iterations=4, seed=1)
    assert sizes == [9] * 5


def test_tunnel_keeps_second_run_away():
    tunnel = [dict(zip(["x0", "x1", "x2", "x3"], CENTRE))]
    result = swarm.search(SPHERE_VARIABLES, sphere, particles=30, iterations=200, seed=1,
                          tunnel=tunnel, tunnel_radius=0.05, tunnel_penalty=1e3)
    distance = np.linalg.norm((as_array(result.best, ["x0", "x1", "x2", "x3"]) - CENTRE) / 10.0)
    assert distance >= 0.05
    # the nearest point outside the tunnel costs (0.05 * 10) ** 2
    assert 0.25 <= result.best_cost < 0.3


def test_failed_candidates_never_lead():
    def half_broken(candidates):
        return [math.nan if candidate["x"] > 0 else cost
                for candidate, cost in zip(candidates, rosenbrock(candidates))]

    result = swarm.search(ROSENBROCK_VARIABLES, half_broken, particles=10, iterations=20, seed=2)
    assert result.best["x"] <= 0
    assert math.isfinite(result.best_cost)


def test_wrong_cost_count_raises():
    with pytest.raises(ValueError, match="returned 1 costs for 5"):
        swarm.search(ROSENBROCK_VARIABLES, lambda candidates: [0.0], particles=5, iterations=2)


def test_bad_variable_raises():
    with pytest.raises(ValueError, match="not below"):
        Variable("width", 5.0, 1.0)
    with pytest.raises(ValueError, match="positive"):
        Variable("width", 0.0, 1.0, log=True)


def test_log_variable_maps_evenly():
    width = Variable("width", 1e-6, 100e-6, log=True)
    assert width.physical(0.5) == pytest.approx(10e-6)
    assert width.normalised(10e-6) == pytest.approx(0.5)


def test_leaders_are_distinct():
    result = swarm.search(SPHERE_VARIABLES, sphere, particles=20, iterations=50, seed=1)
    leaders = result.leaders(count=5, radius=0.05)
    assert len(leaders) == 5
    assert leaders[0][1] == pytest.approx(result.best_cost)
    units = [np.array([SPHERE_VARIABLES[index].normalised(values[f"x{index}"]) for index in range(4)])
             for values, cost in leaders]
    for first in range(5):
        for second in range(first + 1, 5):
            assert np.linalg.norm(units[first] - units[second]) >= 0.05


def test_command_line(tmp_path):
    usage = subprocess.run([sys.executable, "-m", "nartune.swarm", "--help"], cwd=ROOT,
                           capture_output=True, text=True)
    assert usage.returncode == 0 and "--problem" in usage.stdout

    output = tmp_path / "swarm_result.json"
    run = subprocess.run([sys.executable, "-m", "nartune.swarm", "--problem",
                          str(CASES / "swarm_sphere_problem.py"), "--particles", "20",
                          "--iterations", "100", "--output", str(output)],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    summary = json.loads(output.read_text())
    assert summary["best"] == pytest.approx({"width": 1.0, "length": -2.0, "current": 0.5,
                                             "capacitance": 3.0}, abs=0.05)
    assert len(summary["leaders"]) == 5


def test_command_line_missing_problem_fails(tmp_path):
    run = subprocess.run([sys.executable, "-m", "nartune.swarm", "--problem", str(tmp_path / "swarm_none.py")],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0
    assert "not found" in run.stderr
