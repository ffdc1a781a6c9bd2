# ----------------------------------------------------------------------------
# mc.py: Monte Carlo summary against the sign-off rows
# ----------------------------------------------------------------------------

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path
from typing import NamedTuple

from .record import PRINTED_LINE


class McError(ValueError):
    """A Monte Carlo run that cannot be summarised."""


class FigureStats(NamedTuple):
    minimum: float
    maximum: float
    mean: float
    count: int
    sigma: float
    worst: float
    worst_sample: int
    met: int
    samples: int

    @property
    def fraction(self):
        return self.met / self.samples


class McSummary(NamedTuple):
    fraction: float
    samples: int
    passing: int
    figures: dict


# ----------------------------------------------------------------------------
# Statistics
# ----------------------------------------------------------------------------

def _usable(value):
    return value is not None and math.isfinite(value)


def _meets(value, limit):
    low, high = limit
    if not _usable(value):
        return False
    if low is not None and value < low:
        return False
    if high is not None and value > high:
        return False
    return True


def margin(value, limit):
    """Distance inside the nearer limit; negative outside, inf without limits."""
    low, high = limit
    sides = []
    if low is not None:
        sides.append(value - low)
    if high is not None:
        sides.append(high - value)
    return min(sides) if sides else math.inf


def summarise(rows, limits, gating=None):
    """Fraction of samples meeting every gating limit, with per-figure statistics.

    rows holds one dict of figures per sample. A failed run (None), a value
    that is not finite or a missing figure counts as a miss. gating names the
    limits that the fraction counts, all of them by default. The worst value
    is the one nearest to or furthest beyond a limit; the first sample wins a
    tie, and a figure without limits has none.
    """
    rows = list(rows)
    if not rows:
        raise ValueError("no Monte Carlo samples to summarise")
    gating = list(limits) if gating is None else list(gating)
    unknown = [name for name in gating if name not in limits]
    if unknown:
        raise ValueError(f"gating names without a limit: {', '.join(unknown)}")

    passing = sum(
        1 for row in rows
        if all(_meets(row.get(name), limits[name]) for name in gating)
    )

    # statistics over the runs that gave a value
    names = list(limits)
    for row in rows:
        names.extend(name for name in row if name not in names)
    figures = {}
    for name in names:
        limit = limits.get(name, (None, None))
        indexed = [(index, row[name]) for index, row in enumerate(rows) if _usable(row.get(name))]
        values = [value for _, value in indexed]
        met = sum(1 for row in rows if _meets(row.get(name), limit))
        if not values:
            figures[name] = FigureStats(math.nan, math.nan, math.nan, 0, math.nan,
                                        math.nan, -1, met, len(rows))
            continue
        mean = sum(values) / len(values)
        if len(values) > 1:
            sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
        else:
            sigma = math.nan
        worst, worst_sample = math.nan, -1
        if name in limits and any(side is not None for side in limit):
            worst_sample, worst = min(indexed, key=lambda pair: margin(pair[1], limit))
        figures[name] = FigureStats(min(values), max(values), mean, len(values), sigma,
                                    worst, worst_sample, met, len(rows))

    return McSummary(passing / len(rows), len(rows), passing, figures)


# ----------------------------------------------------------------------------
# Rows of the configuration
# ----------------------------------------------------------------------------

class Row(NamedTuple):
    name: str
    bench: str
    figure: str
    low: object
    high: object
    unit: str
    stretch: bool
    corners: tuple
    points: int


def _load_toml(path, seen):
    path = Path(path)
    if path.resolve() in seen:
        raise McError(f"{path} is included twice")
    seen.add(path.resolve())
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise McError(f"cannot read {path}: {error}") from None
    specs = list(data.get("spec", []))
    benches = {bench["name"]: bench for bench in data.get("bench", [])}
    includes = data.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    root = Path.cwd()
    for include in includes:
        more_specs, more_benches = _load_toml(root / include, seen)
        specs.extend(more_specs)
        benches.update(more_benches)
    return specs, benches


