# ngspice raw files

from pathlib import Path

import numpy as np
from spicelib import RawRead


class RawFileError(ValueError):
    pass


class Raw:
    def __init__(self, path, plotname, vectors):
        self.path = Path(path)
        self.plotname = plotname
        self.names = list(vectors)
        self._vectors = {}
        for name, data in vectors.items():
            if name.lower() in self._vectors:
                raise RawFileError(f"{self.path}: vector names {name!r} differ only in case")
            self._vectors[name.lower()] = data

        scale = vectors[self.names[0]]
        if np.iscomplexobj(scale):
            if np.any(scale.imag != 0):
                raise RawFileError(f"{self.path}: scale {self.names[0]!r} is not real")
            scale = scale.real
        self.scale = scale

    def __getitem__(self, name):
        try:
            return self._vectors[name.lower()]
        except KeyError:
            raise RawFileError(
                f"{self.path}: no vector {name!r} (the file holds {', '.join(self.names)})"
            ) from None

    def __contains__(self, name):
        return name.lower() in self._vectors

    def __repr__(self):
        return f"Raw({str(self.path)!r}, {self.plotname!r}, {len(self.scale)} points)"


def read_raw(path):
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: no such file")

    # Wrap every spicelib failure because it raises several exception types for bad files
    try:
        reader = RawRead(path, traces_to_read="*", dialect="ngspice", verbose=False)
        plots = reader.plots
        if not plots:
            raise RawFileError(f"{path}: no plot with data, the header is incomplete or this is no raw file")
        if len(plots) > 1:
            raise RawFileError(f"{path}: holds {len(plots)} plots, write one plot per file")
        plot = plots[0]
        header = plot.get_raw_properties()
        names = plot.get_trace_names()
        vectors = {name: np.array(plot.get_wave(name)) for name in names}
    except RawFileError:
        raise
    except KeyError as error:
        raise RawFileError(f"{path}: header lacks the field {error.args[0]!r}") from error
    except Exception as error:
        raise RawFileError(f"{path}: not a readable ngspice raw file ({error})") from error

    _check_counts(path, header, vectors)
    _check_data_length(path, header, len(names))
    _check_finite(path, vectors)
    return Raw(path, header.get("Plotname", ""), vectors)


def _check_counts(path, header, vectors):
    points = int(header["No. Points"])
    variables = int(header["No. Variables"])

    # Compare the header counts with what spicelib found
    if variables != len(vectors):
        raise RawFileError(
            f"{path}: header gives {variables} variables but lists {len(vectors)}"
        )
    if points < 1:
        raise RawFileError(f"{path}: no data points")
    for name, data in vectors.items():
        if data.shape != (points,):
            raise RawFileError(
                f"{path}: vector {name!r} has {data.size} points, header gives {points}"
            )


def _check_data_length(path, header, variables):
    # Measure the data section ourselves because spicelib ignores bytes or lines left over
    content = path.read_bytes()
    points = int(header["No. Points"])
    complex_data = "complex" in header["Flags"].lower()

    binary = content.find(b"\nBinary:\n")
    if binary >= 0:
        found = len(content) - binary - len(b"\nBinary:\n")
        expected = points * variables * (16 if complex_data else 8)
        if found != expected:
            raise RawFileError(
                f"{path}: truncated or padded, data section holds {found} bytes "
                f"but the header needs {expected}"
            )
        return

    values = content.find(b"\nValues:\n")
    if values < 0:
        raise RawFileError(f"{path}: no Binary: or Values: line")
    data = content[values + len(b"\nValues:\n"):]
    lines = [line for line in data.split(b"\n") if line.strip()]
    expected = points * variables
    if len(lines) != expected:
        raise RawFileError(
            f"{path}: data section holds {len(lines)} value lines but the header needs {expected}"
        )

    # Reject a cut in the last number, which would still parse
    if not data.endswith(b"\n"):
        raise RawFileError(f"{path}: truncated, last value line is incomplete")


def _check_finite(path, vectors):
    for name, data in vectors.items():
        bad = np.flatnonzero(~np.isfinite(data))
        if bad.size:
            raise RawFileError(
                f"{path}: vector {name!r} holds NaN or inf at point {bad[0]}"
            )
