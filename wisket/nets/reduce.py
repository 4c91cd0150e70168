"""The reduced model of one line of a coupled pair: a pi at its driver and an Elmore delay to each load.

The pi matches the first three moments of the admittance that the driver sees (O'Brien and Savarino), with the
receivers' pin capacitances on the tree, which is what OpenSTA's dmp_ceff_elmore calculator makes of a net on each
edge. The coupling is either grounded at a factor, or left to the other line, which its own driver holds through
the resistance of a quiet Q pin. pi_tree gives back a small tree that reduces to a given pi and Elmore delays.
"""

import math
from dataclasses import dataclass

import numpy as np

from . import case as cases

# a capacitance of the pi under this share of the whole is what rounding leaves of y1 - y2^2 / y3, not a part
ROUNDING = 1e-9


class ReductionError(cases.CaseError):
    """A line has no capacitance or no resistance, or its moments give no pi with positive parts."""


@dataclass(frozen=True)
class Pi:
    near: float        # F at the driver, C2
    resistance: float  # ohm, R1
    far: float         # F behind the resistance, C1

    def moments(self):
        """y1, y2 and y3 of the pi's own admittance."""
        return (self.near + self.far, -self.resistance * self.far ** 2, self.resistance ** 2 * self.far ** 3)


@dataclass(frozen=True)
class Reduction:
    line: str
    driver: str
    wire: float      # F of the line itself, the grounded coupling included and the pins not
    moments: tuple   # y1, y2, y3
    pi: Pi
    elmore: dict     # load -> s


def moments(line, pins, coupling=None, factor=1.0):
    """y1, y2 and y3 of the driver's admittance Y(s) = y1 s + y2 s^2 + y3 s^3, in F, F s and F s^2.

    Seen through a series resistor r, a subtree's Y becomes Y / (1 + r Y), and its moments add at the node
    above. An RC tree gives y1 > 0, y2 < 0 and y3 > 0.
    """
    order, parent, caps = cases.tree(line, pins, coupling, factor)
    sums = {node: [caps[node], 0.0, 0.0] for node in order}
    for node in reversed(order[1:]):
        up, ohms = parent[node]
        a1, a2, a3 = sums[node]
        above = sums[up]
        above[0] += a1
        above[1] += a2 - ohms * a1 * a1
        above[2] += a3 - 2 * ohms * a1 * a2 + ohms * ohms * a1 ** 3
    return tuple(sums[line.driver])


def pi_model(y1, y2, y3, name="the net"):
    """The pi whose first three moments are y1, y2 and y3: C1 = y2^2 / y3 behind R1 = -y3^2 / y2^3, and the rest
    of y1 at the driver."""
    if not y1 > 0:
        raise ReductionError(f"{name} has no capacitance")
    if not (y2 < 0 and y3 > 0):
        raise ReductionError(f"{name} gives moments y2 {y2:.6g} and y3 {y3:.6g}, where an RC tree with "
                             "resistance gives y2 < 0 < y3")
    far = y2 * y2 / y3
    pi = Pi(near=y1 - far, resistance=-y3 * y3 / y2 ** 3, far=far)
    for part, value, least in (("C2", pi.near, ROUNDING * y1), ("R1", pi.resistance, 0.0),
                               ("C1", pi.far, ROUNDING * y1)):
        if not (math.isfinite(value) and value > least):
            raise ReductionError(f"{name} gives a pi with {part} {value:.6g}, which is not above {least:.3g}")
    return pi


def reduce(line, pins, coupling=None, factor=1.0):
    """The pi and the Elmore delays of a line, with pins {node: F} at its loads and the coupling grounded at a
    factor; a load that no resistor reaches gets no delay (see case.tree)."""
    _, _, caps = cases.tree(line, pins, coupling, factor)
    y = moments(line, pins, coupling, factor)
    delay = cases.elmore(line, pins, coupling, factor)
    wire = sum(caps.values()) - sum(farads for node, farads in pins.items() if node in caps)
    return Reduction(line.name, line.driver, wire, y, pi_model(*y, name=f"net {line.name}"),
                     {load: delay[load] for load in line.loads if load in delay})


