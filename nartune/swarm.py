"""Particle swarm search for the sizing of the VCO."""

import argparse
import importlib
import importlib.util
import json
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

INERTIA = 0.8
COGNITIVE = 2.0
SOCIAL = 2.0
VELOCITY_LIMIT = 0.1


@dataclass
class Variable:
    """One sized quantity. A log variable is searched evenly in its logarithm."""
    name: str
    low: float
    high: float
    log: bool = False

    def __post_init__(self):
        if not self.low < self.high:
            raise ValueError(f"variable {self.name}: low {self.low:g} is not below high {self.high:g}")
        if self.log and self.low <= 0:
            raise ValueError(f"variable {self.name}: a log range must be positive")

    def physical(self, unit):
        if self.log:
            return self.low * (self.high / self.low) ** unit
        return self.low + unit * (self.high - self.low)

    def normalised(self, value):
        if self.log:
            return math.log(value / self.low) / math.log(self.high / self.low)
        return (value - self.low) / (self.high - self.low)


@dataclass
class Result:
    best: dict
    best_cost: float
    best_unit: np.ndarray
    evaluated: list = field(default_factory=list)
    positions: list = field(default_factory=list)
    best_costs: list = field(default_factory=list)

    def leaders(self, count=5, radius=0.05):
        """The best distinct candidates, at least `radius` apart in normalised space."""
        chosen = []
        for unit, cost, values in sorted(self.evaluated, key=lambda entry: entry[1]):
            if not math.isfinite(cost):
                break
            if all(np.linalg.norm(unit - other[0]) >= radius for other in chosen):
                chosen.append((unit, cost, values))
            if len(chosen) == count:
                break
        return [(values, cost) for unit, cost, values in chosen]


def to_physical(variables, unit):
    return {variable.name: float(variable.physical(x)) for variable, x in zip(variables, unit)}


def search(variables, evaluate, particles=20, iterations=40, seed=1, tunnel=(),
           tunnel_radius=0.05, tunnel_penalty=1e3, report=None):
    """Minimise a cost over the variables and return a Result.

    `evaluate` takes a list of candidates (dicts of physical values, name to value) and
    returns one cost for each, so that it can run them in parallel. A cost that is NaN
    or infinite counts as worse than any finite cost. Candidates within `tunnel_radius`
    (normalised, Euclidean) of a point in `tunnel` (dicts of physical values) are
    charged `tunnel_penalty` on top of their cost. `report(iteration, best_cost)` is
    called after each iteration if given.
    """
    variables = list(variables)
    dimensions = len(variables)
    if dimensions == 0:
        raise ValueError("no variables to search")
    if particles < 2 or iterations < 1:
        raise ValueError("need at least 2 particles and 1 iteration")

    tunnel_units = np.array([[variable.normalised(point[variable.name]) for variable in variables]
                             for point in tunnel]).reshape(-1, dimensions)
    generator = np.random.default_rng(seed)
    result = Result(best={}, best_cost=math.inf, best_unit=np.zeros(dimensions))

    def cost_of(units):
        candidates = [to_physical(variables, unit) for unit in units]
        costs = list(evaluate(candidates))
        if len(costs) != len(candidates):
            raise ValueError(f"evaluate returned {len(costs)} costs for {len(candidates)} candidates")

        costs = np.array([float(cost) for cost in costs])
        costs[~np.isfinite(costs)] = math.inf
        for index, unit in enumerate(units):
            if tunnel_units.size and np.min(np.linalg.norm(tunnel_units - unit, axis=1)) < tunnel_radius:
                costs[index] += tunnel_penalty
        result.evaluated.extend((unit.copy(), cost, candidate)
                                for unit, cost, candidate in zip(units, costs, candidates))
        return costs

    # start
    position = generator.random((particles, dimensions))
    velocity = generator.uniform(-VELOCITY_LIMIT, VELOCITY_LIMIT, (particles, dimensions))
    cost = cost_of(position)
    personal_best = position.copy()
    personal_cost = cost.copy()
    leader = int(np.argmin(personal_cost))
    result.positions.append(position.copy())

    # iterate
    for iteration in range(iterations):
        global_best = personal_best[leader]
        cognitive = COGNITIVE * generator.random((particles, dimensions)) * (personal_best - position)
        social = SOCIAL * generator.random((particles, dimensions)) * (global_best - position)
        velocity = np.clip(INERTIA * velocity + cognitive + social, -VELOCITY_LIMIT, VELOCITY_LIMIT)
        position = np.clip(position + velocity, 0.0, 1.0)

        cost = cost_of(position)
        improved = cost < personal_cost
        personal_best[improved] = position[improved]
        personal_cost[improved] = cost[improved]
        leader = int(np.argmin(personal_cost))

        result.positions.append(position.copy())
        result.best_costs.append(float(personal_cost[leader]))
        if report is not None:
            report(iteration, float(personal_cost[leader]))

    result.best_unit = personal_best[leader].copy()
    result.best = to_physical(variables, result.best_unit)
    result.best_cost = float(personal_cost[leader])
    return result


def load_problem(name):
    """A problem is a module (dotted name or .py file) with VARIABLES and evaluate()."""
    if name.endswith(".py"):
        path = Path(name)
        if not path.is_file():
            raise ValueError(f"problem file {path} not found")
        spec = importlib.util.spec_from_file_location(path.stem, path)
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
    else:
        module = importlib.import_module(name)

    for attribute in ("VARIABLES", "evaluate"):
        if not hasattr(module, attribute):
            raise ValueError(f"problem {name} has no {attribute}")
    return module


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m nartune.swarm",
        description="Particle swarm sizing search (inertia 0.8, c1 = c2 = 2, velocity limit 0.1).")
    parser.add_argument("--problem", required=True,
                        help="module or .py file defining VARIABLES and evaluate(candidates)")
    parser.add_argument("--particles", type=int, default=20)
    parser.add_argument("--iterations", type=int, default=40)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--tunnel", type=Path,
                        help="JSON list of candidates (name to value) for this run to avoid")
    parser.add_argument("--tunnel-radius", type=float, default=0.05)
    parser.add_argument("--tunnel-penalty", type=float, default=1e3)
    parser.add_argument("--leaders", type=int, default=5, help="distinct best candidates to write")
    parser.add_argument("--output", type=Path, help="JSON file for the result (default: stdout)")
    arguments = parser.parse_args(argv)

    problem = load_problem(arguments.problem)
    tunnel = json.loads(arguments.tunnel.read_text()) if arguments.tunnel else []

    result = search(problem.VARIABLES, problem.evaluate, particles=arguments.particles,
                    iterations=arguments.iterations, seed=arguments.seed, tunnel=tunnel,
                    tunnel_radius=arguments.tunnel_radius, tunnel_penalty=arguments.tunnel_penalty,
                    report=lambda iteration, cost: print(f"iteration {iteration + 1}: best cost {cost:.6g}",
                                                         file=sys.stderr))

    summary = {
        "seed": arguments.seed,
        "particles": arguments.particles,
        "iterations": arguments.iterations,
        "best": result.best,
        "best_cost": result.best_cost,
        "leaders": [{"values": values, "cost": cost} for values, cost in result.leaders(arguments.leaders)],
    }
    text = json.dumps(summary, indent=2)
    if arguments.output:
        arguments.output.write_text(text + "\n")
    else:
        print(text)
    return 0 if math.isfinite(result.best_cost) else 1


if __name__ == "__main__":
    sys.exit(main())
