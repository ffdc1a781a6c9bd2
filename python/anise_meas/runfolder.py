# ----------------------------------------------------------------------------
# runfolder.py: figures and records of a recorded sign-off run
# ----------------------------------------------------------------------------

import re
from pathlib import Path
from typing import NamedTuple

import numpy as np

from .record import RecordError, read_figures, read_record

RUN_NOTE = "run.txt"
FIGURE_LOGS = ("command.log", "post.log")

_WHERE = re.compile(r"^(?P<corner>[a-z0-9]+(?:_[a-z]+)?)(?:_(?P<name>vdd|temp)_(?P<value>-?[0-9.]+))?$")
_RISE_AT = re.compile(r"^vth_rise_(?P<temp>-?[0-9]+)c_v$")
_SLOPE = r"_fall_(?P<slope>[0-9]+(?:p[0-9]+)?)_"


class RunFolderError(ValueError):
    """A run folder that is missing, incomplete or unreadable."""


class RunNote(NamedTuple):
    command: str
    date: str
    status: int


def run_note(folder):
    """Command, date and exit status that were written beside a run."""
    path = Path(folder) / RUN_NOTE
    try:
        text = path.read_text()
    except OSError as error:
        raise RunFolderError(f"cannot read {path}: {error}") from None

    fields = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        key, separator, value = line.partition("=")
        if not separator or not value.strip():
            raise RunFolderError(f"{path}: cannot read line {line.strip()!r}")
        fields[key.strip()] = value.strip()

    missing = [key for key in ("command", "date", "status") if key not in fields]
    if missing:
        raise RunFolderError(f"{path}: no {', '.join(missing)}")
    if not re.fullmatch(r"\d{4}-\d{2}-\d{2}", fields["date"]):
        raise RunFolderError(f"{path}: date {fields['date']!r} is not YYYY-MM-DD")
    try:
        status = int(fields["status"])
    except ValueError:
        raise RunFolderError(f"{path}: status {fields['status']!r} is no number") from None
    return RunNote(fields["command"], fields["date"], status)


def bench_folder(folder, bench, where):
    """Folder of one bench run at one corner or sweep point."""
    path = Path(folder) / "spec" / bench / where
    if not path.is_dir():
        raise RunFolderError(f"no run of {bench} at {where} in {folder}")
    return path


def figures(folder, bench, where):
    """Every figure that one bench run printed."""
    path = bench_folder(folder, bench, where)
    for name in FIGURE_LOGS:
        log = path / name
        if log.exists():
            try:
                return read_figures(log)
            except RecordError as error:
                raise RunFolderError(str(error)) from None
    raise RunFolderError(f"{path} holds no {' or '.join(FIGURE_LOGS)}")


def record(folder, bench, where, tag, names, until=None):
    """One wrdata record of a bench run, which must reach time until."""
    path = bench_folder(folder, bench, where) / f"{tag}.txt"
    try:
        wave = read_record(path, names)
    except RecordError as error:
        raise RunFolderError(str(error)) from None
    if until is not None and wave["time"][-1] < until:
        raise RunFolderError(f"{path} ends at {wave['time'][-1]:g} s, before {until:g} s")
    return wave


def split_where(where):
    """Corner and sweep point of a run folder name such as tt_vdd_1.5."""
    match = _WHERE.match(where)
    if not match:
        raise RunFolderError(f"cannot read run folder name {where!r}")
    if match.group("name") is None:
        return match.group("corner"), None
    return match.group("corner"), float(match.group("value"))


def supply_sweep(folder, bench, name, corners):
    """A figure against vdd at each corner, from a run swept with --at vdd."""
    root = Path(folder) / "spec" / bench
    if not root.is_dir():
        raise RunFolderError(f"no runs of {bench} in {folder}")

    points = {corner: [] for corner in corners}
    for path in sorted(root.iterdir()):
        if not path.is_dir():
            continue
        corner, vdd = split_where(path.name)
        if corner not in points:
            continue
        if vdd is None:
            raise RunFolderError(f"{path.name} is not a point of a supply sweep")
        value = figures(folder, bench, path.name).get(name)
        if value is None or not np.isfinite(value):
            raise RunFolderError(f"{bench} at {path.name} printed no {name}")
        points[corner].append((vdd, value))

    sweep = {}
    for corner, pairs in points.items():
        if len(pairs) < 2:
            raise RunFolderError(f"{bench} has {len(pairs)} supply points at {corner}, at least 2 are needed")
        pairs.sort()
        sweep[corner] = (np.array([vdd for vdd, _ in pairs]), np.array([value for _, value in pairs]))
    return sweep


def temperature_series(folder, corners, bench="trim_tc"):
    """Trim code and rising threshold against temperature at each corner."""
    series = {}
    for corner in corners:
        printed = figures(folder, bench, corner)
        points = sorted(
            (float(match.group("temp")), value)
            for key, value in printed.items()
            if (match := _RISE_AT.match(key))
        )
        if len(points) < 2:
            raise RunFolderError(f"{bench} at {corner} printed {len(points)} temperatures, at least 2 are needed")
        if "code" not in printed:
            raise RunFolderError(f"{bench} at {corner} printed no code")
        temps = np.array([temp for temp, _ in points])
        rises = np.array([value for _, value in points])
        series[corner] = (int(printed["code"]), temps, rises)
    return series


def slope_series(folder, corners, bench="discharge", name="vth", unit="v"):
    """A figure NAME_fall_SLOPE_UNIT against discharge slope (V/ms) at each corner.

    The default is the falling threshold, vth_fall_0p1_v and so on.
    """
    pattern = re.compile(f"^{re.escape(name)}{_SLOPE}{re.escape(unit)}$")
    series = {}
    for corner in corners:
        printed = figures(folder, bench, corner)
        points = sorted(
            (float(match.group("slope").replace("p", ".")), value)
            for key, value in printed.items()
            if (match := pattern.match(key))
        )
        if len(points) < 2:
            raise RunFolderError(f"{bench} at {corner} printed {len(points)} slopes, at least 2 are needed")
        slopes = np.array([slope for slope, _ in points])
        falls = np.array([value for _, value in points])
        series[corner] = (slopes, falls)
    return series
