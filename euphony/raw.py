"""Reader for ngspice raw files, binary or ASCII."""

import numpy as np


class RawError(Exception):
    pass


class Plot:
    def __init__(self, name, flags, vectors):
        self.name = name
        self.flags = flags
        self.vectors = vectors

    def __getitem__(self, key):
        key = key.lower()
        if key not in self.vectors:
            raise RawError(f"vector {key!r} not in plot {self.name!r} "
                           f"(has {', '.join(sorted(self.vectors))})")
        return self.vectors[key]

    def __contains__(self, key):
        return key.lower() in self.vectors


def _header(data, pos, path):
    fields = {}
    names = []
    while True:
        end = data.find(b"\n", pos)
        if end < 0:
            raise RawError(f"{path}: header ends early")
        line = data[pos:end].decode("latin-1").rstrip("\r")
        pos = end + 1
        if line.startswith("Variables:"):
            count = int(fields.get("no. variables", "-1"))
            if count <= 0:
                raise RawError(f"{path}: no variable count before the variable list")
            for _ in range(count):
                end = data.find(b"\n", pos)
                if end < 0:
                    raise RawError(f"{path}: variable list ends early")
                parts = data[pos:end].decode("latin-1").split()
                pos = end + 1
                if len(parts) < 3 or not parts[0].isdigit():
                    raise RawError(f"{path}: unreadable variable line {parts!r}")
                names.append(parts[1].lower())
            continue
        if line.startswith("Binary:") or line.startswith("Values:"):
            return fields, names, line.split(":")[0], pos
        if ":" not in line:
            raise RawError(f"{path}: unreadable header line {line!r}")
        key, value = line.split(":", 1)
        fields[key.strip().lower()] = value.strip()


def read_raw(path):
    """Every plot in the file, in order."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise RawError(f"{path}: cannot read raw file ({error.strerror})") from None
    if not data.startswith(b"Title:"):
        raise RawError(f"{path}: not an ngspice raw file")

    plots = []
    pos = 0
    while pos < len(data):
        fields, names, form, pos = _header(data, pos, path)
        try:
            points = int(fields["no. points"])
        except (KeyError, ValueError):
            raise RawError(f"{path}: no point count") from None
        flags = fields.get("flags", "real").lower()
        width = 2 if "complex" in flags else 1
        count = len(names)

        if form == "Binary":
            size = points * count * width * 8
            if pos + size > len(data):
                raise RawError(f"{path}: truncated, {len(data) - pos} of {size} data bytes")
            table = np.frombuffer(data, dtype="<f8", count=points * count * width, offset=pos)
            pos += size
            table = table.reshape(points, count, width)
        else:
            table = np.empty((points, count, width))
            text = data[pos:].decode("latin-1").split("\n")
            line = 0
            for point in range(points):
                for var in range(count):
                    while line < len(text) and not text[line].strip():
                        line += 1
                    if line >= len(text):
                        raise RawError(f"{path}: truncated at point {point}")
                    parts = text[line].split()
                    if var == 0:
                        parts = parts[1:]
                    try:
                        values = [float(x) for x in ",".join(parts).split(",") if x]
                    except ValueError:
                        raise RawError(f"{path}: unreadable value {text[line]!r}") from None
                    if len(values) != width:
                        raise RawError(f"{path}: unreadable value {text[line]!r}")
                    table[point, var] = values
                    line += 1
            pos = len(data)

        if not np.all(np.isfinite(table)):
            raise RawError(f"{path}: data holds NaN or infinite values")
        values = table[..., 0] if width == 1 else table[..., 0] + 1j * table[..., 1]
        plots.append(Plot(fields.get("plotname", ""), flags,
                          {name: values[:, i] for i, name in enumerate(names)}))
        while pos < len(data) and data[pos:pos + 1] in (b"\n", b"\r"):
            pos += 1

    if not plots:
        raise RawError(f"{path}: no plot")
    return plots


def transient(path):
    """The first transient plot, with time as a rising real axis."""
    for plot in read_raw(path):
        if plot.name.lower().startswith("transient"):
            time = np.abs(np.real(plot["time"]))
            if len(time) < 3 or np.any(np.diff(time) < 0):
                raise RawError(f"{path}: time axis is not rising")
            plot.vectors["time"] = time
            return plot
    raise RawError(f"{path}: no transient plot")
