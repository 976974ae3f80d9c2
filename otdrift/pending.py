"""The open list"""
import re

# Accuracy checks never stand open: signoff's arcs and reference, the kit
# median, unseen points and timed paths, named anywhere in a key. Stems are
# searched with the separators taken out, so joined and plural forms are
# refused too, and a few innocent keys with them.
ACCURACY_STEMS = ("arc", "reference", "median", "unseen", "offgrid", "timed", "timing",
                  "path")
ROW = re.compile(r"^(\S+)\s+(\S.*)$")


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


def accuracy_rows(rows):
    found = []
    for key, reason in rows:
        letters = re.sub(r"[^a-z]", "", key.lower())
        if any(stem in letters for stem in ACCURACY_STEMS):
            found.append((key, reason))
    return found
