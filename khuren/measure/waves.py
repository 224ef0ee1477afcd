# ==============================================================================
# waves.py: read ngspice wrdata tables
# ==============================================================================
import numpy as np

from .edges import MeasurementError


def read_wrdata(path, names):
    """Columns of a wrdata file written with one scale and vector names, by name."""
    try:
        with open(path) as handle:
            head = handle.readline().split()
            table = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"can't read {path}: {error}") from None
    if not head or head[0].lower() != "time":
        raise MeasurementError(f"{path} does not start with a time column")
    if table.shape[1] != len(head) or table.shape[0] < 2:
        raise MeasurementError(f"{path} has {table.shape[1]} columns under {len(head)} names")
    columns = {name.lower(): table[:, index] for index, name in enumerate(head)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise MeasurementError(f"{path} lacks {', '.join(missing)}")
    return {name: columns[name.lower()] for name in ["time", *names]}
