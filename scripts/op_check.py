#!/usr/bin/env python3
"""Fails a bench run whose operating point came from ngspice's transient fallback.

ngspice falls back to a transient when the Newton iteration, gmin stepping and source
stepping all fail, and marks it only by a note in its log. The end of that transient need
not be a DC solution, so the run's figures do not stand. Run as a bench's post script: it
reads run.log in $SIGNOFF_DIR and exits with 1 when the note is there or the log is missing.
"""
import argparse
import os
import sys
from pathlib import Path

FALLBACK = "Transient op started"


def fell_back(log):
    try:
        text = Path(log).read_text(errors="replace")
    except OSError as error:
        raise ValueError(f"{log}: cannot read ({error.strerror})") from error
    if "Initial Transient Solution" not in text and "No. of Data Rows" not in text:
        raise ValueError(f"{log}: no analysis in the log")
    return FALLBACK in text


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fail a run whose operating point fell back to a transient.")
    parser.add_argument("log", nargs="?", default=Path(os.environ.get("SIGNOFF_DIR") or ".") / "run.log")
    args = parser.parse_args(argv)
    try:
        if fell_back(args.log):
            print(f"op_check: {args.log}: the operating point fell back to a transient; the run is void",
                  file=sys.stderr)
            return 1
    except ValueError as error:
        print(f"op_check: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
