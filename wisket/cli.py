"""The wisket command."""

import argparse
import json
import shlex
import sys
import time
from pathlib import Path

from . import kit, liberty, paths, pending, synthesis
from .cells import characterize, constraint_bench, definition, kept, offgrid, references, sample, stability, trials
from .cells.kinds import CELL_KINDS
from .cells.sample import SAMPLE_CELL, SAMPLE_TABLES
from .driver import models as quiet_models
from .driver import quiet
from .nets import case as net_cases
from .nets import check as net_check
from .nets import layers as net_layers
from .nets import magic as net_magic
from .nets import plan as net_plan
from .nets import playback as net_playback
from .nets import sources as net_sources
from .nets import writer as net_writer
from .spice import decks, pool, steps


def _kit(args):
    return kit.check(args.kit, args.cells or list(kit.CELLS))


def _characterize(args):
    command = args.command_line
    cells = [SAMPLE_CELL] if args.sample_only else [c for c in kit.CELLS if c in CELL_KINDS]
    tables = list(SAMPLE_TABLES) if args.sample_only else None
    if args.cells:
        cells = [c for c in cells if c in args.cells]
    results_dir = Path(args.kept or Path(args.build) / "characterize") / args.corner
    results_dir.mkdir(parents=True, exist_ok=True)
    results = []
    with pool.Pool(Path(args.build) / "run") as workers:
        for cell in cells:
            print(f"{cell} at {args.corner}, {workers.count} workers", flush=True)
            start = time.monotonic()
            netlist = decks.extracted_netlist(cell, Path(args.build) / "extracted")
            fixed = None
            if args.grids and cell in synthesis.liberty_cells(args.grids):
                fixed = characterize.fixed_grids(args.grids, cell)
            elif args.grids:
                print(f"  {args.grids} has no {cell}, so its grids are refined afresh", flush=True)
            store = kept.Store(results_dir / cell, cell, args.corner, netlist)
            try:
                result = characterize.characterize_cell(cell, args.corner, workers, netlist, fixed, store, tables,
                                                        args.refine_searches)
            except characterize.TableListError as error:
                print(f"wisket characterize: {error}", file=sys.stderr)
                return 1
            result["seconds"] = round(time.monotonic() - start, 1)
            result["workers"] = workers.count
            (results_dir / f"{cell}.json").write_text(json.dumps(result, indent=1) + "\n")
            results.append(result)
    if args.cells and not args.sample_only:
        # a run of some cells keeps its results, and `wisket liberty` writes the corner from them
        print(f"kept the results of {', '.join(cells)} in {results_dir}; no Liberty written")
        return 0
    write_libraries(results, args.corner, Path(args.lib_dir), command, not args.sample_only)
    return 0


def write_libraries(results, corner, lib_dir, command, whole):
    """The CI sample's Liberty, and with whole the corner's Liberty of every result, then the tables left out.

    The sample is written from the sample's tables alone, whether the results
    come from a sample run or a full one, so that both write the same tables.
    """
    areas = {r["cell"]: kit.cell_area(r["cell"]) for r in results}
    found = next((r for r in results if r["cell"] == SAMPLE_CELL), None)
    if found is None:
        raise ValueError(f"the results hold no {SAMPLE_CELL}, the CI sample")
    written = [liberty.write(lib_dir / "sample" / f"wisket_{corner}_{SAMPLE_CELL}.lib",
                             f"wisket_{corner}_{SAMPLE_CELL}", corner, [sample.cut(found)], areas, command)]
    if whole:
        written.append(liberty.write(lib_dir / f"wisket_{corner}.lib", f"wisket_{corner}", corner,
                                     results, areas, command))
    for path in written:
        print(f"wrote {path}")
    report_misses(results)


def report_misses(results):
    for result in results:
        for miss in result["misses"]:
            place = ", ".join(f"{key} {value:.4g}" for key, value in miss.items() if key.endswith(("_ns", "_pf")))
            print(f"left out: {miss.get('pending', result['cell'])} {miss['grid']} {miss['table']} at {place}: "
                  f"table {miss['table_ps']:.2f} ps, ngspice {miss['ngspice_ps']:.2f} ps, "
                  f"{miss['error_ratio']:.2f} of the bound")


