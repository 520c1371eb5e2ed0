"""Raw-file cases, written by ngspice into a scratch folder for each test session."""

import importlib.util
import os
import shutil
import subprocess
from pathlib import Path

import pytest

SOURCES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="session")
def raw_cases(tmp_path_factory):
    # Run the deck, then break copies of its output
    folder = tmp_path_factory.mktemp("raw_cases")
    shutil.copy(SOURCES / "make_raw.sp", folder)
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed, so the raw-file cases cannot be written")
    result = subprocess.run(["ngspice", "-b", "make_raw.sp"], cwd=folder, capture_output=True,
                            text=True, env={**os.environ, "OMP_NUM_THREADS": "1"}, timeout=120)
    if result.returncode != 0:
        pytest.fail(f"ngspice failed on make_raw.sp:\n{result.stdout}\n{result.stderr}")

    spec = importlib.util.spec_from_file_location("make_broken", SOURCES / "make_broken.py")
    make_broken = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(make_broken)
    make_broken.write_cases(folder)
    return folder
