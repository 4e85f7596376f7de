import argparse
import math
import re
import sys

import numpy as np

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
NAME = re.compile(r"[A-Za-z_]\w*")


class InputError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    # usage errors exit with status 1, like every other input error
    def error(self, message):
        raise InputError(message)


def number(text, where):
    value = float(text) if NUMBER.fullmatch(text) else math.nan
    if not math.isfinite(value):
        raise InputError(f"{where}: not a finite number: {text!r}")
    return value


def read_lines(path):
    try:
        with open(path) as handle:
            return handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: {getattr(error, 'strerror', None) or error}")


def content_lines(path):
    lines = read_lines(path)
    numbered = [(index, line.strip()) for index, line in enumerate(lines, 1)]
    return [(index, text) for index, text in numbered if text and not text.startswith("#")]


def read_table(path, columns):
    lines = content_lines(path)
    if not lines:
        raise InputError(f"{path}: empty table")
    names = lines[0][1].split()
    if len(set(names)) != len(names):
        raise InputError(f"{path}:{lines[0][0]}: repeated column name")
    missing = [name for name in columns if name not in names]
    if missing:
        raise InputError(f"{path}: missing column {', '.join(missing)}")

    rows = []
    for index, text in lines[1:]:
        fields = text.split()
        if len(fields) != len(names):
            raise InputError(f"{path}:{index}: {len(fields)} fields where the header has {len(names)}")
        rows.append([number(field, f"{path}:{index}") for field in fields])
    if not rows:
        raise InputError(f"{path}: empty table")

    data = np.array(rows)
    return {name: data[:, names.index(name)] for name in columns}


def read_values(path):
    values = {}
    for index, text in content_lines(path):
        name, equals, value = text.split("#", 1)[0].partition("=")
        name = name.strip()
        if not equals or not NAME.fullmatch(name):
            raise InputError(f"{path}:{index}: expected name = value")
        if name in values:
            raise InputError(f"{path}:{index}: duplicate key {name}")
        values[name] = number(value.strip(), f"{path}:{index}")
    return values


def report(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise InputError(f"{name} is not finite")
    for name, value in figures.items():
        print(f"{name} = {float(value):.10g}")


def run(main):
    try:
        main(sys.argv[1:])
    except InputError as error:
        message = " ".join(str(error).split())
        print(f"error: {message}", file=sys.stderr)
        sys.exit(1)
