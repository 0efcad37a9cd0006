"""Operating points written by wrdata."""

import os
from pathlib import Path

from deltacharge import wrdata


def run_folder():
    """Folder of the current run, where the deck wrote its data."""
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def read_points(path, names, count=None):
    """Return each row of an operating-point file as a dict of the named vectors.

    names gives the vectors in the order that the deck wrote them.
    """
    data = wrdata.read(path, columns=len(names))
    if count is not None and data.shape[0] != count:
        raise ValueError(f"{path}: {data.shape[0]} operating points, expected {count}")
    return [dict(zip(names, (float(value) for value in row[1:]))) for row in data]


def read_point(path, names):
    """Return the one operating point of a file as a dict of the named vectors."""
    return read_points(path, names, count=1)[0]
