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


def conductance_matrix(resistors: list, joined=(), nodes=(), net: str = "net"):
    """Return the conductance matrix of a resistor network, its node names and their index; the joined
    nodes (a driver's terminals) become the one node DRIVER, and extra nodes may be named."""
    import scipy.sparse as sparse

    together = set(joined)

    def node(label):
        return DRIVER if label in together else label

    names = sorted({node(label) for first, second, _ in resistors for label in (first, second)}
                   | {node(label) for label in nodes} | ({DRIVER} if together else set()))
    index = {label: number for number, label in enumerate(names)}
    rows, columns, values = [], [], []
    for first, second, ohms in resistors:
        if not (math.isfinite(ohms) and ohms > 0):
            raise FlowError(f"net {net}: resistor {first} to {second} of {ohms!r} ohm")
        a, b = index[node(first)], index[node(second)]
        if a == b:
            continue
        rows += [a, b, a, b]
        columns += [a, b, b, a]
        values += [1 / ohms, 1 / ohms, -1 / ohms, -1 / ohms]
    matrix = sparse.csc_matrix((values, (rows, columns)), shape=(len(names),) * 2)
    return matrix, names, index, node


def apart_from(matrix, names: list, index: dict, root: str) -> list:
    """Return the nodes that no path of resistors joins to the root."""
    from scipy.sparse.csgraph import connected_components

    _, parts = connected_components(matrix, directed=False)
    return [label for label in names if parts[index[label]] != parts[index[root]]]


def reduce_network(network: Network, pins: dict | None = None) -> Reduced:
    """Return the moments, pi model, Elmore delay and D2M of a net, with the load pins' capacitances (pin ->
    farads) added at their nodes."""
    from scipy.sparse.linalg import splu

    name = network.name
    if not network.drivers:
        raise FlowError(f"net {name}: no driver")
    labels = set(network.capacitance) | set(network.loads.values())
    if not network.resistors and not any(network.capacitance.values()):
        raise FlowError(f"net {name}: the network is empty")
    conductance, names, index, node = conductance_matrix(network.resistors, network.drivers, labels, name)
    order = [label for label in names if label != DRIVER]

    # Put the driving point first, then the node capacitances with the load pins
    permutation = [index[DRIVER]] + [index[label] for label in order]
    conductance = conductance[permutation][:, permutation]
    index = {label: number for number, label in enumerate([DRIVER] + order)}
    capacitance = np.zeros(len(index))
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
    apart = apart_from(conductance, [DRIVER] + order, index, DRIVER)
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
        if m1 == 0:
            d2m[pin] = 0.0
        elif m2 > 0:
            d2m[pin] = math.log(2) * m1 * m1 / math.sqrt(m2)
        else:
            raise FlowError(f"net {name}: load {pin} has a second moment of {m2!r} beside an Elmore delay of {-m1!r} s")
    return Reduced(name, y1, y2, y3, c_near, resistance, c_far, elmore, d2m)
