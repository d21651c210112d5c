import os
import sys
import time
from pathlib import Path

from arquet import ROOT
from arquet.build import commit_views, write_view
from arquet.cells import CELLS
from arquet.sim.characterise import Job, run_jobs
from arquet.sim.deck import DeckError
from arquet.sim.grid import CornerError, corners as spec_corners
from arquet.sim.library import area_from_lef, liberty_text, library_name, load_result, specify
from arquet.sim import skew
from arquet.sim.measure import SimError
from arquet.views import datasheet, verilog

COMMITTED = {"lib": "lib", "v": "verilog", "datasheets": "doc/datasheets"}


def characterisable(cell):
    return bool(cell.outputs)


def sim(names, corner_names, out=None, jobs=None, update=False, echo=print):
    out = Path(out or ROOT / "build")
    corners = spec_corners()
    if not corner_names:
        raise SimError(f"no corner given; the specification has {', '.join(corners)}")
    unknown = [name for name in corner_names if name not in corners]
    if unknown:
        raise SimError(f"no corner {', '.join(unknown)}; the specification has {', '.join(corners)}")
    chosen = [corners[name] for name in dict.fromkeys(corner_names)]
    names = list(dict.fromkeys(names))
    cells = {name: CELLS[name]() for name in CELLS}
    for name in names:
        if name not in cells:
            raise SimError(f"no cell {name}; the library has {', '.join(cells)}")

    # characterisation
    work = []
    for name in names:
        cell = cells[name]
        if not characterisable(cell):
            continue
        netlist = out / "extracted" / f"{name}.spice"
        if not netlist.exists():
            raise SimError(f"{netlist} is missing; run signoff extract signoff/arquet.toml first")
        for corner in chosen:
            work.append(Job(cell, corner, netlist, out / "sim" / name / corner.name))
    started = time.monotonic()
    for job, result in run_jobs(work, jobs or os.cpu_count() or 1):
        counts = result["counts"]
        echo(f"{job.cell.name} at {job.corner.name}: {counts['transients']} transients, "
             f"{counts['operating points']} operating points")
    if work:
        echo(f"characterisation wall time: {time.monotonic() - started:.1f} s")

    # rail skew of the input stage
    if skew.CELL in names:
        for corner in chosen:
            folder = out / "sim" / skew.CELL / corner.name
            result = skew.measure_skew(out / "extracted" / f"{skew.CELL}.spice", corner, folder / "skew")
            skew.save(result, folder / "skew.json")
            echo(result.message)

    # views from every cell's current results
    areas = {name: area_from_lef(out / "lef" / f"{name}.lef") for name in cells}
    results = {}
    for corner in corners.values():
        for name, cell in cells.items():
            if characterisable(cell):
                netlist = out / "extracted" / f"{name}.spice"
                try:
                    results[(name, corner.name)] = load_result(cell, corner, out / "sim" / name / corner.name,
                                                               netlist)
                except SimError:
                    if corner in chosen:
                        raise
    written = []
    for corner in chosen:
        by_cell = {name: results[(name, corner.name)] for name in cells if (name, corner.name) in results}
        text = liberty_text(list(cells.values()), corner, by_cell, areas)
        written.append(write_view(out / "lib" / f"{library_name(corner)}.lib", text))

    typical = next(c for c in corners.values() if c.process == "tt")
    slow = next(c for c in corners.values() if c.process == "ss")
    missing = [name for name, cell in cells.items() if characterisable(cell)
               and ((name, typical.name) not in results or (name, slow.name) not in results)]
    if missing:
        echo(f"Verilog and datasheets not written: {', '.join(missing)} lacks current results at "
             f"{typical.name} and {slow.name}")
    else:
        for name, cell in cells.items():
            lines = []
            if characterisable(cell):
                lines = specify(cell, results[(name, typical.name)], results[(name, slow.name)])
            written.append(write_view(out / "v" / f"{name}.v", verilog.write(cell, specify=lines)))
            by_corner = {c.name: results[(name, c.name)] for c in (typical, slow) if (name, c.name) in results}
            picture = out / "datasheets" / f"{name}.png"
            datasheet.picture(out / "gds" / f"{name}.gds", picture)
            skews = {}
            for corner in (typical, slow):
                found = out / "sim" / name / corner.name / "skew.json"
                if name == skew.CELL and found.exists():
                    skews[corner.name] = skew.load(found)
            text = datasheet.write(cell, areas[name], by_corner, [typical, slow], picture, skews)
            written.append(write_view(out / "datasheets" / f"{name}.md", text))

    if update:
        commit_views(written, COMMITTED)
    return written


def main(args):
    names = list(CELLS) if args.all else args.cells
    if not names:
        print("arquet: sim needs a cell name or --all", file=sys.stderr)
        return 2
    try:
        sim(names, [name.strip() for name in args.corner.split(",") if name.strip()], args.out, args.jobs,
            args.update)
    except (SimError, DeckError, CornerError, datasheet.DatasheetError) as error:
        print(f"arquet: {error}", file=sys.stderr)
        return 1
    return 0
