# Test case folders

import re
import shutil

import pytest

from helpers import CASES


@pytest.fixture
def case(request):
    # Give each test an empty folder of its own under tests/cases/runs
    name = re.sub(r"[^\w.-]+", "_", request.node.name).strip("_")
    folder = CASES / "runs" / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    return folder
