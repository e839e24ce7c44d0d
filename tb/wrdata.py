"""Reader for ngspice wrdata files written with wr_singlescale and wr_vecnames."""
import numpy as np


def read(path, scale):
    """Column names and rows of a wrdata file whose first column is the named scale.

    Raises OSError for a missing file and ValueError for anything it cannot parse whole.
    """
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if not header or header[0] != scale:
        raise ValueError(f"{path}: no {scale} column in the header")
    if not rows:
        raise ValueError(f"{path}: no data")
    try:
        data = np.array([[float(word) for word in row] for row in rows])
    except ValueError as error:
        raise ValueError(f"{path}: unparsed line ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise ValueError(f"{path}: rows do not match the header")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite value")
    return header, data
