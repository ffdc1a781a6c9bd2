# ----------------------------------------------------------------------------
# conftest.py: package path and test case folder
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

PYTHON_ROOT = Path(__file__).resolve().parents[1]
CASES = PYTHON_ROOT.parent / "tests" / "cases"

if str(PYTHON_ROOT) not in sys.path:
    sys.path.insert(0, str(PYTHON_ROOT))


@pytest.fixture
def cases():
    return CASES
