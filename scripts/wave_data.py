"""Columns written by ngspice's wrdata (wr_singlescale, wr_vecnames), and the name of a run."""

import math
import subprocess
from pathlib import Path


class WaveError(ValueError):
    """The file is missing, empty or not what the deck writes."""


def read_columns(path, columns, min_rows=100, volts=()):
    """Return {column: list of floats}; the header must name exactly these columns."""
    try:
        with open(path, encoding="ascii") as f:
            lines = [line.split() for line in f if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise WaveError(f"{path}: cannot read: {error}") from error
    if not lines:
        raise WaveError(f"{path}: empty")
    if tuple(lines[0]) != tuple(columns):
        raise WaveError(f"{path}: header {' '.join(lines[0])!r}, expected {' '.join(columns)!r}")
    rows = lines[1:]
    if len(rows) < min_rows:
        raise WaveError(f"{path}: {len(rows)} rows, expected at least {min_rows}")
    data = {c: [] for c in columns}
    for n, row in enumerate(rows, start=2):
        if len(row) != len(columns):
            raise WaveError(f"{path}:{n}: {len(row)} fields, expected {len(columns)}")
        try:
            values = [float(x) for x in row]
        except ValueError as error:
            raise WaveError(f"{path}:{n}: not a number: {error}") from error
        if not all(math.isfinite(v) for v in values):
            raise WaveError(f"{path}:{n}: not finite")
        for c, v in zip(columns, values):
            data[c].append(v)
    scale = data[columns[0]]
    if any(b <= a for a, b in zip(scale, scale[1:])):
        raise WaveError(f"{path}: {columns[0]} does not increase")
    for c in volts:
        if any(abs(v) > 10.0 for v in data[c]):
            raise WaveError(f"{path}: {c} beyond 10 V: not a channel voltage")
    return data


def view_of(run_folder):
    """'extracted core' when the run simulated Magic's netlist of tislew_core, else 'schematic'."""
    cells = Path(run_folder) / "cells.spice"
    try:
        text = cells.read_text(errors="replace")
    except OSError as error:
        raise WaveError(f"{cells}: cannot read: {error}") from error
    return "extracted core" if "tislew_core, extracted by Magic" in text else "schematic"


def commit_here():
    """Short commit of the working tree, marked when it holds changes."""
    result = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True)
    return result.stdout.strip() or "unknown"
