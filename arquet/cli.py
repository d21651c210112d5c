import argparse
import signal
import sys

import arquet
from arquet import processes
from arquet.cells import CELLS, cell_names


class Parser(argparse.ArgumentParser):
    """Command-line errors in one line that starts with arquet:, like every other failure."""

    def error(self, message):
        command = self.prog.removeprefix("arquet").strip()
        print(f"arquet: {command + ': ' if command else ''}{message}", file=sys.stderr)
        sys.exit(2)


def positive(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"{text} is not a positive number")
    return value


def failures():
    """The errors of the package and of its inputs, which end a command in one line."""
    import tomllib

    from arquet.build import ViewError
    from arquet.demo.cla8 import DemoError
    from arquet.demo.density import DensityError
    from arquet.demo.icarus import DemoCheckError
    from arquet.demo.timing import TimingError
    from arquet.layout.gds import LayerMapError
    from arquet.layout.generator import LayoutError
    from arquet.layout.shapes import GridError
    from arquet.pending import PendingError
    from arquet.rules import RuleError
    from arquet.sim.arcs import ArcError
    from arquet.sim.deck import DeckError
    from arquet.sim.grid import CornerError
    from arquet.sim.measure import SimError
    from arquet.synth import SynthError
    from arquet.template import TemplateError
    from arquet.views.cdl import SchematicError
    from arquet.views.datasheet import DatasheetError
    from arquet.views.lef import AbstractError
    from arquet.views.liberty import LibertyError
    from arquet.functions import FunctionError
    return (DemoError, DensityError, DemoCheckError, TimingError, LayerMapError, LayoutError, GridError, PendingError,
            RuleError,
            ArcError, DeckError, CornerError, SimError, SynthError, TemplateError, SchematicError, DatasheetError,
            AbstractError, LibertyError, FunctionError, ViewError, tomllib.TOMLDecodeError, UnicodeDecodeError, OSError)


def one_line(error):
    lines = [line.strip() for line in str(error).splitlines() if line.strip()]
    if not lines:
        return type(error).__name__
    return lines[0] + (f" (and {len(lines) - 1} more)" if len(lines) > 1 else "")


def main(argv=None):
    args = parser().parse_args(argv)
    if args.command != "synth" and arquet.project_root() is None:
        misplaced = arquet.misplaced_marker()
        if misplaced is not None:
            print(f"arquet: {misplaced} is a folder, and the rule table that marks an arquet project must be a file",
                  file=sys.stderr)
            return 2
        print(f"arquet: no arquet project here: no folder at or above the current one holds {arquet.MARKER}",
              file=sys.stderr)
        return 2
    try:
        return run(args)
    except (KeyboardInterrupt, processes.Interrupted):
        # a second Ctrl-C while the tools are stopped would only print a traceback
        signal.signal(signal.SIGINT, signal.SIG_IGN)
        processes.stop_all()
        print("arquet: interrupted", file=sys.stderr)
        return 130
    except failures() as error:
        print(f"arquet: {one_line(error)}", file=sys.stderr)
        return 1


