import os
import re
import shutil
import sys
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from arquet import ROOT, processes

CONFIG = ROOT / "demo" / "cla8" / "config.mk"
TOP = "cla8"
KIT = "ihp-sg13g2"
TIMEOUT_S = 600

# frame the block by 270 um on every side, the least whole-um margin that passes together with every
# larger margin tried, up to 300 um. The fill grids make the metal densities swing by about 0.4 % with
# the margin, so 265, 267 and 268 pass on a crest while 266 and 269 miss M3.j to M5.j.
MARGIN = 270

EDGE_SEAL = (39, 0)
SEAL_BOUNDARY = (39, 4)
FILLS = {"Activ": (1, 22), "GatPoly": (5, 22), "Metal1": (8, 22), "Metal2": (10, 22), "Metal3": (30, 22),
         "Metal4": (50, 22), "Metal5": (67, 22), "TopMetal1": (126, 22), "TopMetal2": (134, 22)}

# keep the kit's fill off the routed block, so that its parasitics stay those of the flow's SPEF
NO_FILL = ((1, 23), (5, 23), (160, 0))

DENSITY_HEADERS = ("Global Density Violation", "Local Density Window Violation")
FIGURE = re.compile(r"(\w+)\s*:\s*(.*)")
PERCENT = re.compile(r"(-?\d+(?:\.\d+)?)(?: \((min|max)\))?")
MARKER = re.compile(r"(polygon|box|edge|edge-pair|path|float|text): (.*)", re.DOTALL)
AREA = re.compile(r"^export\s+(DIE_AREA|CORE_AREA)\s*=\s*(.*)$", re.MULTILINE)


class DensityError(RuntimeError):
    pass


@dataclass(frozen=True)
class Violation:
    """A rule of the density deck that the die breaks, with the deck's figures in percent when it gives them."""
    rule: str
    ratio: float | None = None
    limit: float | None = None
    bound: str | None = None

    def __str__(self):
        if self.ratio is None:
            return self.rule
        return f"{self.rule} {self.ratio:.3f} % ({self.bound} {self.limit:.3f} %)"


def kit_folder(kit=None):
    kit = Path(kit) if kit else Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT
    if not (kit / "libs.tech" / "klayout").is_dir():
        raise DensityError(f"the kit has no KLayout folder: {kit / 'libs.tech' / 'klayout'}")
    return kit


def kit_file(kit, relative, what):
    path = kit / "libs.tech" / "klayout" / "tech" / relative
    if not path.is_file():
        raise DensityError(f"{what} is missing: {path}")
    return path


def klayout():
    path = shutil.which("klayout")
    if path is None:
        raise DensityError("klayout is not on PATH")
    return path


def environment(kit, folder):
    # give every KLayout its own temporary folder: the kit's PCell library writes its preprocessed
    # modules there under fixed names and deletes them, so two runs sharing /tmp break each other
    temporary = folder / "tmp"
    temporary.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ)
    env.update(PDK_ROOT=str(kit.parent), PDK=kit.name, KLAYOUT_PATH=str(kit / "libs.tech" / "klayout"),
               TMPDIR=str(temporary))
    return env


def run(command, folder, env, step):
    try:
        result = processes.run(command, cwd=folder, env=env, timeout=TIMEOUT_S)
    except processes.TimedOut:
        raise DensityError(f"{step} ran past {TIMEOUT_S} s in {folder}") from None
    output = result.stdout + result.stderr
    (folder / f"{step}.log").write_text(output)
    return result.returncode, output


def last_lines(output, count=3, width=200):
    return "; ".join(line.strip()[:width] for line in output.strip().splitlines()[-count:])


def block_boxes(config=CONFIG):
    """The die and core boxes of the block in um, from the flow's configuration."""
    config = Path(config)
    if not config.is_file():
        raise DensityError(f"the block's flow configuration is missing: {config}")
    areas = {}
    for name, value in AREA.findall(config.read_text()):
        try:
            box = tuple(float(number) for number in value.split())
        except ValueError:
            raise DensityError(f"{config}: {name} is not four numbers: {value!r}") from None
        if len(box) != 4 or box[2] <= box[0] or box[3] <= box[1]:
            raise DensityError(f"{config}: {name} is not a box: {value!r}")
        areas[name] = box
    for name in ("DIE_AREA", "CORE_AREA"):
        if name not in areas:
            raise DensityError(f"{config} sets no {name}")
    return areas["DIE_AREA"], areas["CORE_AREA"]


def area(box):
    return (box[2] - box[0]) * (box[3] - box[1])


def layer_region(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer)))


