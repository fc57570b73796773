# =============================================================================
# conftest.py    makes the ngspice raw inputs of the tests
# =============================================================================

import subprocess
from pathlib import Path

CASES = Path(__file__).parent / "cases"


def pytest_sessionstart(session):
    # Raw files are waveforms, so they are made here and never committed.
    result = subprocess.run(["make", "-s", "-C", str(CASES)], capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"making the test raw files failed:\n{result.stdout}{result.stderr}")
