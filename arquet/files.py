import os
from pathlib import Path


def replace_whole(target, fill):
    """Writes one file through a temporary file beside it and a rename, so that no reader ever finds
    half of it; fill writes the temporary file."""
    target = Path(target)
    temporary = target.with_name(f".{target.name}.{os.getpid()}.part")
    try:
        fill(temporary)
        os.replace(temporary, target)
    except BaseException:
        temporary.unlink(missing_ok=True)
        raise
    return target


def replace_text(target, text):
    return replace_whole(target, lambda temporary: temporary.write_text(text))
