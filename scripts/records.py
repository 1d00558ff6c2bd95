"""What the records made outside CI share."""

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ("spice", "layout", "benches", "rtl", "model", "signoff")


def revision():
    """The commit that a record is made at, and whether the sources differed from it."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True, check=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", *SOURCES], cwd=ROOT, capture_output=True,
                             text=True, check=True).stdout.strip()
    return f"commit {commit}" + (" with uncommitted changes to its sources" if changed else "")
