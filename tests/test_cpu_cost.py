"""A bench's cost line (benches/cpu_cost.py): known CPU times of the process and of its children
(user and system, each unequal) give the minutes of one core; its format."""
import resource
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import cpu_cost  # noqa: E402

USE = {resource.RUSAGE_SELF: SimpleNamespace(ru_utime=30.0, ru_stime=6.0),
       resource.RUSAGE_CHILDREN: SimpleNamespace(ru_utime=78.0, ru_stime=12.3)}


@pytest.fixture
def usage(monkeypatch):
    monkeypatch.setattr(cpu_cost.resource, "getrusage", lambda who: USE[who])


def test_cpu_minutes_adds_self_and_children_user_and_system(usage):
    # 30 + 6 + 78 + 12.3 = 126.3 s: 2.105 minutes
    assert cpu_cost.cpu_minutes() == pytest.approx(2.105, rel=1e-12, abs=0)


def test_cost_line_format(usage):
    assert cpu_cost.cost_line() == "cpu_minutes = 2.1050"


def test_cpu_minutes_of_this_process_is_small_and_not_negative():
    assert 0 <= cpu_cost.cpu_minutes() < 60
