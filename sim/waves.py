# =============================================================================
# waves.py  ngspice wrdata reader
# =============================================================================
import numpy as np


class WaveError(Exception):
    pass


def _key(name):
    key = name.strip().lower()
    if key.startswith("v(") and key.endswith(")"):
        key = key[2:-1]
    return key


class Waves:
    """Columns of one wrdata file, looked up by vector name."""

    def __init__(self, names, data):
        self.names = tuple(names[1:])
        self.time = data[:, 0]
        self._columns = {}
        for index, name in enumerate(names):
            key = _key(name)
            if key in self._columns:
                raise WaveError(f"vector {name} appears twice in the header")
            self._columns[key] = data[:, index]

    def __getitem__(self, name):
        try:
            return self._columns[_key(name)]
        except KeyError:
            raise WaveError(f"no vector {name!r}, the file holds {', '.join(self.names)}") from None

    def __contains__(self, name):
        return _key(name) in self._columns


def read_wrdata(path, scale="time"):
    """Read a wrdata file written with wr_singlescale and wr_vecnames; scale names its first column."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise WaveError(f"{path}: {error}") from None

    rows = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not rows:
        raise WaveError(f"{path}: empty file")
    names = rows.pop(0)[1]
    if names[0].lower() != scale or len(names) < 2:
        raise WaveError(f"{path}: no header line starting with {scale} and a vector name")

    # parse rows
    values, numbers = [], []
    for number, fields in rows:
        if len(fields) != len(names):
            raise WaveError(f"{path}:{number}: {len(fields)} fields, the header has {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise WaveError(f"{path}:{number}: a field is not a number") from None
        if values and row == values[-1]:
            continue  # ngspice can write the final time point twice
        values.append(row)
        numbers.append(number)
    if len(values) < 2:
        raise WaveError(f"{path}: fewer than 2 rows of data")

    # check values and time
    data = np.array(values)
    bad = np.flatnonzero(~np.isfinite(data).all(axis=1))
    if bad.size:
        raise WaveError(f"{path}:{numbers[bad[0]]}: a field is not finite")
    bad = np.flatnonzero(np.diff(data[:, 0]) <= 0)
    if bad.size:
        raise WaveError(f"{path}:{numbers[bad[0] + 1]}: {scale} does not increase")
    return Waves(names, data)
