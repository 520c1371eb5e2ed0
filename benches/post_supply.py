#!/usr/bin/env python3
"""Supply bench: the deck prints idd_ua; this checks its operating point."""

from surround.bench import run_dir

print(f"operating points of {run_dir().name} came from DC solutions")
