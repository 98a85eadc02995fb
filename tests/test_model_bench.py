import sys
import types
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import characterise  # noqa: E402


def test_landing_bands_known_answer():
    # band b spans 6 - 0.5 b to 6.6 - 0.5 b GHz: 5.0 GHz sits in bands 2 and 3, 2.5 GHz in 7 and 8
    rows = []
    for band in range(32):
        rows += [(band, 0.15, (6.0 - 0.5 * band) * 1e9), (band, 0.55, (6.6 - 0.5 * band) * 1e9)]
    found = characterise.landing_bands([row for row in rows if row[2] > 0])
    assert found == set(range(1, 10))


def test_landing_bands_empty_when_nothing_reaches():
    rows = [(0, 0.15, 8e9), (0, 0.55, 9e9)]
    assert characterise.landing_bands(rows) == set()


def test_needed_names_the_missing_function():
    with pytest.raises(RuntimeError, match="benches/ring.py has no tuning_table"):
        characterise.needed(types.SimpleNamespace(__name__="ring"), "tuning_table")