def parser():
    parser = Parser(prog="arquet")
    commands = parser.add_subparsers(dest="command", required=True, parser_class=Parser)

    rules = commands.add_parser("rules", help="the rule table")
    rules.add_argument("action", choices=["check"])
    rules.add_argument("--table", help="rule table to check (default: rules/sg13g2.toml)")
    rules.add_argument("--document", help="layout rules document to check against (default: the kit's)")

    build = commands.add_parser("build", help="draw cells and write their views")
    build.add_argument("kind", nargs="?", help="cell kind, such as pg or tap")
    build.add_argument("--style", help="circuit style, such as dcvspg")
    build.add_argument("--all", action="store_true", help="every cell of the library")
    build.add_argument("--jobs", type=positive, help="cells drawn at once (default: the number of cores)")
    build.add_argument("--out", help="build folder (default: build)")
    build.add_argument("--update", action="store_true", help="also copy the views to their committed places")

    sim = commands.add_parser("sim", help="characterise cells and write Liberty, Verilog and datasheets")
    sim.add_argument("cells", nargs="*", help="cell names, such as arq_pg_dcvspg_1")
    sim.add_argument("--all", action="store_true", help="every cell of the library")
    sim.add_argument("--corner", default="typ,slow", help="corners, comma separated (default: typ,slow)")
    sim.add_argument("--jobs", type=positive, help="ngspice sessions at once (default: the number of cores)")
    sim.add_argument("--out", help="build folder (default: build)")
    sim.add_argument("--update", action="store_true", help="also copy the views to their committed places")

    synth = commands.add_parser("synth", help="pass-gate trees by recursive Karnaugh-map minimisation")
    synth.add_argument("expression", help="function in the paper's notation, such as 'an bn (c d + cn dn) + (a + b) c'")
    synth.add_argument("--control", required=True, help="control variables, comma separated")
    synth.add_argument("--tree", help="a tree to check against the expression instead of synthesising one")

    study = commands.add_parser("study", help="run a study and write its results page")
    study.add_argument("name", choices=["drbuf-depth"])
    study.add_argument("--jobs", type=positive, help="ngspice runs at once (default: the number of cores)")
    study.add_argument("--out", help="build folder (default: build)")
    study.add_argument("--update", action="store_true", help="also copy the results to doc/results")

    compare = commands.add_parser("compare", help="time the three sums and the kit's XOR2 in chains of like cells")
    compare.add_argument("what", choices=["sum"])
    compare.add_argument("--jobs", type=positive, help="ngspice runs at once (default: the number of cores)")
    compare.add_argument("--out", help="build folder (default: build)")
    compare.add_argument("--update", action="store_true", help="also copy the results page to doc/results")

    demo = commands.add_parser("demo", help="write the demonstrator's netlist or its ORFS platform")
    demo.add_argument("part", choices=["cla8", "platform", "icarus", "sta", "power", "results", "density",
                                       "antenna"])
    demo.add_argument("--block", default="cla8", choices=["cla8", "cla8_dcvspg", "cla8_kit"],
                      help="block whose netlist is written, checked or measured (default: cla8, the block with "
                           "the rival sum banks)")
    demo.add_argument("--width", type=int, default=8, help="adder width (default: 8, the only one built)")
    demo.add_argument("--out", help="netlist file or platform folder (default: demo/BLOCK/BLOCK.v or "
                                    "build/platform/arquet)")
    demo.add_argument("--netlist", help="netlist that icarus checks (default: the routed netlist of the block)")

    return parser


def run(args):
    if args.command == "demo":
        return run_demo(args)
    if args.command == "study":
        return run_study(args)
    if args.command == "compare":
        return run_compare(args)
    if args.command == "synth":
        return run_synth(args)
    if args.command == "sim":
        from arquet.characterisation import main as run_sim
        return run_sim(args)
    if args.command == "rules":
        from arquet.rules import main_check
        return main_check(args.table, document=args.document)

    if args.all:
        names = list(CELLS)
    elif args.kind:
        try:
            names = cell_names(args.kind, args.style)
        except KeyError as error:
            print(f"arquet: {error.args[0]}", file=sys.stderr)
            return 2
    else:
        print("arquet: build needs a cell kind or --all", file=sys.stderr)
        return 2
    from arquet.build import build as run_build
    from arquet.layout.generator import LayoutError
    try:
        layouts = run_build(names, args.out, args.update, jobs=args.jobs)
    except LayoutError as error:
        print(f"arquet: {error}", file=sys.stderr)
        return 1
    for name, (_, layout) in layouts.items():
        print(f"{name}: {layout.width:.2f} x {layout.height:.2f} um, {len(layout.shapes)} shapes")
    return 0


def run_synth(args):
    from arquet.synth import MismatchError, SynthError, compare, report, synthesize
    control = [name.strip() for name in args.control.split(",")] if args.control.strip() else []
    try:
        if args.tree is None:
            print(report(synthesize(args.expression, control)))
            return 0
        variables, rows = compare(args.expression, args.tree, control)
    except MismatchError as error:
        print(f"arquet: synth: {error}", file=sys.stderr)
        return 1
    except SynthError as error:
        print(f"arquet: synth: {error}", file=sys.stderr)
        return 2
    total = 1 << len(variables)
    if not rows:
        print(f"the tree equals the expression at all {total} inputs")
        return 0
    print(f"the tree differs from the expression at {len(rows)} of {total} inputs")
    print(f"  {' '.join(variables)}  tree  expression")
    for bits, tree_value, expression_value in rows:
        print(f"  {' '.join(str(bit) for bit in bits)}  {int(tree_value)}     {int(expression_value)}")
    return 1