def sealed_die(path, top, die_box, block_box):
    """Checks that the seal ring spans the die and that the block sits in its hole."""
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(top)
    if cell is None:
        raise DensityError(f"{path} has no cell {top}")
    boundary = layer_region(layout, cell, SEAL_BOUNDARY).merged()
    if boundary.count() != 1 or boundary.bbox() != die_box.to_itype(layout.dbu):
        raise DensityError(f"the seal ring's boundary in {path} is {boundary.bbox().to_dtype(layout.dbu)}, "
                           f"not the die {die_box}")
    hole = layer_region(layout, cell, EDGE_SEAL).merged().holes()
    if not (db.Region(block_box.to_itype(layout.dbu)) - hole).is_empty():
        raise DensityError(f"the seal ring in {path} crosses the block at {block_box}")
    return layout, cell


def build_die(routed_gds, folder, margin=MARGIN, fill=True, kit=None, top=TOP, config=CONFIG):
    """The block framed by margin um on every side inside the kit's seal ring, filled by the kit's filler.

    Returns the die's GDS, the block's core area and the die area in um2.
    """
    # inputs
    routed_gds = Path(routed_gds).resolve()
    if not routed_gds.is_file():
        raise DensityError(f"the routed block is missing: {routed_gds}")
    kit = kit_folder(kit)
    sealring = kit_file(kit, "scripts/sealring.py", "the kit's seal ring script")
    filler = kit_file(kit, "scripts/filler.py", "the kit's fill script")
    for part in ("ActGatP", "Metal", "TopMetal"):
        kit_file(kit, f"macros/sg13g2_filler_{part}.lym", "the kit's fill macro")
    program = klayout()
    block_die, block_core = block_boxes(config)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    env = environment(kit, folder)

    # frame
    layout = db.Layout()
    layout.read(str(routed_gds))
    block = layout.cell(top)
    if block is None or block.parent_cells() != 0:
        raise DensityError(f"{routed_gds} has no top cell {top}")
    offset = round(margin / layout.dbu)
    if offset <= 0 or abs(offset * layout.dbu - margin) > layout.dbu / 1000:
        raise DensityError(f"margin {margin} um is not a positive multiple of the {layout.dbu} um grid")
    expected = db.DBox(*block_die)
    if block.bbox() != expected.to_itype(layout.dbu):
        raise DensityError(f"{top} in {routed_gds} spans {block.dbbox()}, not the die {expected} of {config}")
    die = layout.create_cell(f"{top}_die")
    die.insert(db.CellInstArray(block.cell_index(), db.Trans(db.Vector(offset, offset))))
    block_box = expected.moved(db.DVector(margin, margin))
    for layer in NO_FILL:
        die.shapes(layout.layer(*layer)).insert(block_box)
    die_box = db.DBox(0, 0, expected.width() + 2 * margin, expected.height() + 2 * margin)
    framed = folder / f"{die.name}_frame.gds"
    layout.write(str(framed))

    # seal ring
    # pass the die's height as width and its width as height: sealring.py hands width to the PCell's
    # w, which the PCell draws along y
    sealed = folder / f"{die.name}_sealed.gds"
    sealed.unlink(missing_ok=True)
    status, output = run([program, "-n", "sg13g2", "-zz", "-r", str(sealring), "-rd", f"input={framed}",
                          "-rd", f"width={die_box.height():.3f}", "-rd", f"height={die_box.width():.3f}",
                          "-rd", f"output={sealed}"], folder, env, "sealring")
    if status != 0 or not sealed.is_file():
        raise DensityError(f"sealring.py exits with {status}: {last_lines(output)}")
    sealed_die(sealed, die.name, die_box, block_box)
    result = sealed

    # fill
    if fill:
        filled = folder / f"{die.name}.gds"
        filled.unlink(missing_ok=True)
        status, output = run([program, "-n", "sg13g2", "-zz", "-r", str(filler), "-rd", f"output_file={filled}",
                              str(sealed)], folder, env, "filler")
        if status != 0 or not filled.is_file():
            raise DensityError(f"filler.py exits with {status}: {last_lines(output)}")
        layout, cell = sealed_die(filled, die.name, die_box, block_box)
        empty = [name for name, layer in FILLS.items() if layer_region(layout, cell, layer).is_empty()]
        if empty:
            raise DensityError(f"filler.py put no {', '.join(empty)} fill in {filled}")
        result = filled
    return result, round(area(block_core), 6), round(die_box.width() * die_box.height(), 6)


def figures(texts, where):
    """The measured and limit percentages of a density item, from its text values after the header."""
    found = {}
    for text in texts:
        match = FIGURE.fullmatch(text)
        if not match or match[1] in found:
            raise DensityError(f"{where}: unparsed figure {text!r}")
        found[match[1]] = match[2].strip()
    if "ratio_percent" not in found or "limit_percent" not in found:
        raise DensityError(f"{where}: the item gives no ratio_percent or limit_percent")
    ratio, limit = PERCENT.fullmatch(found["ratio_percent"]), PERCENT.fullmatch(found["limit_percent"])
    if not ratio or ratio[2] or not limit or not limit[2]:
        raise DensityError(f"{where}: unparsed percentages {found['ratio_percent']!r} and "
                           f"{found['limit_percent']!r}")
    measured, bound = float(ratio[1]), float(limit[1])
    if (measured >= bound) if limit[2] == "min" else (measured <= bound):
        raise DensityError(f"{where}: {measured} % does not break the {limit[2]} limit of {bound} %")
    return measured, bound, limit[2]


