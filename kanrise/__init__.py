import sys


class MeasurementError(ValueError):
    pass


def run_bench(main, name):
    """Runs a bench's main and exits non-zero with its message when a measurement fails."""
    try:
        main()
    except MeasurementError as error:
        print(f"{name} bench: {error}", file=sys.stderr)
        sys.exit(1)
