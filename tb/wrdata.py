"""Reader for ngspice wrdata files written with wr_singlescale and wr_vecnames."""
import os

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


def run_file(given, name, parser):
    """The data file a post script reads: the one given, else NAME in the run folder ($SIGNOFF_DIR)."""
    if given is not None:
        return given
    if "SIGNOFF_DIR" not in os.environ:
        parser.error("no data file and no SIGNOFF_DIR")
    return os.path.join(os.environ["SIGNOFF_DIR"], name)


def transient_columns(path, names):
    """The named columns (lower case) of a transient's wrdata file, repeated time points dropped.

    Raises OSError for a missing file and ValueError for a garbled one, a missing column or time
    running backwards."""
    header, data = read(path, "time")
    columns = {name.lower(): data[:, k] for k, name in enumerate(header)}
    missing = [name for name in names if name not in columns]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)}")
    if np.any(np.diff(columns["time"]) < 0):
        raise ValueError(f"{path}: time runs backwards")
    keep = np.concatenate(([True], np.diff(columns["time"]) > 0))
    return {name: values[keep] for name, values in columns.items()}
