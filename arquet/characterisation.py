import sys
import threading
import time
from pathlib import Path

from arquet import ROOT, processes
from arquet.build import Views, check_folder
from arquet.cells import CELLS
from arquet.cells.kit import KIT_CELLS, kit_cells, kit_corner_liberty, kit_size, liberty_figures
from arquet.sim.characterise import Job, run_jobs
from arquet.sim.deck import DeckError
from arquet.sim.grid import CornerError, corners as spec_corners
from arquet.sim.library import area_from_lef, library_name, load_result
from arquet.sim import skew
from arquet.sim.measure import SimError
from arquet.views import datasheet, verilog
from arquet.views import library as library_page
from arquet.views.liberty import liberty_text
from arquet.views.specify import specify

COMMITTED = {"lib": "lib", "v": "verilog", "datasheets": "doc/datasheets", "results": "doc/results"}
EXTRACT = "signoff extract signoff/arquet.toml"


def characterisable(cell):
    return bool(cell.outputs)


def run_timed(work, workers, echo):
    """Runs the jobs in parallel and prints each one's run time as it ends."""
    printing = threading.Lock()

    def timed(job):
        started = time.monotonic()
        [(_, result)] = run_jobs([job], 1)
        elapsed = time.monotonic() - started
        counts = result["counts"]
        with printing:
            echo(f"{job.cell.name} at {job.corner.name}: {counts['transients']} transients, "
                 f"{counts['operating points']} operating points, {result['cpu_s']:.1f} s of CPU, "
                 f"{elapsed:.1f} s")
        return job, elapsed

    return processes.parallel(timed, work, workers)


