import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))


def _write(path, time, columns):
    # Same layout as ngspice's wrdata with wr_singlescale and wr_vecnames
    names = ["time", *columns]
    data = np.column_stack([time, *columns.values()])
    lines = [" " + " ".join(f"{name:<16}" for name in names)]
    lines += [" " + " ".join(f"{value: .8e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def write_waveform():
    return _write


@pytest.fixture
def root():
    return ROOT
