"""Moments and reduced models of RC networks"""

import math
from dataclasses import dataclass, field

import numpy as np

from .. import FlowError

ROUND_OFF = 1e-9     # a near capacitance this far below zero, relative to y1, is round-off
DRIVER = "<driver>"


@dataclass
class Network:
    """A net's resistors and grounded capacitors, the driver terminals that make its driving point, and the
    load pins with the node each sits on."""

    name: str
    resistors: list                                   # (node, node, ohms)
    capacitance: dict                                 # node -> farads
    drivers: list
    loads: dict = field(default_factory=dict)         # pin -> node


@dataclass
class Reduced:
    name: str
    y1: float
    y2: float
    y3: float
    c_near: float
    resistance: float
    c_far: float
    elmore: dict       # pin -> seconds
    d2m: dict          # pin -> seconds

    @property
    def total(self) -> float:
        return self.c_near + self.c_far


def pi_model(y1: float, y2: float, y3: float, net: str) -> tuple[float, float, float]:
    """Return (c_near, resistance, c_far) from the driving-point admittance moments (O'Brien and Savarino)."""
    values = (y1, y2, y3)
    if not all(math.isfinite(value) for value in values):
        raise FlowError(f"net {net}: admittance moments y1 {y1!r}, y2 {y2!r}, y3 {y3!r} are not all finite")
    if y2 == 0 and y3 == 0:
        return y1, 0.0, 0.0
    if not (y1 > 0 and y2 < 0 and y3 > 0):
        raise FlowError(f"net {net}: admittance moments y1 {y1:.6g}, y2 {y2:.6g}, y3 {y3:.6g} do not have the signs "
                        f"of a network of positive elements")
    c_far = y2 * y2 / y3
    c_near = y1 - c_far
    resistance = -y3 * y3 / y2 ** 3

    # Set round-off below zero to zero; anything larger is a broken network
    if c_near < 0:
        if c_near >= -ROUND_OFF * y1:
            c_near = 0.0
        else:
            raise FlowError(f"net {net}: the pi model's near capacitance is {c_near:.6g} F, below zero by more than "
                            f"round-off (y1 {y1:.6g} F)")
    if not (math.isfinite(c_near) and math.isfinite(c_far) and math.isfinite(resistance) and resistance > 0):
        raise FlowError(f"net {net}: pi model c_near {c_near!r}, R {resistance!r}, c_far {c_far!r}")
    return c_near, resistance, c_far


def reduce_network(network: Network, pins: dict | None = None) -> Reduced:
    """Return the moments, pi model, Elmore delay and D2M of a net, with the load pins' capacitances (pin ->
    farads) added at their nodes."""
    import scipy.sparse as sparse
    from scipy.sparse.csgraph import connected_components
    from scipy.sparse.linalg import splu

    name = network.name
    joined = set(network.drivers)
    if not joined:
        raise FlowError(f"net {name}: no driver")

    def node(label):
        return DRIVER if label in joined else label

    names = ({node(first) for first, second, _ in network.resistors} | {node(second) for _, second, _ in
             network.resistors} | {node(label) for label in network.capacitance} | {DRIVER}
             | {node(label) for label in network.loads.values()})
    if names == {DRIVER} and not any(value for value in network.capacitance.values()):
        raise FlowError(f"net {name}: the network is empty")
    order = sorted(names - {DRIVER})
    index = {label: number for number, label in enumerate([DRIVER] + order)}
    size = len(index)

    # Build the conductance matrix and the node capacitances, the load pins included
    rows, columns, values = [], [], []
    for first, second, ohms in network.resistors:
        a, b = index[node(first)], index[node(second)]
        if not (math.isfinite(ohms) and ohms > 0):
            raise FlowError(f"net {name}: resistor {first} to {second} of {ohms!r} ohm")
        if a == b:
            continue
        rows += [a, b, a, b]
        columns += [a, b, b, a]
        values += [1 / ohms, 1 / ohms, -1 / ohms, -1 / ohms]
    conductance = sparse.csc_matrix((values, (rows, columns)), shape=(size, size))
    capacitance = np.zeros(size)
    for label, farads in network.capacitance.items():
        if not (math.isfinite(farads) and farads >= 0):
            raise FlowError(f"net {name}: capacitance {farads!r} at {label}")
        capacitance[index[node(label)]] += farads
    pins = pins or {}
    missing = sorted(set(network.loads) - set(pins))
    if missing:
        raise FlowError(f"net {name}: no pin capacitance for load {missing[0]}")
    for pin, label in network.loads.items():
        capacitance[index[node(label)]] += pins[pin]

    # Stop on a node that no resistor joins to the driver
    _, parts = connected_components(conductance, directed=False)
    apart = [label for label in order if parts[index[label]] != parts[0]]
    if apart:
        raise FlowError(f"net {name}: {len(apart)} node(s), such as {apart[0]}, are not connected to the driver")

    # Solve for the voltage moments with the driving point held at one volt
    y1 = float(capacitance.sum())
    if not order:
        return Reduced(name, y1, 0.0, 0.0, y1, 0.0, 0.0, {pin: 0.0 for pin in network.loads},
                       {pin: 0.0 for pin in network.loads})
    inner = conductance[1:, 1:].tocsc()
    try:
        factor = splu(inner)
    except RuntimeError as error:
        raise FlowError(f"net {name}: cannot solve the conductance matrix ({error})") from error
    load = capacitance[1:]
    first = -factor.solve(load)
    second = -factor.solve(load * first)
    y2 = float(load @ first)
    y3 = float(load @ second)
    c_near, resistance, c_far = pi_model(y1, y2, y3, name)

    # Take each load's Elmore delay and D2M from its node's moments
    elmore, d2m = {}, {}
    for pin, label in network.loads.items():
        position = index[node(label)]
        m1 = first[position - 1] if position else 0.0
        m2 = second[position - 1] if position else 0.0
        elmore[pin] = -m1
        d2m[pin] = math.log(2) * m1 * m1 / math.sqrt(m2) if m2 > 0 else 0.0
    return Reduced(name, y1, y2, y3, c_near, resistance, c_far, elmore, d2m)
