"""Reading a signoff run's configuration and values"""
import csv
import math
import os
import tomllib

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


def load_config(path, error):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as problem:
        raise error(f"{path}: {problem}") from None


def value_lines(path, rows, owner, error):
    # Yield (line number, row, where, value) of each line of a values.csv, every field checked.
    if not os.path.isfile(path):
        raise error(f"{path}: not found, the run wrote no values")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUES_HEADER:
            raise error(f"{path}: header {header} is not {VALUES_HEADER}")
        for number, line in enumerate(reader, 2):
            if len(line) != len(VALUES_HEADER):
                raise error(f"{path}:{number}: expected {len(VALUES_HEADER)} fields, got {len(line)}")
            row, where, value = line[:3]
            if row not in rows:
                raise error(f"{path}:{number}: row {row!r} is not one of {owner} rows")
            try:
                number_value = float(value)
            except ValueError:
                raise error(f"{path}:{number}: not a number: {value!r}") from None
            if not math.isfinite(number_value):
                raise error(f"{path}:{number}: value is not finite")
            yield number, row, where, number_value
