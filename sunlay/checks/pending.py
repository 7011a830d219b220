"""Our own checks' misses against the list of open items, signoff/pending.

A check names each miss by a key of the form sunlay:CHECK:..., as signoff/pending keys its
rows. A miss whose key is a row of the list is a listed miss: it is printed and the run
goes on to exit 0, as signoff treats its own pending rows. Any other miss fails the run. A
check that cannot run is no miss and fails whatever the list holds.
"""

import re
import sys
from pathlib import Path

PENDING = Path("signoff/pending")
ROW = re.compile(r"^(\S+)\s+(\S.*)$")
KEY = re.compile(r"^sunlay:[\w.+-]+(:[\w.+-]+)*$")


class PendingError(RuntimeError):
    """A list of open items that is missing or cannot be read."""


def rows(path=None):
    """{key: reason} of the list. A missing file, a line without a key and a reason, or a
    key listed twice fails."""
    path = path or PENDING
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PendingError(f"the list of open items cannot be read: {error}") from None
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = ROW.match(line)
        if not match:
            raise PendingError(f"{path} line {number}: no key and reason: {line!r}")
        key, reason = match.groups()
        if key in found:
            raise PendingError(f"{path} line {number}: {key} is listed twice")
        found[key] = reason
    return found


def status(misses, path=None, out=None):
    """Prints each miss, given as (key, what was seen), and returns 1 where any is not a
    row of the list, else 0. The list is read even where nothing missed, so that a run
    without it fails."""
    path, out = path or PENDING, out or sys.stderr
    listed = rows(path)
    result = 0
    for key, seen in misses:
        if not KEY.match(key):
            raise PendingError(f"a miss is named by {key!r}, which is no key of ours")
        if key in listed:
            print(f"listed miss {key}: {seen} (a row of {path})", file=out)
        else:
            print(f"MISS {key}: {seen} (no row of {path})", file=out)
            result = 1
    return result
