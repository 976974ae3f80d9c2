"""The open list"""
import os
import re

# Accuracy checks never stand open: signoff's arcs and reference, the kit
# median, unseen points and timed paths, named anywhere in a key. Stems are
# searched with the separators taken out, so joined and plural forms are
# refused too, and a few innocent keys with them.
ACCURACY_STEMS = ("arc", "reference", "median", "unseen", "offgrid", "timed", "timing",
                  "path")
ROW = re.compile(r"^(\S+)\s+(\S.*)$")
# a fault of signoff itself may stand open with the project's own check named in its place
TOOL = re.compile(r"^tool:.*\bown check: (\S+?)[.,;]?(?:\s|$)")


class PendingError(ValueError):
    """An open list that can't be read."""


def read(path):
    """Rows of the open list as (key, reason); comments and blank lines are passed over."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as err:
        raise PendingError(f"{path}: {err.strerror}") from None
    rows = []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        match = ROW.match(text)
        if not match or ":" not in match.group(1):
            raise PendingError(f"{path}:{number}: not a row of a key and a reason: {text!r}")
        rows.append((match.group(1), match.group(2)))
    return rows


def accuracy_rows(rows, root="."):
    """Rows that name an accuracy check, other than those of a fault of signoff
    itself whose reason begins with 'tool:' and names the project's own check
    that stands in ('own check: PATH'), which must exist under root."""
    found = []
    for key, reason in rows:
        letters = re.sub(r"[^a-z]", "", key.lower())
        if any(stem in letters for stem in ACCURACY_STEMS) and not stands_in(reason, root):
            found.append((key, reason))
    return found


def stands_in(reason, root="."):
    """The own check that a tool row names, if it exists under root."""
    match = TOOL.match(reason)
    if not match:
        return None
    path = os.path.join(root, match.group(1))
    return match.group(1) if os.path.isfile(path) else None
