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


def test_kept_bands_follow_the_search():
    # bands 5 % apart at vmid: each N keeps the band nearest its target, or its neighbour
    # where the truncated counts of the two are equally near
    rows = []
    for band in range(32):
        centre = 7e9 * 0.95 ** band
        rows += [(band, 0.15, centre * 0.9), (band, 0.35, centre), (band, 0.55, centre * 1.1)]
    kept = characterise.kept_bands(rows, 0.35)
    expected = set()
    for n in range(10, 21):
        distance = [abs(7e9 * 0.95 ** band - n * 250e6) for band in range(32)]
        expected.add(distance.index(min(distance)))
    assert expected <= kept
    assert all(band - 1 in expected or band + 1 in expected or band in expected for band in kept)
    assert len(kept) <= len(expected) + 2
