import hashlib
import pickle
from pathlib import Path

import klayout

from arquet import ROOT
from arquet.files import replace_whole
from arquet.layout.shapes import CellLayout

PACKAGE = Path(__file__).resolve().parents[1]
SUFFIX = ".pickle"


def sources():
    """The files that a drawing reads, each with the name it has in the digest: the package's layout
    code, the cells and the modules they build on, and the project's rule table and template."""
    package = sorted((PACKAGE / "layout").glob("*.py")) + sorted((PACKAGE / "cells").glob("*.py"))
    package += [PACKAGE / name for name in ("circuit.py", "rules.py", "template.py", "build.py", "synth.py")]
    project = sorted((ROOT / "rules").glob("*.toml")) + sorted((ROOT / "template").glob("*.toml"))
    return [(path.relative_to(PACKAGE.parent).as_posix(), path) for path in package] + \
        [(path.relative_to(ROOT).as_posix(), path) for path in project]


def digest():
    # the merging of Metal1 and Metal2 goes through KLayout's regions, so its version counts as a source
    hashed = hashlib.sha256(f"klayout {klayout.__version__}\n".encode())
    for name, path in sources():
        data = path.read_bytes() if path.is_file() else None
        hashed.update(f"{name} {'missing' if data is None else len(data)}\n".encode())
        hashed.update(data or b"")
    return hashed.hexdigest()


def path_of(name, folder):
    return Path(folder) / f"{name}{SUFFIX}"


def save(layout, folder, sources_digest=None):
    """Writes the layout with the digest of the sources it was drawn from, by default the present
    ones, through a temporary file, so that no reader finds half of it."""
    target = path_of(layout.name, folder)
    target.parent.mkdir(parents=True, exist_ok=True)
    sources = sources_digest or digest()

    def fill(temporary):
        with temporary.open("wb") as file:
            pickle.dump(sources, file, pickle.HIGHEST_PROTOCOL)
            pickle.dump(layout, file, pickle.HIGHEST_PROTOCOL)

    return replace_whole(target, fill)


def load(name, folder, sources_digest=None):
    """The layout saved for the cell, or None where it is missing, unreadable or drawn from other
    sources than the present ones."""
    path = path_of(name, folder)
    try:
        with path.open("rb") as file:
            if pickle.load(file) != (sources_digest or digest()):
                return None
            layout = pickle.load(file)
    except Exception:
        # garbled bytes can make the unpickler raise almost any error, and each calls for a fresh drawing
        return None
    if not isinstance(layout, CellLayout) or layout.name != name:
        return None
    return layout