def load_rows(config, benches):
    """Rows of a configuration and its includes whose figures these benches print,
    and the benches among them that are commands (each runs the trim itself)."""
    specs, known = _load_toml(config, set())
    unknown = [bench for bench in benches if bench not in known]
    if unknown:
        raise McError(f"{config}: no bench {', '.join(unknown)}")
    commands = [bench for bench in benches if "command" in known[bench]]
    rows = []
    for spec in specs:
        try:
            bench, figure = spec["figure"].split(".", 1)
            name = spec["name"]
        except (KeyError, ValueError):
            raise McError(f"{config}: row without a name or BENCH.NAME figure: {spec}") from None
        if bench not in benches:
            continue
        points = 1
        for values in spec.get("at", {}).values():
            points *= len(values) if isinstance(values, list) else 1
        rows.append(Row(name, bench, figure, spec.get("min"), spec.get("max"),
                        spec.get("unit", ""), bool(spec.get("stretch", False)),
                        tuple(spec.get("corners", ["tt"])), points))
    if not rows:
        raise McError(f"{config}: no row takes its figure from {', '.join(benches)}")
    return rows, commands


# ----------------------------------------------------------------------------
# Reading a run
# ----------------------------------------------------------------------------

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
_WHERE = re.compile(r"^(\S+) sample (\d+)\s*,?\s*(.*)$")
_SEED = re.compile(r"^\.option\s+.*\bseed=(\d+)", re.IGNORECASE | re.MULTILINE)


def read_values(path, corner):
    """values.csv of a signoff sim run: {(row, sample, point): value text}."""
    path = Path(path)
    try:
        with path.open(newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise McError(f"cannot read {path}: {error}") from None
    if not lines or lines[0] != VALUES_HEADER:
        raise McError(f"{path}: header is not {','.join(VALUES_HEADER)}")

    values = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUES_HEADER):
            raise McError(f"{path}:{number}: {len(line)} fields, not {len(VALUES_HEADER)}")
        row, where, value = line[0], line[1], line[2]
        match = _WHERE.match(where)
        if not match:
            raise McError(f"{path}:{number}: cannot read where {where!r}")
        if match.group(1) != corner:
            raise McError(f"{path}:{number}: corner {match.group(1)}, not {corner}")
        key = (row, int(match.group(2)), match.group(3))
        if key in values:
            raise McError(f"{path}:{number}: {row} at {where} appears twice")
        values[key] = value
    return values


def read_figures(path):
    """Printed figures of one run, and the lines that are not a figure."""
    figures, unparsed = {}, []
    try:
        text = Path(path).read_text()
    except OSError:
        return figures, [f"no {Path(path).name}"]
    for line in text.splitlines():
        if not line.strip():
            continue
        match = PRINTED_LINE.match(line)
        try:
            value = float(match.group(2)) if match else None
        except ValueError:
            value = None
        if value is None or match.group(1) in figures:
            unparsed.append(line.strip())
        else:
            figures[match.group(1)] = value
    return figures, unparsed


def read_seed(folder):
    for name in ("header.spice", "run.sp"):
        path = folder / name
        if path.exists():
            match = _SEED.search(path.read_text())
            return int(match.group(1)) if match else None
    return None


def read_cells(folder):
    # The first line names the bench
    path = folder / "cells.spice"
    return path.read_text().split("\n", 1)[-1] if path.exists() else None


def read_mark(folder):
    figures, unparsed = read_figures(folder / "trim.mark")
    return None if unparsed else figures.get("die_mark")


def _number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


class Sample(NamedTuple):
    figures: dict
    extras: dict
    problems: list