def _nets(args):
    try:
        drawn = net_plan.draw(net_plan.read(args.plan))
        written = net_writer.write_all(args.out, drawn)
    except (net_plan.PlanError, net_cases.CaseError, net_layers.LayerError, liberty.LibertyError,
            quiet_models.QuietError) as error:
        print(f"wisket nets: {error}; nothing written", file=sys.stderr)
        return 1
    print(f"wrote {len(written)} cases under {args.out}")
    return 0


def _layer_study(args):
    status = net_magic.main()
    try:
        for layer in ("Metal2", "Metal3"):
            print("\n" + "\n".join(net_sources.lines(layer)))
    except net_sources.SourceError as error:
        print(f"layer study failed: {error}")
        return 2
    return status


def _liberty(args):
    command = args.command_line
    results_dir = Path(args.build) / "characterize" / args.corner
    results = []
    for cell in sorted(args.cells, key=list(kit.CELLS).index):
        path = results_dir / f"{cell}.json"
        if not path.is_file():
            print(f"wisket liberty: {path} is missing; characterise {cell} first", file=sys.stderr)
            return 1
        result = json.loads(path.read_text())
        if result.get("cell") != cell or result.get("corner") != args.corner:
            print(f"wisket liberty: {path} holds {result.get('cell')} at {result.get('corner')}", file=sys.stderr)
            return 1
        results.append(result)
    if not args.replace:
        write_libraries(results, args.corner, Path(args.lib_dir), command, True)
        return 0
    areas = {r["cell"]: kit.cell_area(r["cell"]) for r in results}
    try:
        path = liberty.replace_cells(Path(args.lib_dir) / f"wisket_{args.corner}.lib", results, areas, command)
    except liberty.LibertyError as error:
        print(f"wisket liberty: {error}", file=sys.stderr)
        return 1
    print(f"wrote the groups of {', '.join(args.cells)} in {path}")
    if any(r["cell"] == SAMPLE_CELL for r in results):
        write_libraries(results, args.corner, Path(args.lib_dir), command, False)
    else:
        report_misses(results)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wisket")
    commands = parser.add_subparsers(dest="command", required=True)

    check = commands.add_parser("kit", help="check the cells against the installed kit")
    check.add_argument("--kit", default=kit.KIT)
    check.add_argument("--cells", nargs="+")
    check.set_defaults(handler=_kit)

    run = commands.add_parser("characterize", help="characterise the cells at one corner into Liberty")
    run.add_argument("--corner", default="tt", choices=sorted(kit.CORNERS))
    run.add_argument("--lib-dir", default="lib")
    run.add_argument("--build", default="build")
    run.add_argument("--sample-only", action="store_true",
                     help=f"only the CI sample, {len(SAMPLE_TABLES)} tables of {SAMPLE_CELL}")
    run.add_argument("--cells", nargs="+", choices=[c for c in kit.CELLS if c in CELL_KINDS],
                     help="only these cells, kept for `wisket liberty`, with no Liberty written")
    run.add_argument("--kept", help="folder of the finished tables and results, by corner and cell; "
                                     "default: BUILD/characterize")
    run.add_argument("--grids", help="fill the index of every table of this written library and refine nothing; "
                                      "a cell that it lacks is refined afresh")
    run.add_argument("--refine-searches", action="store_true",
                     help="with --grids, refine the constraint and pulse width tables afresh from the kit's index")
    run.set_defaults(handler=_characterize)

    writer = commands.add_parser("liberty", help="write the Liberty of one corner from the kept results of some cells")
    writer.add_argument("--corner", default="tt", choices=sorted(kit.CORNERS))
    writer.add_argument("--cells", nargs="+", required=True, choices=[c for c in kit.CELLS if c in CELL_KINDS])
    writer.add_argument("--lib-dir", default="lib")
    writer.add_argument("--build", default="build")
    writer.add_argument("--replace", action="store_true",
                        help="write only these cells' groups again in the corner's library, and the sample only "
                             "where its cell is named; every other cell stays as the library has it")
    writer.set_defaults(handler=_liberty)

    bench = commands.add_parser("bench", help="a bench that signoff runs once per corner")
    benches = bench.add_subparsers(dest="bench", required=True)
    between = benches.add_parser("constraints", help="constraint tables against direct searches between points")
    between.add_argument("--cell", default=SAMPLE_CELL)
    between.add_argument("--corner", help="default: $SIGNOFF_CORNER")
    between.add_argument("--lib", help="default: lib/wisket_CORNER.lib")
    between.add_argument("--netlist", help="default: $SIGNOFF_NETLIST, else the extracted cell")
    between.add_argument("--pending", default="signoff/pending")
    between.set_defaults(handler=constraint_bench.main)
    timed_paths = benches.add_parser("paths", help="whole paths of the fixed CI cases under dmp_ceff_elmore on "
                                                   "net_pi.spef against transistor level")
    timed_paths.add_argument("--corner", help="default: $SIGNOFF_CORNER")
    timed_paths.add_argument("--lib", help="default: lib/wisket_CORNER.lib")
    timed_paths.add_argument("--cases", default=str(paths.CI_CASES))
    timed_paths.add_argument("--netlists", default="build/extracted", help="the folder of the cells' netlists")
    timed_paths.set_defaults(handler=paths.bench)

    study = commands.add_parser("study", help="a study that measures a difference from the kit")
    studies = study.add_subparsers(dest="study", required=True)
    criteria = studies.add_parser("definition", help=f"setup and hold of {SAMPLE_CELL} under five pass criteria")
    criteria.add_argument("--build", default="build")
    criteria.set_defaults(handler=definition.main)
    costs = studies.add_parser("trials", help="CPU seconds and time points of a fixed list of search trials")
    costs.add_argument("--cell", action="append", choices=trials.CELLS,
                       help="a cell of the list, again for more; all of them by default")
    costs.add_argument("--list", help="write the list of trials to this JSON file and run nothing")
    costs.add_argument("--build", default="build")
    costs.add_argument("--workers", type=int, default=1,
                       help="worker processes; the default of 1 keeps the seconds clear of parallel runs")
    costs.add_argument("--steps", choices=(steps.WINDOWS, steps.FINE), default=steps.WINDOWS,
                       help="step policy of every trial; fine steps every run at its fine cap, as before the windows")
    costs.set_defaults(handler=trials.main)
    shared = studies.add_parser("references", help="reference runs over whole constraint tables of a flip-flop, "
                                                   "against the rule that shares them down a column")
    shared.add_argument("--cell", required=True, choices=[cell for cell in kit.CELLS if cell in CELL_KINDS])
    shared.add_argument("--build", default="build")
    shared.add_argument("--workers", type=int, default=pool.workers())
    shared.add_argument("--write", action="store_true",
                        help="set the cell's tables in models/shared_references_tt.json, which the characterisation reads")
    shared.set_defaults(handler=references.main)
    policies = studies.add_parser("steps", help=f"fine steps against windows on fixed points of {SAMPLE_CELL} "
                                                "and on the constraint benches")
    policies.add_argument("--build", default="build")
    policies.add_argument("--lib", default="lib/wisket_tt.lib")
    policies.add_argument("--pending", default="signoff/pending")
    policies.add_argument("--workers", type=int, default=pool.workers())
    policies.add_argument("--points-only", action="store_true", help="leave out the constraint benches")
    policies.set_defaults(handler=stability.main)
    draw = studies.add_parser("offgrid", help="constraint and pulse width tables against direct searches "
                                              "at random points between their index points; a score, never a gate")
    draw.add_argument("--cell", required=True)
    draw.add_argument("--seed", type=int, required=True)
    draw.add_argument("--per-table", type=int, required=True, help="points drawn in each table")
    draw.add_argument("--corner", default="tt")
    draw.add_argument("--lib", help="default: lib/wisket_CORNER.lib")
    draw.add_argument("--netlist", help="default: the extracted cell")
    draw.add_argument("--build", default="build")
    draw.add_argument("--workers", type=int, default=pool.workers())
    draw.set_defaults(handler=offgrid.main)
    layer_study = studies.add_parser("layers", help="our layer RC beside Magic's extraction of wire pairs, "
                                                    "and the kit's other RC sources")
    layer_study.set_defaults(handler=_layer_study)
    path_study = studies.add_parser("paths", help="every case's paths under every delay calculator against "
                                                  "transistor level, into build/report/paths.csv")
    path_study.add_argument("--cases", default=str(paths.CASES))
    path_study.add_argument("--lib-dir", default="lib")
    path_study.add_argument("--netlists", default="build/extracted", help="the folder of the cells' netlists")
    path_study.add_argument("--build", default="build")
    path_study.add_argument("--workers", type=int, default=pool.workers())
    path_study.set_defaults(handler=paths.study)

    holding = commands.add_parser("quiet", help="measure how hard each cell's quiet Q holds its level, into "
                                                "models/quiet_CORNER.json")
    holding.add_argument("--corner", default="tt", choices=sorted(kit.CORNERS))
    holding.add_argument("--netlists", default="build/extracted", help="the folder of the cells' netlists")
    holding.add_argument("--models", default="models")
    holding.set_defaults(handler=quiet.main)

    nets = commands.add_parser("nets", help="draw the coupled net cases of the plan and write their files")
    nets.add_argument("--plan", default="tests/cases/plan.toml")
    nets.add_argument("--out", default="tests/cases")
    nets.set_defaults(handler=_nets)

    played = commands.add_parser("playback", help="transistor-level runs of the victim path of net cases, "
                                                 "with the delay and slew at every receiving pin")
    played.add_argument("cases", nargs="+", help="case folders, such as tests/cases/metal2_min_whole")
    played.add_argument("--netlists", default="build/extracted", help="the folder of the cells' extracted netlists")
    played.add_argument("--aggressor-level", type=int, choices=(0, 1), default=0,
                       help="the level at which the quiet aggressor is held")
    played.add_argument("--build", default="build")
    played.add_argument("--workers", type=int, default=pool.workers())
    played.set_defaults(handler=net_playback.main)

    checks = commands.add_parser("check", help="a check of written files against their own sources")
    checked = checks.add_subparsers(dest="check", required=True)
    written_nets = checked.add_parser("nets", help="every case's coupling, ground capacitance and receivers "
                                                   "against its case.toml and the layer RC")
    written_nets.add_argument("--cases", default="tests/cases")
    written_nets.add_argument("--lib", default="lib/wisket_tt.lib", help="the Liberty that OpenSTA reads with them")
    written_nets.set_defaults(handler=lambda args: net_check.main(args.cases, args.lib))

    open_items = commands.add_parser("pending", help="print the open items and refuse an accuracy row among them")
    open_items.add_argument("path", nargs="?", default="signoff/pending")
    open_items.add_argument("--limits", default="signoff/wisket.limits.toml")
    open_items.add_argument("--configuration", default="signoff/wisket.toml")
    open_items.set_defaults(handler=lambda args: pending.main(args.path, limits=args.limits,
                                                              configuration=args.configuration))

    mapping = commands.add_parser("map", help="map small designs onto each Liberty with Yosys")
    mapping.add_argument("--lib", action="append", required=True, help="a Liberty to map onto, once per file")
    mapping.set_defaults(handler=lambda args: synthesis.main(args.lib))

    args = parser.parse_args(argv)
    args.command_line = "wisket " + " ".join(shlex.quote(word) for word in (sys.argv[1:] if argv is None else argv))
    return args.handler(args)


if __name__ == "__main__":
    sys.exit(main())
