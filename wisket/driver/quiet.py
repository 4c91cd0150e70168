"""How hard a quiet Q pin holds its level: the chord of its DC I-V from the rail to 10% of VDD.

A neighbour that does not switch is held by its driver's output stage, so a
switching line beside it drags it part of the way and sees less than its
whole coupling. The reductions of net_pi.spef hold the other line of a pair
through this resistance. Each cell stores its bit as in the path decks, and a
DC operating point forces Q off its rail with a voltage source.
"""

import math
import sys
from pathlib import Path

from .. import kit
from ..cells.kinds import CELL_KINDS, cell_kind
from ..nets import playback
from ..spice import pool
from ..spice.decks import SPICE_OPTIONS, VoidPoint, extracted_netlist, subckt_ports
from ..spice.ngspice import SpiceError
from .models import PIN, SHARE, QuietError, model_path, write


def deck(cell, corner, netlist, level):
    """A deck of the cell holding Q at a level by its own stored bit, with Q forced by the source VQ at {vq}."""
    kind = cell_kind(cell)
    vdd = kit.CORNERS[corner].vdd
    levels = dict(playback.resting_levels(kind), **{kind.data: level})
    if playback.stored_bit(kind, levels) != level:
        raise QuietError(f"{cell} does not store {level} with D at {level}")
    inner = playback.resting_state(cell, corner, str(netlist), tuple(sorted(levels.items())))
    ports = subckt_ports(netlist, cell)
    lines = [f"* quiet {PIN} of {cell} held at {level}", f'.lib "{kit.model_library()}" {kit.CORNERS[corner].mos_section}',
             f'.include "{netlist}"', f".temp {kit.CORNERS[corner].temp}", f".param vq={vdd * level}",
             f"VVDD VDD 0 {vdd}", "VVSS VSS 0 0"]
    lines += [f"V{pin} {pin} 0 {vdd * value}" for pin, value in sorted(levels.items())]
    lines += ["VQ Q 0 {vq}", f"XDUT {' '.join(ports)} {cell}"]
    lines += [f".nodeset v(xdut.{node})={volts:.6g}" for node, volts in inner]
    lines.append(f".options {SPICE_OPTIONS}")
    return lines


def current_at(session, volts):
    """The current that the cell draws from VQ at one voltage, into Q."""
    session.alterparam({"vq": volts})
    session.command("op")
    try:
        value = session.vector("i(vq)")[0]
    finally:
        session.command("destroy all")
    # the source's current flows into its + terminal, so current into the cell reads negative
    return -float(value)


def resistance(cell, corner, netlist, level):
    """The chord of Q's DC I-V from its rail to 10% of VDD towards the other, in ohm."""
    vdd = kit.CORNERS[corner].vdd
    session = pool.session()
    session.load(("quiet", cell, corner, str(netlist), level), deck(cell, corner, netlist, level))
    rail = vdd * level
    step = SHARE * vdd * (1 if level == 0 else -1)
    at_rail, off = current_at(session, rail), current_at(session, rail + step)
    pulled = off - at_rail
    # Q pulled up must draw current in, and pulled down must give it out
    if not (math.isfinite(pulled) and pulled * step > 0):
        raise QuietError(f"{cell} Q held at {level} draws {pulled:.4g} A when pulled {step:+.3f} V off its rail")
    return step / pulled


def measure_all(corner, netlists, cells):
    jobs = [(cell, corner, str(extracted_netlist(cell, netlists)), level) for cell in cells for level in (0, 1)]
    with pool.Pool(Path("build") / "run" / "quiet", count=min(len(jobs), pool.workers())) as workers:
        found = workers.map(resistance, jobs)
    table = {}
    for (cell, _, _, level), ohms in zip(jobs, found):
        table.setdefault(cell, {})[str(level)] = ohms
    return table


def main(args, out=sys.stdout):
    try:
        table = measure_all(args.corner, args.netlists, list(CELL_KINDS))
    except (QuietError, VoidPoint, SpiceError, FileNotFoundError) as error:
        print(f"wisket quiet: {error}", file=sys.stderr)
        return 1
    path = write(model_path(args.corner, args.models), args.corner, table, args.command_line)
    for cell, levels in table.items():
        print(f"{cell} {PIN}: {levels['0']:.1f} ohm held at 0, {levels['1']:.1f} ohm held at 1", file=out)
    print(f"wrote {path}", file=out)
    return 0
