"""Shifted sphere in four variables, for the swarm's command line."""

from nartune.swarm import Variable

CENTRE = {"width": 1.0, "length": -2.0, "current": 0.5, "capacitance": 3.0}
VARIABLES = [Variable(name, -5.0, 5.0) for name in CENTRE]


def evaluate(candidates):
    return [sum((candidate[name] - centre) ** 2 for name, centre in CENTRE.items())
            for candidate in candidates]
