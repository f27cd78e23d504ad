import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

PENDING = os.path.join(ROOT, "signoff", "pending")


def pending_keys(path=PENDING):
    """The keys of signoff/pending, the one list of what is not met yet."""
    with open(path) as f:
        return {line.split()[0] for line in f if line.strip() and not line.startswith("#")}


def listed_miss(key, raises=AssertionError):
    """A strict xfail mark while KEY stands on signoff/pending, so a case that starts to pass fails until its
    row is removed; no mark otherwise. Only RAISES counts as the listed miss, so a crash still fails."""
    import pytest

    if key in pending_keys():
        return [pytest.mark.xfail(strict=True, raises=raises, reason=f"listed miss, pending row {key}")]
    return []