def held_moments(pair, pins, line, held):
    """y1, y2 and y3 at the driver of one line of a pair, with the other line held at its driver through a
    resistance of held ohms and the coupling between them left in place.

    The pair is no tree once the coupling joins the lines, so the moments come from its nodal equations. With the
    driver's node at 1, G m0 = -g and G mk = -C m(k-1), the first step adding the driver's own column of C, and
    each yk is the current of the driver's row.
    """
    if not (math.isfinite(held) and held > 0):
        raise ReductionError(f"net {line.name}: the other line is held through {held!r} ohm")
    other = pair.aggressor if line is pair.victim else pair.victim
    index = {}
    caps = []
    for member in (line, other):
        order, _, own = cases.tree(member, {load: pins[load] for load in member.loads if load in pins})
        for node in order:
            index[node] = len(index)
        caps += [own[node] for node in order]
    size = len(index)
    conductance, capacitance = np.zeros((size, size)), np.diag(caps)
    for member in (line, other):
        for a, b, ohms in member.resistors:
            if not ohms > 0:
                raise ReductionError(f"net {member.name} has a resistor {a}-{b} of {ohms!r} ohm")
            i, j = index[a], index[b]
            conductance[[i, j], [i, j]] += 1 / ohms
            conductance[i, j] -= 1 / ohms
            conductance[j, i] -= 1 / ohms
    for (a, b), farads in pair.coupling.items():
        if a in index and b in index:
            i, j = index[a], index[b]
            capacitance[[i, j], [i, j]] += farads
            capacitance[i, j] -= farads
            capacitance[j, i] -= farads
    conductance[index[other.driver], index[other.driver]] += 1 / held
    driver, rest = index[line.driver], [position for position in range(size) if position != index[line.driver]]
    inner = conductance[np.ix_(rest, rest)]
    step = np.linalg.solve(inner, -conductance[rest, driver])
    found = []
    for order in (1, 2, 3):
        source = -capacitance[np.ix_(rest, rest)] @ step
        if order == 1:
            source -= capacitance[rest, driver]
        following = np.linalg.solve(inner, source)
        found.append(float(conductance[driver, rest] @ following + capacitance[driver, rest] @ step
                           + (capacitance[driver, driver] if order == 1 else 0.0)))
        step = following
    return tuple(found)


def reduce_held(pair, pins, line, held):
    """The pi of one line with the other line held through held ohms, and its Elmore delays with the coupling
    grounded once, which is what the holding leaves of it at the first moment."""
    grounded = reduce(line, {load: pins[load] for load in line.loads if load in pins}, pair.coupling, 1.0)
    y = held_moments(pair, pins, line, held)
    return Reduction(line.name, line.driver, grounded.wire, y, pi_model(*y, name=f"net {line.name}"),
                     grounded.elmore)


def pi_tree(reduction, pins):
    """A tree that OpenSTA's own reduction of a *D_NET turns back into this pi and these Elmore delays, with the
    receivers' pins {node: F} that OpenSTA adds to the net.

    Each receiver hangs from the driver through its Elmore delay over its pin, which adds delay times pin to -y2
    and delay squared times pin to y3. The rest of the moments make a pi from the driver's node to one node of the
    net's own, behind a resistor.
    """
    name = f"net {reduction.line}"
    loads = list(reduction.elmore)
    missing = [load for load in loads if not pins.get(load, 0) > 0]
    if missing:
        raise ReductionError(f"{name}: receiver {missing[0]} has no pin capacitance to hang its Elmore delay on")
    y1, y2, y3 = reduction.moments
    second = sum(reduction.elmore[load] * pins[load] for load in loads)
    third = sum(reduction.elmore[load] ** 2 * pins[load] for load in loads)
    rest = pi_model(y1 - sum(pins[load] for load in loads), y2 + second, y3 - third,
                    name=f"{name} less its receivers' branches")
    far = f"{reduction.line}:1"
    return cases.Line(reduction.line, reduction.driver, loads,
                      [(reduction.driver, far, rest.resistance),
                       *((reduction.driver, load, reduction.elmore[load] / pins[load]) for load in loads)],
                      {reduction.driver: rest.near, far: rest.far})
