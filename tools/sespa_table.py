"""Plain tables that the benches write with echo: a header line, then numbers."""

import math
import os


def read_table(path, header, error, text=()):
    """Rows of finite floats under the given header; raise error otherwise.

    Columns whose index is in text are kept as words.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as failure:
        raise error(f"cannot read {path}: {failure.strerror}") from None
    if not lines or lines[0].split() != header:
        raise error(f"{path}: the first line must be '{' '.join(header)}'")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(header):
            raise error(f"{path}:{number}: expected {len(header)} fields")
        try:
            values = [field if index in text else float(field)
                      for index, field in enumerate(fields)]
        except ValueError:
            raise error(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not all(math.isfinite(value) for index, value in enumerate(values)
                   if index not in text):
            raise error(f"{path}:{number}: expected finite numbers")
        rows.append(values)
    return rows


def in_run_folder(path):
    """A relative path is taken in the run folder that signoff names in SIGNOFF_DIR."""
    return path if os.path.isabs(path) else os.path.join(os.environ.get("SIGNOFF_DIR", "."), path)
