"""Magic's own extraction of parallel wire pairs, to check the layer RC against.

Magic draws each pair at the layer's minimum width, 100 um and 200 um long,
and extracts capacitance alone in the style of the corner. The difference of
the two lengths gives coupling and ground per um without the wire ends.
"""

import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from .. import kit
from . import layers

TIMEOUT = 60
LENGTHS = (100, 200)
NETS = ("lower", "upper")
LIMIT = 10.0  # percent
STUDY_LAYERS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")

UNITS = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
CAPACITOR = re.compile(r"C\S*\s+(\S+)\s+(\S+)\s+([-+0-9.eE]+)([afpnum]?)(?:\s*\$.*)?$", re.I)

# Magic goes on to its prompt after a Tcl error and then exits 0 on the closed stdin,
# so the script catches its own errors and exits 1.
SCRIPT = """\
if {[catch {
extract style %(style)s
extract no resistance
extract do capacitance
extract do coupling
ext2spice format ngspice
ext2spice cthresh 0
%(cells)s
} message]} {
    puts "wisket failed: $message"
    exit 1
}
quit -noprompt
"""


class MagicError(RuntimeError):
    """Magic is missing, failed, or wrote less than a pair needs."""


@dataclass(frozen=True)
class Extracted:
    coupling: float  # F/um between the two wires
    ground: float    # F/um of one wire to substrate


def magicrc():
    return kit.kit_root() / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"


def _um(value):
    return f"{round(value, 4):g}um"


def _cell(name, paint, width, spacing, length):
    lines = [f"load {name} -silent"]
    for net, bottom in zip(NETS, (0.0, width + spacing)):
        lines += [f"box 0um {_um(bottom)} {length}um {_um(bottom + width)}", f"paint {paint}",
                  f"label {net} c {paint}"]
    return lines + ["extract all", "ext2spice"]


def _capacitors(path, failure):
    """Coupling between the two nets and each net's capacitance to anything else, in F."""
    try:
        text = path.read_text()
    except OSError:
        raise failure(f"Magic wrote no {path}") from None
    coupling, ground = None, {}
    for number, line in enumerate(text.splitlines(), 1):
        if line[:1].upper() != "C":
            continue
        found = CAPACITOR.match(line)
        if not found:
            raise failure(f"{path} line {number} does not parse: {line}")
        first, second = found.group(1), found.group(2)
        farads = float(found.group(3)) * UNITS[found.group(4).lower()]
        if {first, second} == set(NETS):
            coupling = (coupling or 0.0) + farads
        for net, other in ((first, second), (second, first)):
            if net in NETS and other not in NETS:
                ground[net] = ground.get(net, 0.0) + farads
    missing = [net for net in NETS if net not in ground]
    if missing:
        raise failure(f"{path} has no net {' or '.join(missing)}")
    return coupling, ground


def extract(pairs, corner="tt"):
    """Coupling and ground per um of each (layer, spacing) pair, all drawn in one Magic run."""
    pairs = list(dict.fromkeys(pairs))
    rcs = {name: layers.layer(name, corner) for name, _ in pairs}
    chosen = f"ngspice({layers.STYLES[corner]})"

    def failure(reason, subject=", ".join(rcs)):
        return MagicError(f"Magic extraction of {subject} in {chosen}: {reason}")

    program = shutil.which("magic")
    if program is None:
        raise failure("magic is not on PATH")
    rcfile = magicrc()
    if not rcfile.is_file():
        raise failure(f"there is no {rcfile}")
    # the folder is kept when Magic fails, so that its log can be read
    folder = Path(tempfile.mkdtemp(prefix="wisket-magic-"))
    cells = []
    for index, (name, spacing) in enumerate(pairs):
        rc = rcs[name]
        for length in LENGTHS:
            cells += _cell(f"pair{index}_{length}", layers.LAYERS[name][1], rc.width, spacing, length)
    script, log = folder / "pairs.tcl", folder / "magic.log"
    script.write_text(SCRIPT % {"style": chosen, "cells": "\n".join(cells)})
    command = [program, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)]
    try:
        done = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                              timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise failure(f"magic took longer than {TIMEOUT} s on {script}") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        reason = next((line for line in done.stdout.splitlines() if line.startswith("wisket failed")), "no reason")
        raise failure(f"magic exited with {done.returncode} on {script} ({reason}), see {log}")

    results = {}
    for index, (name, spacing) in enumerate(pairs):
        subject = f"{name} at {spacing:g} um"
        measured = []
        for length in LENGTHS:
            stem = folder / f"pair{index}_{length}"
            header, netlist = stem.with_suffix(".ext"), stem.with_suffix(".spice")
            # Magic keeps its default style, and says so only in its log, when it does not know the one asked for
            if f"style {chosen}" not in (header.read_text().splitlines() if header.is_file() else []):
                raise failure(f"{header} is missing or not in {chosen}, see {log}", subject)
            coupling, ground = _capacitors(netlist, lambda reason: failure(reason, subject))
            # a pair past the side halo is not coupled, but one inside must be
            if coupling is None and spacing < rcs[name].halo:
                raise failure(f"{netlist} holds no coupling between {' and '.join(NETS)}", subject)
            measured.append((coupling or 0.0, sum(ground.values()) / len(NETS)))
        (short_coupling, short_ground), (long_coupling, long_ground) = measured
        span = LENGTHS[1] - LENGTHS[0]
        results[name, spacing] = Extracted((long_coupling - short_coupling) / span, (long_ground - short_ground) / span)
    shutil.rmtree(folder)
    return results


def pair(name, spacing, corner="tt"):
    """Coupling and ground per um of one layer's pair at this spacing."""
    return extract([(name, spacing)], corner)[name, spacing]


def _percent(ours, theirs):
    if theirs == 0:
        return 0.0 if ours == 0 else float("inf")
    return 100 * (ours - theirs) / theirs


def main(out=sys.stdout):
    """Our layer RC beside Magic's extraction, at minimum and double spacing of each layer and corner."""
    print(f"{'corner':6} {'layer':9} {'s um':>5}  {'Cc ours':>8} {'Magic':>8} {'diff %':>7}  "
          f"{'Cg ours':>8} {'Magic':>8} {'diff %':>7}   (aF/um)", file=out)
    worst = 0.0
    for corner in layers.STYLES:
        rcs = {name: layers.layer(name, corner) for name in STUDY_LAYERS}
        pairs = [(name, factor * rcs[name].spacing) for name in STUDY_LAYERS for factor in (1, 2)]
        try:
            found = extract(pairs, corner)
        except MagicError as error:
            print(f"layer study failed: {error}", file=out)
            return 2
        for name, spacing in pairs:
            rc, magic = rcs[name], found[name, spacing]
            coupling, ground = rc.coupling_per_um(spacing), rc.ground_per_um(rc.width, spacing)
            differences = _percent(coupling, magic.coupling), _percent(ground, magic.ground)
            worst = max(worst, *map(abs, differences))
            print(f"{corner:6} {name:9} {spacing:5.2f}  {coupling / layers.ATTO:8.2f} "
                  f"{magic.coupling / layers.ATTO:8.2f} {differences[0]:+7.2f}  {ground / layers.ATTO:8.2f} "
                  f"{magic.ground / layers.ATTO:8.2f} {differences[1]:+7.2f}", file=out)
    print(f"largest difference {worst:.2f} %, limit {LIMIT:g} %", file=out)
    return 1 if worst > LIMIT else 0