def run_demo(args):
    from pathlib import Path

    from arquet import ROOT
    from arquet.build import write_text
    from arquet.demo import cla8, platform
    from arquet.sim.measure import SimError

    if args.part in ("sta", "power", "results"):
        return run_measure(args)
    if args.part == "antenna":
        from arquet.demo.antenna import main as check_antennas
        return check_antennas(args.block)
    if args.part == "density":
        if args.block != "cla8":
            print("arquet: the density check runs on cla8, the block that signoff checks", file=sys.stderr)
            return 1
        from arquet.demo import density
        from arquet.demo.blocks import BLOCKS
        routed = BLOCKS["cla8"].results / "6_final.gds"
        try:
            core, die, violations = density.check_block(routed, ROOT / "build" / "demo" / "density")
        except density.DensityError as error:
            print(f"arquet: {error}", file=sys.stderr)
            return 1
        print(f"cla8 core {core:.1f} um2 in a die of {die:.1f} um2, a frame of {density.MARGIN} um on every side")
        for violation in violations:
            print(f"density violation: {violation}")
        print(f"density: {'PASS' if not violations else 'FAIL'}")
        return 0 if not violations else 1
    if args.part in ("cla8", "icarus") and args.block == "cla8_kit":
        print("arquet: cla8_kit is synthesised by ORFS from demo/cla8_kit, so it has no generated netlist",
              file=sys.stderr)
        return 1
    banks = args.block == "cla8"
    if args.part == "icarus":
        from arquet.demo import icarus
        from arquet.demo.blocks import BLOCKS
        netlist = Path(args.netlist or BLOCKS[args.block].results / "6_final.v")
        if args.netlist and not netlist.is_file():
            state = "a folder, not a netlist" if netlist.is_dir() else "missing"
            print(f"arquet: demo icarus --netlist {netlist}: the netlist given is {state}", file=sys.stderr)
            return 1
        if not netlist.exists():
            print(f"arquet: {netlist} is missing; route the block first with make blocks", file=sys.stderr)
            return 1
        try:
            count = icarus.check(netlist, icarus.MODELS, ROOT / "build" / "demo" / "icarus" / args.block,
                                 banks=banks)
        except icarus.DemoCheckError as error:
            print(f"arquet: {error}", file=sys.stderr)
            return 1
        checked = "{CO, S}, S_DCVS and S_CMOS agree" if banks else "{CO, S} agrees"
        print(f"{netlist}: {count} vectors checked, {checked} with A + B + CI in every one")
        return 0
    try:
        if args.part == "platform":
            folder = platform.assemble(Path(args.out or ROOT / "build" / "platform" / "arquet"))
            print(f"platform written to {folder}")
            return 0
        netlist = cla8.build(args.width, banks=banks)
    except (cla8.DemoError, SimError) as error:
        print(f"arquet: {error}", file=sys.stderr)
        return 1
    path = Path(args.out or ROOT / "demo" / args.block / f"{args.block}.v")
    if path.is_dir():
        print(f"arquet: demo cla8 --out {path}: a folder, and the netlist needs a file name", file=sys.stderr)
        return 1
    write_text(path, cla8.verilog(netlist, args.width))
    counts = {}
    for cell, _, _ in netlist.instances:
        counts[cell] = counts.get(cell, 0) + 1
    print(f"{path}: " + ", ".join(f"{count} {cell}" for cell, count in sorted(counts.items())))
    return 0


