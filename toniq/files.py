# ----------------------------------------------------------------------------
# files.py : outputs written whole or not at all
# ----------------------------------------------------------------------------

import os
import tempfile
from pathlib import Path


def write_text(path, text: str) -> Path:
    """Write beside the target and rename, so no reader ever sees half a file."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".tmp")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise
    return path
