import os
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))


@pytest.fixture
def pdk_root():
    value = os.environ.get("PDK_ROOT")
    if not value:
        pytest.fail("PDK_ROOT is not set; the kit's rule values can't be read")
    return pathlib.Path(value)