def read_run(folder, benches, commands, rows, corner, samples):
    """Every sample's row values, other figures and problems from one Monte Carlo folder.

    A bench whose values.csv is missing or garbled fails the whole summary;
    a sample whose run errored, gave no value or printed an unparsed line is
    kept with its problems, and fails.
    """
    folder = Path(folder)
    values = {bench: read_values(folder / bench / "spec" / "values.csv", corner) for bench in benches}

    # points of rows with at
    points = {}
    for row in rows:
        found = sorted({point for name, _, point in values[row.bench] if name == row.name})
        if row.points == 1:
            points[row.name] = [""]
        elif len(found) == row.points:
            points[row.name] = found
        else:
            raise McError(f"{row.name}: {len(found)} points in values.csv, not {row.points}")

    result = []
    for sample in range(1, samples + 1):
        figures, extras, problems = {}, {}, []
        marks, codes, cells = {}, {}, {}

        # figures and die of each bench's run
        for bench in benches:
            run = folder / bench / "spec" / bench / f"{corner}_sample_{sample}"
            if not run.is_dir():
                problems.append(f"{bench}: no run folder")
                continue
            seed = read_seed(run)
            if seed != sample:
                problems.append(f"{bench}: seed {seed}, not {sample}")
            cells[bench] = read_cells(run)
            log = run / ("command.log" if (run / "command.log").exists() else "post.log")
            printed, unparsed = read_figures(log)
            problems.extend(f"{bench}: unparsed {line!r}" for line in unparsed[:3])
            if not printed:
                problems.append(f"{bench}: no figures printed")
            for name, value in printed.items():
                extras[f"{bench}.{name}"] = value
            if bench in commands:
                if printed.get("same_die") != 1:
                    problems.append(f"{bench}: same_die is {printed.get('same_die')}")
                marks[bench] = read_mark(run)
                codes[bench] = printed.get("code")

        # one die across the benches: the same cells and seed in every run,
        # and the same die mark and trim code in every command bench
        if None in cells.values():
            problems.append("no cells in " + ", ".join(b for b, c in cells.items() if c is None))
        elif len(set(cells.values())) > 1:
            problems.append("benches simulated different cells")
        if any(mark is None for mark in marks.values()):
            problems.append("no die mark in " + ", ".join(b for b, m in marks.items() if m is None))
        elif len(set(marks.values())) > 1:
            problems.append(f"benches drew different dies: {marks}")
        if len(set(codes.values())) > 1:
            problems.append(f"benches trimmed to different codes: {codes}")
        elif codes and None not in codes.values():
            extras["code"] = next(iter(codes.values()))
        if marks and None not in marks.values():
            extras["die_mark"] = next(iter(marks.values()))

        # row values
        for row in rows:
            for point in points[row.name]:
                key = f"{row.name} {point}".strip()
                text = values[row.bench].get((row.name, sample, point))
                value = None if text is None else _number(text)
                if value is None:
                    problems.append(f"{key}: {'no value' if text is None else repr(text)}")
                figures[key] = value
                printed = extras.get(f"{row.bench}.{row.figure}")
                if value is not None and row.points == 1 and printed is not None:
                    if abs(printed - value) > 1e-9 * max(1.0, abs(value)):
                        raise McError(f"{key} sample {sample}: values.csv {value}, printed {printed}")

        result.append(Sample(figures, extras, problems))
    return result, points


# ----------------------------------------------------------------------------
# Summary of a run
# ----------------------------------------------------------------------------

def read_times(path):
    """Wall, user and system seconds of each bench as make mc records them."""
    times = {}
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise McError(f"cannot read {path}: {error}") from None
    for line in text.splitlines():
        words = line.split()
        if line.startswith("Command exited") or not words:
            continue
        if len(words) != 4:
            raise McError(f"{path}: cannot read {line!r}")
        try:
            times[words[0]] = tuple(float(word) for word in words[1:])
        except ValueError:
            raise McError(f"{path}: cannot read {line!r}") from None
    return times


def read_status(path):
    status = {}
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise McError(f"cannot read {path}: {error}") from None
    for line in text.split("\n"):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 or not words[1].isdigit():
            raise McError(f"{path}: cannot read {line!r}")
        status[words[0]] = int(words[1])
    return status


def analyse(folder, config, benches, corner, samples):
    rows, commands = load_rows(config, benches)
    run, points = read_run(folder, benches, commands, rows, corner, samples)

    limits, gating, labels = {}, [], {}
    for row in rows:
        for point in points[row.name]:
            key = f"{row.name} {point}".strip()
            limits[key] = (row.low, row.high)
            labels[key] = row
            if corner in row.corners and not row.stretch:
                gating.append(key)
    if not gating:
        raise McError(f"no row of {', '.join(benches)} gates at {corner}")

    # a sample with any problem fails through this pseudo-row
    limits["sample_complete"] = (1, 1)
    gating.append("sample_complete")
    table = []
    for sample in run:
        entry = dict(sample.figures)
        entry["sample_complete"] = 0 if sample.problems else 1
        table.append(entry)
    return rows, run, summarise(table, limits, gating), gating, labels