def unquoted(text):
    text = (text or "").strip()
    if len(text) > 1 and text[0] == text[-1] == "'":
        text = text[1:-1]
    return text


def read_report(report, top=None):
    """The violations in a report of the kit's density deck, or a DensityError if it is missing or unclear."""
    # header
    report = Path(report)
    if not report.is_file():
        raise DensityError(f"the density report is missing: {report}")
    try:
        root = ElementTree.parse(report).getroot()
    except ElementTree.ParseError as error:
        raise DensityError(f"the density report {report} cannot be parsed: {error}") from None
    if root.tag != "report-database":
        raise DensityError(f"{report} is not a KLayout report database")
    generator = root.findtext("generator") or ""
    if "density.drc" not in generator:
        raise DensityError(f"{report} does not come from the kit's density deck: {generator!r}")
    if top is not None and unquoted(root.findtext("top-cell")) != top:
        raise DensityError(f"{report} checks {root.findtext('top-cell')!r}, not {top}")
    categories, items = root.find("categories"), root.find("items")
    if categories is None or items is None:
        raise DensityError(f"{report} has no categories or no items section")
    rules = {unquoted(category.findtext("name")) for category in categories.findall("category")}

    # items
    violations = []
    for number, item in enumerate(items, 1):
        where = f"{report.name}, item {number}"
        rule = unquoted(item.findtext("category"))
        if item.tag != "item" or rule not in rules:
            raise DensityError(f"{where}: unknown rule {rule!r}")
        markers = []
        for value in item.iterfind("values/value"):
            match = MARKER.fullmatch(value.text or "")
            if not match:
                raise DensityError(f"{where}: unparsed value {value.text!r}")
            markers.append((match[1], unquoted(match[2]) if match[1] == "text" else match[2]))
        if not any(kind != "text" for kind, _ in markers):
            raise DensityError(f"{where}: {rule} has no marker")
        texts = [text for kind, text in markers if kind == "text"]
        if not texts:
            violations.append(Violation(rule))
        elif texts[0] in DENSITY_HEADERS:
            violations.append(Violation(rule, *figures(texts[1:], where)))
        else:
            raise DensityError(f"{where}: unparsed text {texts[0]!r}")
    return violations


def check_density(gds, folder, top, kit=None):
    """The violations that the kit's density deck finds on the whole of the top cell."""
    # inputs
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise DensityError(f"the layout to check is missing: {gds}")
    kit = kit_folder(kit)
    deck = kit_file(kit, "drc/run_drc.py", "the kit's DRC runner")
    kit_file(kit, "drc/rule_decks/density.drc", "the kit's density deck")
    klayout()
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    env = environment(kit, folder)

    # fresh run folder
    run_folder = folder / "density"
    if run_folder.exists():
        shutil.rmtree(run_folder)

    # deck
    status, output = run([sys.executable, str(deck), f"--path={gds}", "--density_only", f"--run_dir={run_folder}",
                          f"--topcell={top}"], folder, env, "density")
    if status not in (0, 1) or "Traceback" in output:
        raise DensityError(f"run_drc.py exits with {status}: {last_lines(output)}")

    # report
    stem = f"{gds.stem}_{top}_density"
    log = run_folder / f"{stem}.log"
    if not log.is_file() or "KLayout DRC run for density table completed" not in log.read_text():
        raise DensityError(f"the density deck stops before its end ({status}): {last_lines(output)}")
    violations = read_report(run_folder / f"{stem}.lyrdb", top)

    # verdict
    # require the verdict line as well as the status, as run_drc.py exits with 1 on violations and on
    # its own errors alike
    verdict = "Check Failed" if violations else "Check Passed"
    if status != (1 if violations else 0) or verdict not in output:
        found = ", ".join(map(str, violations)) or "no violation"
        raise DensityError(f"run_drc.py exits with {status} on a report of {found}: {last_lines(output)}")
    return violations


def check_block(routed_gds, folder, margin=MARGIN, kit=None):
    """Frames, seals and fills the routed block, then runs the kit's density deck on the whole die.

    Returns the core area and die area in um2 and the list of violations, empty when the die passes.
    """
    filled, core_area, die_area = build_die(routed_gds, folder, margin, kit=kit)
    violations = check_density(filled, folder, f"{TOP}_die", kit)
    return core_area, die_area, violations
