import multiprocessing
import re
import shutil
import signal
import tempfile
from pathlib import Path

from arquet import ROOT, processes
from arquet.files import replace_whole
from arquet.cells import CELLS
from arquet.layout import cache, gds
from arquet.layout.fill import draw_fill
from arquet.layout.generator import RowGenerator
from arquet.layout.tap import draw_tap
from arquet.rules import RuleTable, require_clean
from arquet.template import Template
from arquet.sim.measure import SimError
from arquet.views import cdl, lef, verilog
from arquet.views.specify import StaleLiberty, liberty_paths, specify_from_liberty

COMMITTED = {"cdl": "cells", "lef": "lef", "v": "verilog"}
LIBRARY_LEF = "arquet.lef"


class ViewError(Exception):
    pass


def draw(cell, rules, template):
    if cell.devices:
        return RowGenerator(rules, template).draw(cell)
    if "fill" in cell.name:
        return draw_fill(cell.name, cell.width_sites, template)
    return draw_tap(cell.name, rules, template)


def drawn(name):
    rules = RuleTable.load()
    return draw(CELLS[name](), rules, Template.load(rules))


def ignore_interrupt():
    # the parent alone answers Ctrl-C and ends the pool, so that no worker prints a traceback
    signal.signal(signal.SIGINT, signal.SIG_IGN)


def draw_all(names, jobs=None):
    """The layouts of the cells named, drawn in parallel processes, in the order named."""
    jobs = min(jobs or processes.cores(), len(names))
    if jobs <= 1:
        return [drawn(name) for name in names]
    pool = multiprocessing.Pool(jobs, initializer=ignore_interrupt)
    try:
        layouts = pool.map(drawn, names)
    except BaseException:
        pool.terminate()
        raise
    else:
        pool.close()
    finally:
        pool.join()
    return layouts


def specify_lines(cell, echo):
    """The specify block of a cell's model from the committed Liberty files, or none for a cell that
    they do not hold yet, which the first characterisation then writes."""
    if not cell.outputs:
        return []
    held = []
    for _, path in liberty_paths():
        try:
            text = path.read_text(encoding="utf-8")
        except OSError as error:
            raise SimError(f"cannot read {path}: {error}") from None
        except UnicodeDecodeError as error:
            raise SimError(f"{path} is not UTF-8 text: {error.reason} at byte {error.start}") from None
        held.append(re.search(rf"^\s*cell\s*\(\s*\"?{cell.name}\"?\s*\)", text, re.M) is not None)
    if not any(held):
        echo(f"{cell.name}: the committed Liberty has no timing yet, so its model has no specify block")
        return []
    try:
        return specify_from_liberty(cell)
    except StaleLiberty as error:
        echo(f"{cell.name}: the committed Liberty times other arcs than the cell now has ({error}), so its "
             "model has no specify block until the cell is characterised again")
        return []


def build(names, out=None, update=False, echo=print, jobs=None):
    out = Path(out or ROOT / "build")
    with Views(out) as views:
        require_clean()
        rules = RuleTable.load()
        template = Template.load(rules)

        # models first, since they read the committed Liberty files, which may stop the build
        cells = {name: CELLS[name]() for name in names}
        models = {name: verilog.write(cell, specify=specify_lines(cell, echo)) for name, cell in cells.items()}

        # take the digest before drawing: a rule table or template edited while the cells are drawn
        # then leaves their saved layouts stale instead of passing them as current
        sources = cache.digest()
        layouts = {}
        for name, layout in zip(names, draw_all(names, jobs)):
            cell = cells[name]
            layouts[name] = (cell, layout)
            gds.write([layout], views.hold(out / "gds" / f"{name}.gds"))
            cache.save(layout, views.hold(out / "layout" / f"{name}{cache.SUFFIX}").parent, sources)
            views.write(out / "cdl" / f"{name}.cdl", cdl.write(cell, rules["unit_width"], rules["unit_length"]))
            views.write(out / "lef" / f"{name}.lef", lef.write(layout, cell, template.site_name))
            views.write(out / "v" / f"{name}.v", models[name])
        site = lef.write_site(template.site_name, template.site_width, template.height)
        views.write(out / "lef" / f"{template.site_name}.lef", site)

        # the library LEF once every cell of the library has its own
        macros = [views.where(out / "lef" / f"{entry}.lef") for entry in CELLS]
        if all(path.exists() for path in macros):
            text = lef.write_library(site, [path.read_text() for path in macros])
            views.write(out / "lef" / LIBRARY_LEF, text)
        views.publish(COMMITTED if update else None)
    return layouts


def check_folder(path):
    """Refuses a folder that cannot be made because a file stands at its place or above it."""
    path = Path(path).absolute()
    for folder in (path, *path.parents):
        if folder.is_dir():
            return
        if folder.exists() or folder.is_symlink():
            if folder == path:
                raise ViewError(f"{path} is a file, not a folder")
            raise ViewError(f"{path} cannot be made: {folder} is a file, not a folder")


def write_whole(target, fill):
    """Writes one file through a temporary file beside it and a rename, so that no reader ever finds
    half of it; fill writes the temporary file."""
    target = Path(target)
    check_folder(target.parent)
    target.parent.mkdir(parents=True, exist_ok=True)
    return replace_whole(target, fill)


def place(source, target):
    return write_whole(target, lambda temporary: shutil.copyfile(source, temporary))


def write_text(path, text):
    return write_whole(path, lambda temporary: temporary.write_text(text))


class Views:
    """The views of one command, held in a folder of their own until the whole command has succeeded,
    then each written to its place in the build folder, and with --update to its committed place."""

    def __init__(self, out):
        self.out = Path(out)
        check_folder(self.out)
        self.held = {}
        self.removed = []
        self.folder = None

    def __enter__(self):
        self.folder = Path(tempfile.mkdtemp(prefix="arquet-views-"))
        return self

    def __exit__(self, *failure):
        shutil.rmtree(self.folder, ignore_errors=True)

    def hold(self, path):
        """The file that a view of path is written to until it is published."""
        path = Path(path)
        held = self.folder / str(len(self.held)) / path.name
        held.parent.mkdir()
        self.held[path] = held
        return held

    def write(self, path, text):
        self.hold(path).write_text(text)
        return Path(path)

    def where(self, path):
        """Where a view can be read now: its held copy, or else its place in the build folder."""
        return self.held.get(Path(path), Path(path))

    def remove(self, path):
        """A stale view to remove once the command has succeeded."""
        self.removed.append(Path(path))

    def publish(self, places=None):
        for path, held in self.held.items():
            place(held, path)
        for path in self.removed:
            path.unlink(missing_ok=True)
        if places:
            for path, held in self.held.items():
                if path.parent.name in places:
                    place(held, ROOT / places[path.parent.name] / path.name)
