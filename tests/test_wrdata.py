import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from wrdata import read_table  # noqa: E402


class Bad(RuntimeError):
    pass


def test_reads_names_and_rows(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("time V(a) b\n0 1 2\n\n1e-9 3 4\n")
    names, data = read_table(path, "time", Bad)
    assert names == ["time", "v(a)", "b"]
    assert data[1, 1] == 3.0 and data[0, 2] == 2.0
    assert data.shape == (2, 3)


@pytest.mark.parametrize("text", [
    "time a\n0 1\n1e-9 x\n",          # unreadable number
    "time a\n0 1\n1e-9 nan\n",        # non-finite
    "time a b\n0 1\n1e-9 2\n",        # short rows
    "freq a\n0 1\n1e-9 2\n",          # wrong scale
    "time a\n0 1\n",                  # one row only
])
def test_garbled_files_fail(tmp_path, text):
    path = tmp_path / "w.txt"
    path.write_text(text)
    with pytest.raises(Bad):
        read_table(path, "time", Bad)


def test_missing_file_fails(tmp_path):
    with pytest.raises(Bad):
        read_table(tmp_path / "none.txt", "time", Bad)