def lacking(names, what):
    return f"{', '.join(names)} {'lacks' if len(names) == 1 else 'lack'} {what}"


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
        if name not in cells and name not in KIT_CELLS:
            raise SimError(f"no cell {name}; the library has {', '.join(cells)}, and the library page sets "
                           f"the kit's {', '.join(KIT_CELLS)} beside them")
    typical = next(c for c in corners.values() if c.process == "tt")
    slow = next(c for c in corners.values() if c.process == "ss")

    # a build folder that cannot be made stops the command before any run
    check_folder(out)

    # kit cells, described from the kit's files and checked against its Liberty before any run
    libraries = {name: kit_corner_liberty(corner) for name, corner in corners.items()}
    kit = kit_cells(typical, library=libraries[typical.name])
    for name in names:
        if name in kit:
            for corner in chosen:
                liberty_figures(kit[name], libraries[corner.name])

    # characterisation
    work = []
    for name in names:
        cell = cells[name] if name in cells else kit[name]
        if not characterisable(cell):
            continue
        netlist = out / "extracted" / f"{name}.spice"
        if not netlist.exists():
            command = f"{EXTRACT} {' '.join(KIT_CELLS)}" if name in kit else EXTRACT
            raise SimError(f"{netlist} is missing; run {command} first")
        for corner in chosen:
            work.append(Job(cell, corner, netlist, out / "sim" / name / corner.name))
    started = time.monotonic()
    seconds = run_timed(work, jobs or processes.cores(), echo)
    if work:
        echo(f"characterisation wall time: {time.monotonic() - started:.1f} s")
    kit_seconds = [elapsed for job, elapsed in seconds if job.cell.name in kit]
    if kit_seconds:
        sessions = f"{len(kit_seconds)} session{'s' if len(kit_seconds) != 1 else ''}"
        echo(f"kit cells of the library page: {sum(kit_seconds):.1f} s in {sessions}")

    # rail skew of the input stage
    if skew.CELL in names:
        for corner in chosen:
            folder = out / "sim" / skew.CELL / corner.name
            result = skew.measure_skew(out / "extracted" / f"{skew.CELL}.spice", corner, folder / "skew")
            skew.save(result, folder / "skew.json")
            echo(result.message)

    with Views(out) as views:
        # current results of every cell, which the views need whole; a cell that lacks one leaves its
        # views unwritten and the command still succeeds, since what was asked for was characterised
        areas = {name: area_from_lef(out / "lef" / f"{name}.lef") for name in cells
                 if (out / "lef" / f"{name}.lef").exists()}
        unbuilt = [name for name in cells if name not in areas]
        results = {}
        for corner in corners.values():
            for name, cell in cells.items():
                if characterisable(cell):
                    try:
                        results[(name, corner.name)] = load_result(cell, corner, out / "sim" / name / corner.name,
                                                                   out / "extracted" / f"{name}.spice")
                    except SimError:
                        pass
        every_cell = "arquet sim --all characterises every cell"
        if unbuilt:
            echo(f"Liberty, Verilog, datasheets and library page not written: {lacking(unbuilt, 'a LEF')} in "
                 f"{out / 'lef'}, which arquet build --all writes")
            return []

        # Liberty of each corner
        written = []
        for corner in chosen:
            missing = [name for name, cell in cells.items()
                       if characterisable(cell) and (name, corner.name) not in results]
            if missing:
                echo(f"{library_name(corner)}.lib not written: "
                     f"{lacking(missing, f'current results at {corner.name}')}; {every_cell} at every corner")
                continue
            by_cell = {name: results[(name, corner.name)] for name in cells if (name, corner.name) in results}
            text = liberty_text(list(cells.values()), corner, by_cell, areas)
            written.append(views.write(out / "lib" / f"{library_name(corner)}.lib", text))

        # Verilog and datasheets
        missing = [name for name, cell in cells.items() if characterisable(cell)
                   and ((name, typical.name) not in results or (name, slow.name) not in results)]
        if missing:
            echo(f"Verilog and datasheets not written: "
                 f"{lacking(missing, f'current results at {typical.name} and {slow.name}')}; {every_cell} at both")
        else:
            typical_library = views.where(out / "lib" / f"{library_name(typical)}.lib")
            for name, cell in cells.items():
                lines = []
                if characterisable(cell):
                    lines = specify(cell, results[(name, typical.name)], results[(name, slow.name)])
                written.append(views.write(out / "v" / f"{name}.v", verilog.write(cell, specify=lines)))
                by_corner = {c.name: results[(name, c.name)] for c in (typical, slow) if (name, c.name) in results}
                drawings = datasheet.drawings(cell, out / "gds" / f"{name}.gds", typical_library)
                for picture, text in drawings.items():
                    written.append(views.write(out / "datasheets" / picture, text))
                skews = {}
                for corner in (typical, slow):
                    found = out / "sim" / name / corner.name / "skew.json"
                    if name == skew.CELL and found.exists():
                        skews[corner.name] = skew.load(found)
                text = datasheet.write(cell, areas[name], by_corner, [typical, slow], skews)
                written.append(views.write(out / "datasheets" / f"{name}.md", text))

        # library page, once every cell and kit cell has results at both corners
        page = out / "results" / library_page.PAGE
        kit_results = {}
        for name, cell in kit.items():
            for corner in (typical, slow):
                try:
                    kit_results[(name, corner.name)] = load_result(cell, corner, out / "sim" / name / corner.name,
                                                                   out / "extracted" / f"{name}.spice")
                except SimError:
                    pass
        absent = [name for name in library_page.page_cells() + library_page.page_kit_cells()
                  if any((name, corner.name) not in (kit_results if name in kit else results)
                         for corner in (typical, slow))]
        if absent:
            views.remove(page)
            echo(f"library page not written: {lacking(absent, f'current results at {typical.name} and {slow.name}')}")
        else:
            text = library_text(cells, kit, results, kit_results, libraries, areas, out, (typical, slow))
            written.append(views.write(page, text))
        views.publish(COMMITTED if update else None)
    return written


def library_text(cells, kit, results, kit_results, libraries, areas, out, corners):
    unplaced = [name for name, cell in cells.items() if characterisable(cell) and cell.devices
                and name not in library_page.page_cells()]
    if unplaced:
        raise SimError(f"{', '.join(unplaced)} has no group on the library page")
    entries = {}
    for name in library_page.page_cells():
        cell = cells[name]
        entries[name] = library_page.Entry(
            cell, library_page.lef_width(out / "lef" / f"{name}.lef"), areas[name],
            library_page.wiring_ff(out / "extracted" / f"{name}.spice", name),
            {c.name: library_page.nominal_figures(cell, results[(name, c.name)]) for c in corners},
            access=library_page.pin_access(out / "lef" / f"{name}.lef", name))
    for name in library_page.page_kit_cells():
        cell = kit[name]
        width, height = kit_size(name)
        entries[name] = library_page.Entry(
            cell, width, round(width * height, 6), library_page.wiring_ff(out / "extracted" / f"{name}.spice", name),
            {c.name: library_page.nominal_figures(cell, kit_results[(name, c.name)]) for c in corners},
            {c.name: liberty_figures(cell, libraries[c.name]) for c in corners}, kit=True,
            access=library_page.pin_access(library_page.kit_lef(), name))
    names = {c.name: libraries[c.name].names[0] for c in corners}
    return library_page.write(entries, corners, names)


def main(args):
    names = list(CELLS) + list(KIT_CELLS) if args.all else args.cells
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
