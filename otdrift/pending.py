"""The open list"""
import re

# signoff's accuracy checks and the project's timed paths never stand open
ACCURACY = re.compile(r"^[^:\s]+:(arcs|reference)(:|$)|^timed:")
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
    return [(key, reason) for key, reason in rows if ACCURACY.search(key)]
