# ----------------------------------------------------------------------------
# lef.py : cell areas from LEF macro sizes
# ----------------------------------------------------------------------------

from __future__ import annotations

import re
from pathlib import Path


class LefError(RuntimeError):
    pass


def _sizes(path: Path) -> dict[str, tuple[float, float] | None]:
    text = path.read_text(encoding="utf-8", errors="replace")
    tokens = re.sub(r"#[^\n]*", " ", text).split()

    sizes = {}
    macro = None
    position = 0
    while position < len(tokens):
        token = tokens[position]
        following = tokens[position + 1] if position + 1 < len(tokens) else None

        if token == "MACRO" and following is not None:
            macro = following
            sizes.setdefault(macro, None)
            position += 2
            continue

        if token == "END" and macro is not None and following == macro:
            macro = None
            position += 2
            continue

        # SITE definitions also carry SIZE, so only statements inside a MACRO count
        if token == "SIZE" and macro is not None:
            statement = tokens[position + 1:position + 5]
            if len(statement) != 4 or statement[1] != "BY" or statement[3] != ";":
                raise LefError(f"{path}: MACRO {macro} has a malformed SIZE statement")
            if sizes[macro] is not None:
                raise LefError(f"{path}: MACRO {macro} has more than one SIZE")
            try:
                sizes[macro] = (float(statement[0]), float(statement[2]))
            except ValueError:
                raise LefError(f"{path}: MACRO {macro} SIZE is not numeric") from None
            position += 5
            continue

        position += 1

    if macro is not None:
        raise LefError(f"{path}: MACRO {macro} has no END")
    return sizes


def areas(path, cells) -> dict[str, float]:
    path = Path(path)
    if not path.is_file():
        raise LefError(f"{path}: LEF file not found")
    sizes = _sizes(path)

    result = {}
    for name in cells:
        if name not in sizes:
            raise LefError(f"{path}: no MACRO {name}")
        if sizes[name] is None:
            raise LefError(f"{path}: MACRO {name} has no SIZE")
        width, height = sizes[name]
        result[name] = width * height
    return result
