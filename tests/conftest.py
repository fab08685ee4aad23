import os
import pathlib
import sys
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

with open(ROOT / "signoff" / "yoring.toml", "rb") as config:
    LISTED = tomllib.load(config)["library"]["cells"]


@pytest.fixture
def pdk_root():
    value = os.environ.get("PDK_ROOT")
    if not value:
        pytest.fail("PDK_ROOT is not set; the kit's rule values can't be read")
    return pathlib.Path(value)