def _format(value, digits=5):
    if value is None or not math.isfinite(value):
        return "-"
    return f"{value:.{digits}g}"


def _limit_text(row):
    if row.low is not None and row.high is not None:
        if row.low == row.high:
            return f"exactly {_format(row.low)}"
        return f"{_format(row.low)} to {_format(row.high)}"
    if row.low is not None:
        return f"at least {_format(row.low)}"
    return f"at most {_format(row.high)}"


EXTRAS = (
    ("code",                     "trim code",                                    ""),
    ("trim.vth_untrimmed_27c_v", "rising threshold at code 16, 27 C (trim run)", "V"),
    ("trim.vth_rise_1vms_v",     "trimmed rising threshold, 1 V/ms",             "V"),
    ("trim.pg_edges_1vms",       "PG edges, 1 V/ms swing",                       ""),
    ("wake.q_wake_pc",           "wake charge, worst supply",                    "pC"),
    ("wake.pulse_level_v",       "EN pulse level inside the window",             "V"),
    ("iq.iq_na",                 "quiescent current, 1.2 V, largest of PG states", "nA"),
)


def write_markdown(path, args, rows, run, summary, gating, labels, times, status):
    lines = []
    add = lines.append
    wall = sum(time[0] for time in times.values())
    cpu = sum(time[1] + time[2] for time in times.values())
    add(f"# Monte Carlo at {args.corner}, {args.samples} samples")
    add("")
    add("Generated by `make mc` through python/anise_meas/mc.py (`make mc-summary` rewrites it "
        "from build/mc); not edited by hand.")
    add("")
    add(f"- Command: `{args.command}`, one `signoff sim signoff/anise.toml BENCH --corner "
        f"{args.corner} --samples {args.samples} -j {args.jobs}` for each of "
        f"{', '.join(args.benches)}")
    add(f"- Date: {args.date}")
    add("- Netlist: extracted core (capacitance only) with the buffer's schematic")
    add("- Corner: ss, 0 C, VSTORE 1.2 V for static figures, res and cap high; "
        "each bench trims at 27 C first")
    add(f"- Seeds: signoff's fixed seeds, `.option seed=k` for sample k, k = 1 to {args.samples}; "
        "the summary checks that every run of sample k has seed k and the same cells, and that "
        "the command benches of one sample drew one die (the same die mark, the threshold shift "
        "of one comparator input device, and the same trim code); iq is a deck and has no die "
        "mark")
    add(f"- Wall time: {wall / 60:.1f} min at -j {args.jobs} on the shared 8-core machine, "
        f"one ngspice thread a run; CPU {cpu / 60:.1f} min, {cpu / args.samples:.0f} s a sample, "
        f"so about {cpu / 8 / 60:.0f} min at -j 8 on 8 free cores (CPU time over 8, not measured)")
    for bench in args.benches:
        if bench in times:
            bench_wall, user, system = times[bench]
            add(f"  - {bench}: wall {bench_wall / 60:.1f} min, CPU {(user + system) / args.samples:.1f} s "
                f"a sample, signoff sim exit {status.get(bench, 'missing')}")
        else:
            add(f"  - {bench}: no time recorded, signoff sim exit {status.get(bench, 'missing')}")
    add("")
    add(f"**Yield: {summary.passing} of {summary.samples} samples "
        f"({100 * summary.fraction:.1f} %) meet every row at {args.corner}.** A sample whose run "
        "errored, gave no value or printed an unparsed line counts as a failure.")
    add("")

    # rows
    add("| Row | Figure | Limit | Yield | Mean | σ | Worst | Worst sample | Unit |")
    add("|---|---|---|---|---|---|---|---|---|")
    for key, row in labels.items():
        stats = summary.figures[key]
        note = ""
        if row.stretch:
            note = " (stretch)"
        elif key not in gating:
            note = f" ({', '.join(row.corners)} row, shown at {args.corner})"
        worst_sample = stats.worst_sample + 1 if stats.worst_sample >= 0 else "-"
        add(f"| {key}{note} | {row.bench}.{row.figure} | {_limit_text(row)} | "
            f"{stats.met}/{stats.samples} | {_format(stats.mean)} | {_format(stats.sigma, 3)} | "
            f"{_format(stats.worst)} | {worst_sample} | {row.unit} |")
    add("")
    add("Rows marked stretch or with other corners do not count in the yield. The untrimmed "
        "row vth_rise_untrimmed belongs to the ramp bench, which is not run here; the "
        "untrimmed threshold below is the trim run's, at code 16 and 27 C.")
    add("")

    # figures without a row at this corner
    add("| Figure | Mean | σ | Least | Greatest | Samples | Unit |")
    add("|---|---|---|---|---|---|---|")
    for name, words, unit in EXTRAS:
        values = [sample.extras[name] for sample in run if name in sample.extras]
        if not values:
            add(f"| {words} (`{name}`) | - | - | - | - | 0 | {unit} |")
            continue
        stats = summarise([{name: value} for value in values], {}).figures[name]
        add(f"| {words} (`{name}`) | {_format(stats.mean)} | {_format(stats.sigma, 3)} | "
            f"{_format(stats.minimum)} | {_format(stats.maximum)} | {stats.count} | {unit} |")
    add("")

    # samples that miss
    missing = []
    for index, sample in enumerate(run):
        misses = list(sample.problems)
        for key in gating:
            if key == "sample_complete":
                continue
            value = sample.figures.get(key)
            row = labels[key]
            if value is not None and not _meets(value, (row.low, row.high)):
                misses.append(f"{key} = {_format(value)} {row.unit} ({_limit_text(row)})".strip())
        if misses:
            missing.append(f"- sample {index + 1}: " + "; ".join(misses))
    add("## Samples that miss a row")
    add("")
    lines.extend(missing or ["None."])
    add("")
    Path(path).write_text("\n".join(lines))


