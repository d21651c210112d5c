import re

from arquet import ROOT

KEY = re.compile(r"(\S+)(?:\s+(\S.*))?\Z")


class PendingError(ValueError):
    pass


def rows(path=None):
    """The rows of the pending list of the sign-off configuration, as key and reason."""
    path = path or ROOT / "signoff" / "pending"
    try:
        text = path.read_text()
    except OSError as error:
        raise PendingError(f"cannot read the pending list: {error}") from None
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = KEY.fullmatch(line.strip())
        if match is None or not match.group(2):
            raise PendingError(f"{path}:{number}: a row needs a key and a reason: {line!r}")
        if match.group(1) in found:
            raise PendingError(f"{path}:{number}: {match.group(1)} is listed twice")
        found[match.group(1)] = match.group(2)
    return found


def listed(key, path=None):
    return key in rows(path)
