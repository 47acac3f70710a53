# ----------------------------------------------------------------------------
# files.py : outputs written whole or not at all
# ----------------------------------------------------------------------------

import os
import tempfile
from pathlib import Path

from toniq.kit import shown


# mkstemp makes owner-only files, so each output gets the mode a plain open would give it
_UMASK = os.umask(0)
os.umask(_UMASK)


class OutputError(RuntimeError):
    """An output that could not be written, with its path."""


def write_text(path, text: str) -> Path:
    """Write beside the target and rename, so no reader ever sees half a file."""
    path = Path(path)
    temporary = None
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".tmp")
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.chmod(temporary, 0o666 & ~_UMASK)
        os.replace(temporary, path)
    except OSError as error:
        if temporary:
            Path(temporary).unlink(missing_ok=True)
        reason = error.strerror or str(error)
        where = f" ({error.filename})" if error.filename and str(error.filename) != str(temporary) else ""
        raise OutputError(f"could not write {shown(path)}: {reason}{where}") from None
    except BaseException:
        if temporary:
            Path(temporary).unlink(missing_ok=True)
        raise
    return path
