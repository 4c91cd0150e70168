"""The case plan: every layer, spacing and coupled span once, with drivers, receivers and lengths drawn by a seed.

Each case's length is capped so that the ground capacitance, twice the
coupling (the Miller load of an opposite aggressor) and the pin loads of both
the victim and the aggressor stay within their drivers' max_capacitance in
the high C style (design review R10).
"""

import dataclasses
import math
import random
import tomllib
from itertools import product
from pathlib import Path

from .. import kit, liberty
from . import case as cases
from . import layers

SPACING_NAMES = {1: "min", 2: "double"}
RECEIVING_PINS = ("D", "CLK", "GATE", "GATE_N", "SCE")
DRIVING_PIN = "Q"
# taps of the receivers before the last, as shares of the trunk
TAP_SHARES = (0.2, 0.9)
LENGTH_STEP_UM = 10.0
STUB_STEP_UM = 5.0


class PlanError(ValueError):
    """The plan does not parse, or a case cannot be drawn within its limits."""


def read(path):
    path = Path(path)
    try:
        plan = tomllib.loads(path.read_text())
    except OSError as error:
        raise PlanError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise PlanError(f"{path} does not parse: {error}") from None
    keys = ("seed", "corner", "cap_corner", "liberty", "segment_um", "layers", "spacings", "couplings", "drivers",
            "receivers", "length_um", "stub_um", "directions")
    for key in keys:
        if key not in plan:
            raise PlanError(f"{path} has no {key}")
    unknown = sorted(set(plan) - set(keys))
    if unknown:
        raise PlanError(f"{path}: unknown keys {', '.join(unknown)}")
    for multiple in plan["spacings"]:
        if multiple not in SPACING_NAMES:
            raise PlanError(f"{path}: spacing {multiple} is not one of {sorted(SPACING_NAMES)} times the minimum")
    for name in plan["couplings"]:
        if name not in cases.COUPLINGS:
            raise PlanError(f"{path}: coupling {name!r} is not one of {', '.join(cases.COUPLINGS)}")
    for cell in plan["drivers"]:
        if cell not in kit.CELLS:
            raise PlanError(f"{path}: driver {cell} is not one of the five cells")
    for count in plan["receivers"]:
        if not isinstance(count, int) or isinstance(count, bool) or count < 1:
            raise PlanError(f"{path}: a case needs one receiver or more, not {count!r}")
    for key in ("length_um", "stub_um"):
        low, high = plan[key]
        if not 0 < low <= high:
            raise PlanError(f"{path}: {key} must rise from above zero")
    return plan


def pin_load(pins, pin):
    """The larger of a pin's rise and fall capacitance, in F."""
    figures = pins.get(pin)
    if not figures:
        raise PlanError(f"no pin {pin} in the library")
    values = [figures[key] for key in ("rise_capacitance", "fall_capacitance", "capacitance") if key in figures]
    if not values:
        raise PlanError(f"pin {pin} has no capacitance in the library")
    return max(values) * 1e-12


def loads(case, corner):
    """The worst load on the victim's and the aggressor's driver: ground, twice the coupling and the pins."""
    totals = cases.wire_totals(case, corner)
    miller = 2 * totals["coupling"]
    victim = totals[cases.VICTIM] + miller + sum(receiver.capacitance for receiver in case.receivers)
    aggressor = totals[cases.AGGRESSOR] + miller + case.aggressor_receiver.capacitance
    return victim, aggressor


def overloads(case, corner):
    """Which driver a case overloads at this corner, with its load and its max_capacitance."""
    victim, aggressor = loads(case, corner)
    found = []
    for name, load, driver in (("victim", victim, case.driver), ("aggressor", aggressor, case.aggressor)):
        if load > driver.max_capacitance * (1 + 1e-9):
            found.append((name, load, driver.max_capacitance))
    return found


def length_cap(case, corner):
    """The longest trunk, other things equal, at which neither driver is overloaded."""
    # each load grows in proportion to the trunk, from its pins and stubs at zero length
    fixed = loads(dataclasses.replace(case, length_um=0.0), corner)
    unit = loads(dataclasses.replace(case, length_um=1.0), corner)
    return min((driver.max_capacitance - constant) / (one - constant)
               for driver, constant, one in zip((case.driver, case.aggressor), fixed, unit))