def write_csv(path, args, run, labels):
    # One column a figure: a row that shares another's figure, the die checks
    # and the repeated trim codes are left out.
    row_names, covered = [], set()
    for key, row in labels.items():
        figure = f"{row.bench}.{row.figure} {key[len(row.name):]}".strip()
        if figure not in covered:
            covered.add(figure)
            row_names.append(key)
    extra_names = sorted(
        name for name in {name for sample in run for name in sample.extras}
        if name not in covered and not name.endswith((".same_die", ".code"))
    )

    with Path(path).open("w", newline="") as handle:
        handle.write(f"# Generated by make mc through python/anise_meas/mc.py, not edited by hand: "
                     f"{args.command}, {args.date}, {args.corner}, extracted core\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["sample", "seed", "complete"] + row_names + extra_names)
        for index, sample in enumerate(run):
            writer.writerow(
                [index + 1, index + 1, 0 if sample.problems else 1]
                + [_format(sample.figures.get(name), 8) for name in row_names]
                + [_format(sample.extras.get(name), 8) for name in extra_names]
            )


def main(argv=None):
    parser = argparse.ArgumentParser(prog="mc_summary.py")
    parser.add_argument("config")
    parser.add_argument("folder")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--benches", nargs="+", required=True)
    parser.add_argument("--jobs", type=int, required=True)
    parser.add_argument("--command", required=True)
    parser.add_argument("--markdown", required=True)
    parser.add_argument("--csv", required=True)
    args = parser.parse_args(argv)

    folder = Path(args.folder)
    try:
        args.date = (folder / "date").read_text().strip()
        times = read_times(folder / "times")
        status = read_status(folder / "status")
        rows, run, summary, gating, labels = analyse(
            folder, args.config, args.benches, args.corner, args.samples
        )
    except (McError, OSError) as error:
        print(f"mc: {error}", file=sys.stderr)
        return 1

    Path(args.markdown).parent.mkdir(parents=True, exist_ok=True)
    write_markdown(args.markdown, args, rows, run, summary, gating, labels, times, status)
    write_csv(args.csv, args, run, labels)
    print(f"mc: {summary.passing} of {summary.samples} samples meet every row at {args.corner}; "
          f"wrote {args.markdown} and {args.csv}")
    return 0

