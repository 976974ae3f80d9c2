"""The open list"""
import re

# Accuracy checks never stand open: signoff's arcs and reference, the kit
# median, unseen points and timed paths, named anywhere in a key.
ACCURACY_WORDS = {"arcs", "arc", "reference", "references", "median", "unseen", "timed",
                  "path", "paths"}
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


def words(key):
    return set(re.findall(r"[a-z]+", key.lower()))


def accuracy_rows(rows):
    return [(key, reason) for key, reason in rows if words(key) & ACCURACY_WORDS]
