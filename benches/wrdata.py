"""Reader of ngspice wrdata files written with wr_singlescale and wr_vecnames."""
from pathlib import Path

import numpy as np


def read_table(path, scale, error):
    """Column names and rows of numbers. The first column must be named scale.

    Every fault raises error with the file's name: a missing file, fewer than two rows,
    a header that does not start with scale, an unreadable or non-finite number, or a row
    of another length than the header.
    """
    path = Path(path)
    if not path.exists():
        raise error(f"{path}: no data file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise error(f"{path}: too few lines")
    names = [name.lower() for name in lines[0].split()]
    if not names or names[0] != scale:
        raise error(f"{path}: first line must name the columns, starting with {scale}")
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:]])
    except ValueError as failure:
        raise error(f"{path}: unreadable number ({failure})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise error(f"{path}: {len(names)} names but rows of another length")
    if not np.all(np.isfinite(data)):
        raise error(f"{path}: non-finite values")
    return names, data
