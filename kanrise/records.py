import argparse
import math
import os
import re
import subprocess

from . import MeasurementError

LEFT_OFF = re.compile(r"(.*) and (\d+) more")
FIGURE_LINE = re.compile(r"(\w+) = (\S+)")


def summary_figures(stdout, bench, corner):
    """Figures of the first line that signoff sim prints for a bench, 'BENCH CORNER: a=1, b=2', and
    the count of those it left off, which a long line ends with as 'and N more'."""
    lines = stdout.splitlines()
    head = f"{bench} {corner}:"
    if not lines or not lines[0].startswith(head):
        raise MeasurementError(f"signoff sim printed no figures for {bench} at {corner}")
    items = [item.strip() for item in lines[0][len(head):].split(",")]
    more = LEFT_OFF.fullmatch(items[-1])
    if more:
        items[-1] = more.group(1)
    figures = {}
    for item in items:
        name, equals, value = item.partition("=")
        try:
            figures[name] = float(value)
        except ValueError:
            raise MeasurementError(f"{bench} at {corner}: unreadable figure {item!r}") from None
        if not (equals and name):
            raise MeasurementError(f"{bench} at {corner}: unreadable figure {item!r}")
    return figures, int(more.group(2)) if more else 0


def log_figures(path):
    """Figures that a command bench printed into its log, one 'name = number' a line."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error})") from None
    figures = {}
    for line in lines:
        match = FIGURE_LINE.fullmatch(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasurementError(f"{path}: unreadable figure {line.strip()!r}") from None
        if match.group(1) in figures:
            raise MeasurementError(f"{path}: {match.group(1)} printed twice")
        figures[match.group(1)] = value
    return figures


def complete_figures(shown, more, log):
    """The summary's figures where it left none off, else the log's, which must hold exactly those
    shown, at the same values, and the number left off."""
    if not more:
        return shown
    logged = log_figures(log)
    differ = [name for name, value in shown.items()
              if name not in logged or not math.isclose(logged[name], value, rel_tol=1e-3, abs_tol=1e-12)]
    if differ or len(logged) != len(shown) + more:
        raise MeasurementError(f"{log}: {len(logged)} figures where the summary gives {len(shown)} and {more} "
                               f"more; differing: {', '.join(differ) or 'none'}")
    return logged


def signoff_sim(root, config, bench, corner, out):
    """Runs one bench at one corner in its own folder and returns its figures. A missed row
    still returns them, since the records judge their own limits. Where the summary line is cut
    short, the figures come from the bench's command.log."""
    done = subprocess.run(["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", "--out", out],
                          cwd=root, capture_output=True, text=True)
    try:
        shown, more = summary_figures(done.stdout, bench, corner)
        return complete_figures(shown, more, os.path.join(root, out, "spec", bench, corner, "command.log"))
    except MeasurementError as error:
        tail = " / ".join((done.stdout + done.stderr).strip().splitlines()[-3:])
        raise MeasurementError(f"{error}: {tail}") from None


def distance(row, value):
    """How far a value lies towards or beyond the row's limit: larger is worse, positive misses."""
    if not math.isfinite(value):
        raise MeasurementError(f"row {row.get('name')}: value {value}")
    if "min" in row and "max" in row:
        return max(row["min"] - value, value - row["max"])
    if "min" in row:
        return row["min"] - value
    if "max" in row:
        return value - row["max"]
    raise MeasurementError(f"row {row.get('name')} has no limit")


def worst_where(row, found):
    """Where the row's value lies farthest towards or beyond its limit. found: {where: value}."""
    if not found:
        raise MeasurementError(f"row {row.get('name')} has no values")
    return max(found, key=lambda where: distance(row, found[where]))


def revision(root, record):
    """Short hash of the checkout, marked where files other than the record being written differ
    from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                             capture_output=True, text=True)
    if head.returncode != 0 or changed.returncode != 0 or not head.stdout.strip():
        raise MeasurementError("git could not name the revision")
    edits = [line for line in changed.stdout.splitlines() if not line.endswith(record)]
    return head.stdout.strip() + (" with uncommitted changes" if edits else "")


def run_record_arguments(record):
    """Command line of a record made from pulse bench run folders: corner=folder pairs, the
    revision of the runs and the record's path (doc/RECORD by default)."""
    parser = argparse.ArgumentParser()
    parser.add_argument("folders", nargs="+", help="corner=folder of a pulse bench run")
    parser.add_argument("--runs", required=True, help="revision at which the pulse bench runs were made")
    parser.add_argument("--out", default=os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                                      "doc", record))
    args = parser.parse_args()
    args.folders = [item.split("=", 1) for item in args.folders]
    if not all(len(item) == 2 for item in args.folders):
        raise MeasurementError(f"folders must be given as corner=folder, got {args.folders}")
    return args
