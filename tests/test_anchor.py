import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import bench  # noqa: E402


def test_a_cycling_anchor_keeps_the_codes_nearest_64_mhz_in_either_order():
    low = (63.90e6, "law at 115", {"cs": 115})
    high = (64.02e6, "law at 116", {"cs": 116})
    assert bench.nearest_anchor([low, high]) is high
    assert bench.nearest_anchor([high, low]) is high


def test_an_anchor_below_64_mhz_is_kept_when_nearer():
    fast = (64.10e6, "law at 20", {"cs": 20})
    slow = (63.95e6, "law at 21", {"cs": 21})
    assert bench.nearest_anchor([fast, slow]) is slow
