"""The committed benches are what benches/make_benches.py types out from the current sources."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
GENERATED = ["macro.sp", "macro.expect.json", "read.sp", "hold.sp", "sleep.sp", "power.sp", "startup.sp", "hold_snm.sp"]


def test_committed_benches_are_regenerated(tmp_path):
    if not (ROOT / "build" / "cells" / "bitcell.spice").exists():
        pytest.fail("build/cells is missing: run make cells first")
    subprocess.run([sys.executable, str(ROOT / "benches" / "make_benches.py"), "--out", str(tmp_path)],
                   check=True, cwd=ROOT)
    for name in GENERATED:
        assert (tmp_path / name).read_text() == (ROOT / "benches" / name).read_text(), name
