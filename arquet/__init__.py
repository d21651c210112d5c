from pathlib import Path

MARKER = Path("rules") / "sg13g2.toml"


def project_root(start=None):
    """The nearest folder at or above start, the current folder by default, that holds the rule
    table, or None where there is none."""
    here = Path(start or Path.cwd()).resolve()
    for folder in (here, *here.parents):
        if (folder / MARKER).is_file():
            return folder
    return None


def misplaced_marker(start=None):
    """The nearest rule table path at or above start that exists but is not a file, or None."""
    here = Path(start or Path.cwd()).resolve()
    for folder in (here, *here.parents):
        if (folder / MARKER).exists() and not (folder / MARKER).is_file():
            return folder / MARKER
    return None


# every command works on the project it is run in, never on the folder the package came from;
# outside a project the current folder stands in, and the commands that need one refuse to run
ROOT = project_root() or Path.cwd().resolve()
