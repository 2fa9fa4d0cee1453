"""Printing of bench figures for the sign-off tool."""

import sys


def report(label, compute):
    """Print each figure as 'name = value'; a failed measurement prints why and returns 1."""
    try:
        figures = compute()
    except (OSError, ValueError) as exc:
        print(f"{label} measurement failed: {exc}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
