"""Reading the data files that LECTO benches write with ngspice's wrdata.

A bench writes its vectors with

    set wr_singlescale
    set wr_vecnames
    wrdata FILE vec1 vec2 ...

which gives one header line of names (the scale first: 'time', 'frequency',
a swept source) and then one row of whitespace-separated numbers per point.
In AC data ngspice writes each complex vector as two columns, real then
imaginary, both under the vector's name ('frequency v(a) v(a)'); the scale
stays one column.

Lines starting with '#' are comments (ngspice writes none; the project's
synthetic test files carry one that names their generator). Blank lines are
skipped.

A file that cannot be read as data raises WaveFileError with the path and
the line, never returns empty or partial data: a check that cannot run
fails.
"""

import math
from pathlib import Path

import numpy as np


class WaveFileError(ValueError):
    """A wrdata file that is missing or cannot be read as data."""


class Waves(dict):
    """{name: array} of one wrdata file, which also finds an inner net by its schematic path.

    Where a bench simulates a drawn cell's extraction, signoff renames the probes of its inner nets
    to the flat netlist's names (xcore.xch0.xc.d becomes xcore.xch0_xc_d), and wrdata writes them so.
    A name that is not a column is looked up again with dots and underscores taken as one: a post
    script reads the same path from the schematic and from the extraction. Two columns that meet
    under that rule make the lookup fail rather than pick one.
    """

    def __missing__(self, key):
        flat = str(key).lower().replace(".", "_")
        matches = [name for name in self if name.replace(".", "_") == flat]
        if len(matches) == 1:
            return self[matches[0]]
        if matches:
            raise KeyError(f"{key}: more than one column matches ({', '.join(matches)})")
        raise KeyError(key)


def read_wrdata(path, complex_=None):
    """Read an ngspice wrdata file into {name: numpy array}.

    Names are lower-cased; the scale is stored under its own name (e.g.
    'time' or 'frequency') as a real array. Complex vectors come back as
    complex arrays.

    complex_ chooses how columns are paired into complex vectors:
      None  -- detect: a name written twice side by side (ngspice's AC
               layout) is one complex vector; a header of unique names whose
               rows have 1 + 2*(names - 1) fields is read as a real scale and
               complex vectors; otherwise every column is real.
      True  -- every vector after the scale must be complex (either layout);
               anything else raises.
      False -- every column is real; a repeated name raises.
    """
    path = Path(path)
    header, header_line, rows = _read_lines(path)
    n_fields = len(rows[0][1])
    groups = _column_groups(path, header, n_fields, complex_)
    width = sum(len(cols) for _, cols in groups)
    data = np.empty((len(rows), width))
    for k, (line_no, fields) in enumerate(rows):
        if len(fields) != width:
            raise WaveFileError(
                f"{path}: line {line_no} has {len(fields)} fields, expected {width} "
                f"(header on line {header_line}: {' '.join(header)})")
        data[k] = [_number(path, line_no, field) for field in fields]
    return _assemble(groups, data)


def _read_text(path):
    """The file's text, or WaveFileError when it is missing or cannot be read."""
    try:
        return path.read_text()
    except FileNotFoundError:
        raise WaveFileError(f"{path}: no such file (did the bench run and write it?)") from None
    except OSError as err:
        raise WaveFileError(f"{path}: cannot be read: {err}") from err


def _read_lines(path):
    """Return (header names, header line number, [(line number, fields)])."""
    text = _read_text(path)
    header = None
    header_line = 0
    rows = []
    for line_no, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if header is None:
            header, header_line = [name.lower() for name in fields], line_no
            if _is_number(header[0]):
                raise WaveFileError(
                    f"{path}: line {line_no} is numbers, not a header of names "
                    "(write the data after 'set wr_vecnames')")
        else:
            rows.append((line_no, fields))
    if header is None:
        raise WaveFileError(f"{path}: the file is empty")
    if not rows:
        raise WaveFileError(f"{path}: a header but no data rows")
    return header, header_line, rows