def run_measure(args):
    import json
    import os
    from pathlib import Path

    from arquet import ROOT
    from arquet.build import write_text
    from arquet.demo import power, timing
    from arquet.demo.blocks import BLOCKS, cell_area
    from arquet.sim.grid import corners

    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    if args.part == "results":
        from arquet.demo.results import write_results
        try:
            path = write_results(ROOT / "build" / "demo" / "measured", Path(args.out or ROOT / "build" / "results"))
        except (OSError, ValueError, KeyError) as error:
            print(f"arquet: {error}", file=sys.stderr)
            return 1
        print(f"wrote {path}")
        return 0

    block = BLOCKS[args.block]
    for routed in ("6_final.v", "6_final.spef"):
        if not (block.results / routed).exists():
            print(f"arquet: {block.results / routed} is missing; route the block first with make blocks",
                  file=sys.stderr)
            return 1
    folder = ROOT / "build" / "demo" / "measured" / block.name
    typical = corners()["typ"]
    try:
        if args.part == "power":
            netlist = block.results / "6_final.v"
            if block.own:
                models = sorted(str(path) for path in (ROOT / "verilog").glob("*.v"))
                liberties = [ROOT / "lib" / f"arquet_{typical.library_name}.lib"]
            else:
                folder_v = Path(pdk_root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
                models = [folder_v / "sg13g2_udp.v", folder_v / "sg13g2_stdcell.v"]
                liberties = []
            result = power.block_power(netlist, block.module, models, liberties, block.results / "6_final.spef",
                                       block.sdc, typical, pdk_root, folder / "power")
            write_text(folder / "power.json", json.dumps(dict(result, vectors=power.VECTORS, period_ns=power.PERIOD_NS),
                                                         indent=1) + "\n")
            print(f"{block.name} at typ: {result['total_w'] * 1e6:.2f} uW over {power.VECTORS} random vectors, "
                  f"one every {power.PERIOD_NS} ns")
            return 0
        result = timing.time_block(folder / "timing", list(corners().values()), pdk_root, block.results,
                                   block.module, sdc=block.sdc, own=block.own)
        netlist_block = timing.read_netlist(block.results / "6_final.v", block.module)
        liberties = ([ROOT / "lib" / f"arquet_{typical.library_name}.lib"] if block.own else []) + \
            [timing.kit_liberty(typical, pdk_root)]
        areas = {"core_um2": block.core_area(), "cells_um2": cell_area(netlist_block, liberties),
                 "instances": len(netlist_block.instances)}
    except (timing.TimingError, ValueError) as error:
        print(f"arquet: {error}", file=sys.stderr)
        return 1
    summary = {"block": block.name, "spice_ns": result["spice_ns"], "ratio": result["ratio"],
               "passed": result["passed"], **areas,
               "corners": {name: {"start": entry["path"].start, "end": entry["path"].end,
                                  "delay_ns": entry["delay_ns"], "arrival_ns": entry["path"].arrival_ns,
                                  "largest_load_pf": max(entry["loads"].values(), default=0.0),
                                  "largest_load_net": max(sorted(entry["loads"]), default="",
                                                          key=lambda net: entry["loads"][net])}
                           for name, entry in result["corners"].items()}}
    write_text(folder / "timing.json", json.dumps(summary, indent=1) + "\n")
    for name, entry in summary["corners"].items():
        load = (f", largest pass-pin load {entry['largest_load_pf'] * 1000:.1f} fF on {entry['largest_load_net']}"
                if entry["largest_load_net"] else "")
        print(f"{block.name} at {name}: {entry['start']} to {entry['end']}, {entry['delay_ns']:.3f} ns from port "
              f"to port{load}")
    print(f"{block.name} typ path in ngspice: {result['spice_ns']:.3f} ns, OpenSTA over ngspice {result['ratio']:.3f}, "
          f"limits {timing.RATIO_LIMITS[0]} to {timing.RATIO_LIMITS[1]}: {'pass' if result['passed'] else 'fail'}")
    return ratio_verdict(block.name, result["passed"])


def ratio_verdict(block, passed, pending=None):
    """The exit of a block's timing: a ratio out of its limits is an open item only while the pending
    list holds it."""
    from arquet.pending import listed

    if passed:
        return 0
    key = f"miss:{block}_path_ratio"
    if listed(key, pending):
        print(f"{block}: the ratio misses its limits and stands open on the pending list as {key}")
        return 0
    return 1


def run_study(args):
    from pathlib import Path

    from arquet import ROOT
    from arquet.build import Views
    from arquet.sim.grid import CornerError, corners
    from arquet.sim.measure import SimError
    from arquet.studies import drbuf_depth

    out = Path(args.out or ROOT / "build")
    with Views(out) as views:
        try:
            chosen_corners = list(corners().values())
            results = drbuf_depth.run_study(chosen_corners, out, args.jobs)
            chosen = drbuf_depth.choose(results)
        except (SimError, CornerError) as error:
            print(f"arquet: {error}", file=sys.stderr)
            return 1
        folder = out / "results"
        views.write(folder / "drbuf_depth.rst", drbuf_depth.report(results, chosen_corners, chosen))
        views.write(folder / "drbuf_depth.toml", drbuf_depth.choice_text(chosen))
        views.publish({"results": "doc/results"} if args.update else None)
    for (depth, corner), result in sorted(results.items()):
        state = "" if not result["unsettled"] else f", does not settle: {result['unsettled']}"
        print(f"depth {depth} at {corner}: rising {result['rise']:.1f} ps, falling {result['fall']:.1f} ps{state}")
    print(f"chosen depth: {chosen}")
    return 0


def run_compare(args):
    import json
    from pathlib import Path

    from arquet import ROOT
    from arquet.build import Views
    from arquet.sim.grid import CornerError, corners
    from arquet.sim.measure import SimError
    from arquet.studies import comparison

    out = Path(args.out or ROOT / "build")
    with Views(out) as views:
        try:
            chosen = list(corners().values())
            table = comparison.run_comparison(chosen, out, args.jobs)
        except (SimError, CornerError) as error:
            print(f"arquet: {error}", file=sys.stderr)
            return 1
        views.write(out / "compare" / "comparison.json", json.dumps(table, indent=1) + "\n")
        views.write(out / "results" / "comparison.rst", comparison.page(table, chosen))
        views.publish({"results": "doc/results"} if args.update else None)
    for corner in chosen:
        print(f"{corner.name}: " + " | ".join(comparison.COLUMNS[1:]))
        for row in comparison.table_rows(table[corner.name]):
            print(f"{corner.name}: " + " | ".join(row[1:]))
    for corner in chosen:
        print(comparison.answer(corner.name, table[corner.name]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
