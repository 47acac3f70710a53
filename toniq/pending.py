# ----------------------------------------------------------------------------
# pending.py : the list of unmet figures, printed and screened
# ----------------------------------------------------------------------------

import sys

from toniq.kit import ROOT

PENDING = ROOT / "signoff" / "pending"

# Accuracy gates fail CI when missed and may never be left open
SIGNOFF_ACCURACY = ("arcs", "reference")
OWN_ACCURACY = ("paths", "unseen", "kit_median", "accuracy")


class PendingError(RuntimeError):
    pass


def rows(text):
    """(key, reason) of every row; a row without a reason of three words or more is an error."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2 or len(parts[1].split()) < 3:
            raise PendingError(f"pending line {number}: '{line.strip()}' has no reason of three words or more")
        if parts[0].count(":") < 1:
            raise PendingError(f"pending line {number}: key '{parts[0]}' is not NAME:CHECK or toniq:PART")
        found.append((parts[0], parts[1].strip()))
    keys = [key for key, _ in found]
    if len(set(keys)) != len(keys):
        raise PendingError(f"pending has a key twice: {sorted({key for key in keys if keys.count(key) > 1})}")
    return found


def accuracy_rows(found):
    """Rows that leave an accuracy gate open: signoff's arcs and reference checks, or the project's own."""
    bad = []
    for key, reason in found:
        name, check = key.split(":", 2)[:2]
        if name == "toniq" and any(check == word or check.startswith(word + ":") for word in OWN_ACCURACY):
            bad.append(key)
        elif name != "toniq" and check in SIGNOFF_ACCURACY:
            bad.append(key)
    return bad


def left_out(found, kit_name):
    """Corners of a kit left out of its written libraries, in signoff's form KIT:liberty:CORNER/present."""
    corners = set()
    for key, _ in found:
        name, check, item = (key.split(":", 2) + ["", ""])[:3]
        if name == kit_name and check == "liberty" and item.endswith("/present") and item.count("/") == 1:
            corners.add(item[:-len("/present")])
    return corners


def read_left_out(kit_name, path=PENDING):
    """The left-out corners of a kit as the committed pending list names them."""
    if not path.is_file():
        raise PendingError(f"{path} is missing")
    return left_out(rows(path.read_text()), kit_name)


def main():
    if not PENDING.is_file():
        print(f"toniq: {PENDING.relative_to(ROOT)} is missing", file=sys.stderr)
        return 1
    text = PENDING.read_text()
    print(text, end="" if text.endswith("\n") else "\n")
    try:
        found = rows(text)
    except PendingError as error:
        print(f"toniq: {error}", file=sys.stderr)
        return 1
    if bad := accuracy_rows(found):
        print(f"toniq: an accuracy gate stands on the pending list: {', '.join(bad)}", file=sys.stderr)
        return 1
    print(f"{len(found)} pending rows, none of them an accuracy gate")
    return 0


if __name__ == "__main__":
    sys.exit(main())