def _column_groups(path, header, n_fields, complex_):
    """Pair header columns into vectors: [(name, [column indices])]."""
    groups = []
    i = 0
    while i < len(header):
        if i + 1 < len(header) and header[i] == header[i + 1]:
            groups.append((header[i], [i, i + 1]))
            i += 2
        else:
            groups.append((header[i], [i]))
            i += 1
    paired = any(len(cols) == 2 for _, cols in groups)
    if paired and complex_ is False:
        raise WaveFileError(f"{path}: repeated names in the header but complex_=False")
    count_says_complex = (
        not paired and len(header) > 1 and n_fields == 1 + 2 * (len(header) - 1))
    if count_says_complex and complex_ is not False:
        groups = [(header[0], [0])] + [
            (name, [2 * k - 1, 2 * k]) for k, name in enumerate(header[1:], start=1)]
        paired = True
    if complex_ is True:
        real = [name for name, cols in groups[1:] if len(cols) != 2]
        if real or len(groups) < 2:
            raise WaveFileError(
                f"{path}: complex_=True but these vectors have one column: "
                f"{', '.join(real) or '(no vectors after the scale)'}")
    names = [name for name, _ in groups]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise WaveFileError(
            f"{path}: names appear more than once in the header: {', '.join(repeated)} "
            "(write with 'set wr_singlescale', each vector once)")
    return groups


def _assemble(groups, data):
    """Build the name -> array dictionary (a Waves) from the parsed columns."""
    result = Waves()
    for k, (name, cols) in enumerate(groups):
        if len(cols) == 1:
            result[name] = data[:, cols[0]].copy()
        elif k == 0:
            result[name] = data[:, cols[0]].copy()  # a scale is real
        else:
            result[name] = data[:, cols[0]] + 1j * data[:, cols[1]]
    return result


def _number(path, line_no, field):
    """Parse one field as a finite float or raise with the place."""
    try:
        value = float(field)
    except ValueError:
        raise WaveFileError(f"{path}: line {line_no}: {field!r} is not a number") from None
    if not math.isfinite(value):
        raise WaveFileError(
            f"{path}: line {line_no}: {field!r} is not a finite number (did the run fail?)")
    return value


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_raw(path):
    """Read an ngspice ASCII raw file (set filetype=ascii, write FILE) of real data into {name: array}.

    The file holds a header ('No. Variables:', 'No. Points:', 'Flags: real'), the list of variables
    ('Variables:', then one line 'index name type' each) and 'Values:', then for each point its index
    and one value per variable. Names are lower-cased as written ('time', 'v(node)', 'i(...)'); the
    result is a Waves, so an inner net's dotted path also finds its flattened name. A file that is
    missing, complex, cut short or not numbers raises WaveFileError: a check that cannot run fails.
    """
    path = Path(path)
    text = _read_text(path)
    head, marker, body = text.partition("\nValues:\n")
    if not marker:
        raise WaveFileError(f"{path}: no 'Values:' line: not an ngspice ASCII raw file")
    fields = {}
    lines = head.split("\n")
    for line in lines:
        key, colon, value = line.partition(":")
        if colon and key in ("Flags", "No. Variables", "No. Points"):
            fields[key] = value.strip()
    if "complex" in fields.get("Flags", ""):
        raise WaveFileError(f"{path}: complex data; read_raw reads real data only")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
        first = lines.index("Variables:") + 1
    except (KeyError, ValueError):
        raise WaveFileError(f"{path}: the header gives no variable or point count, "
                            "or no 'Variables:'") from None
    names = []
    for line in lines[first:first + count]:
        words = line.split()
        if len(words) < 3 or words[0] != str(len(names)):
            raise WaveFileError(f"{path}: variable line {line!r} is not 'index name type'")
        names.append(words[1].lower())
    if len(names) != count or len(set(names)) != count:
        raise WaveFileError(f"{path}: {count} variables announced, {len(set(names))} distinct names found")
    tokens = body.split()
    if len(tokens) != points * (count + 1):
        raise WaveFileError(f"{path}: {len(tokens)} numbers for {points} points of {count} variables "
                            "(a cut-short file?)")
    try:
        data = np.array(tokens, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise WaveFileError(f"{path}: the values are not all numbers") from None
    if not (data[:, 0] == np.arange(points)).all():
        raise WaveFileError(f"{path}: the points are not numbered 0 to {points - 1}")
    if not np.isfinite(data).all():
        raise WaveFileError(f"{path}: a value is not finite (did the run fail?)")
    return Waves(zip(names, data[:, 1:].T.copy()))
