import argparse
import math
import os
import subprocess

from . import MeasurementError


def summary_figures(stdout, bench, corner):
    """Figures of the first line that signoff sim prints for a bench, 'BENCH CORNER: a=1, b=2'."""
    lines = stdout.splitlines()
    head = f"{bench} {corner}:"
    if not lines or not lines[0].startswith(head):
        raise MeasurementError(f"signoff sim printed no figures for {bench} at {corner}")
    figures = {}
    for item in lines[0][len(head):].split(","):
        name, equals, value = item.strip().partition("=")
        try:
            figures[name] = float(value)
        except ValueError:
            raise MeasurementError(f"{bench} at {corner}: unreadable figure {item.strip()!r}") from None
        if not (equals and name):
            raise MeasurementError(f"{bench} at {corner}: unreadable figure {item.strip()!r}")
    return figures


def signoff_sim(root, config, bench, corner, out):
    """Runs one bench at one corner in its own folder and returns its figures. A missed row
    still returns them, since the records judge their own limits."""
    done = subprocess.run(["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", "--out", out],
                          cwd=root, capture_output=True, text=True)
    try:
        return summary_figures(done.stdout, bench, corner)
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