def _cycle(values, count, draw):
    """Each value about equally often over count draws, in a shuffled order."""
    values = list(values) * math.ceil(count / len(values))
    draw.shuffle(values)
    return values[:count]


def _step(value, step):
    return math.floor(value / step + 1e-9) * step


def draw(plan):
    """Every case of the plan, as (case, case.toml text) by name, in plan order, with pin loads from its Liberty."""
    draw = random.Random(plan["seed"])
    combinations = list(product(plan["layers"], plan["spacings"], plan["couplings"]))
    count = len(combinations)
    drivers = _cycle(plan["drivers"], count, draw)
    receiver_counts = _cycle(plan["receivers"], count, draw)
    directions = _cycle(plan["directions"], count, draw)
    pins = _cycle(RECEIVING_PINS, sum(receiver_counts), draw)
    cell_pins = {cell: liberty.read_pins(plan["liberty"], cell) for cell in kit.CELLS}
    holders = {pin: [cell for cell in kit.CELLS if pin in liberty.CELL_VIEWS[cell]["pins"]] for pin in RECEIVING_PINS}
    low, high = plan["length_um"]
    stub_low, stub_high = plan["stub_um"]
    drawn = {}
    for number, (layer_name, multiple, coupling) in enumerate(combinations):
        rc = layers.layer(layer_name, plan["corner"])
        name = f"{layer_name.lower()}_{SPACING_NAMES[multiple]}_{coupling}"
        driver_cell = drivers[number]
        aggressor_cell = draw.choice(plan["drivers"])
        receivers = []
        for index in range(receiver_counts[number]):
            pin = pins.pop()
            cell = draw.choice(holders[pin])
            last = index == receiver_counts[number] - 1
            share = 1.0 if last else draw.uniform(*TAP_SHARES)
            stub = 0.0 if last else _step(draw.uniform(stub_low, stub_high), STUB_STEP_UM)
            receivers.append((cell, pin, share, stub))
        receiver_cell = draw.choice(plan["drivers"])
        direction = directions[number]

        def build(length):
            taps = [(max(STUB_STEP_UM, _step(share * length, STUB_STEP_UM)), cell, pin, stub)
                    for cell, pin, share, stub in receivers]
            taps = [(length if share == 1.0 else tap, cell, pin, stub)
                    for (tap, cell, pin, stub), (_, _, share, _) in zip(taps, receivers)]
            return cases.Case(
                name=name, corner=plan["corner"], layer=layer_name, width_um=rc.width,
                spacing_um=round(rc.spacing * multiple, 6), length_um=length, coupling=coupling,
                direction=direction, segment_um=float(plan["segment_um"]),
                driver=_driver("victim_driver", driver_cell, cell_pins),
                receivers=tuple(cases.Receiver(f"victim_receiver_{k}", cell, pin, pin_load(cell_pins[cell], pin),
                                               tap, stub)
                                for k, (tap, cell, pin, stub) in enumerate(sorted(taps, key=lambda t: t[0]), 1)),
                aggressor=_driver("aggressor_driver", aggressor_cell, cell_pins),
                aggressor_receiver=cases.Receiver("aggressor_receiver", receiver_cell, "D",
                                                  pin_load(cell_pins[receiver_cell], "D")))

        cap = length_cap(build(high), plan["cap_corner"])
        longest = _step(min(high, cap), LENGTH_STEP_UM)
        if longest < low:
            raise PlanError(f"{name}: the length cap of {cap:.1f} um at {plan['cap_corner']} is below "
                            f"the plan's shortest line of {low} um")
        length = _step(draw.uniform(low, longest), LENGTH_STEP_UM)
        case = build(length)
        cases.validate(case, name)
        if overloads(case, plan["cap_corner"]):
            raise PlanError(f"{name} overloads a driver at {plan['cap_corner']}")
        header = (f"drawn by `wisket nets` from the plan's seed {plan['seed']}; "
                  f"the length cap at {plan['cap_corner']} is {cap:.1f} um; do not edit")
        drawn[name] = (case, cases.to_text(case, header))
    return drawn


def _driver(instance, cell, cell_pins):
    figures = cell_pins[cell].get(DRIVING_PIN, {})
    if "max_capacitance" not in figures:
        raise PlanError(f"{cell} has no max_capacitance on {DRIVING_PIN} in the library")
    return cases.Driver(instance, cell, DRIVING_PIN, figures["max_capacitance"] * 1e-12)
