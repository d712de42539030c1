import os
import re
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def needs(*tools):
    missing = [tool for tool in tools if shutil.which(tool) is None]
    if missing or not os.environ.get("PDK_ROOT"):
        # a missing tool is a failure in CI, never a skip
        pytest.fail(f"this test needs {', '.join(missing) or 'PDK_ROOT'}")


@pytest.fixture(scope="session")
def device_cache(tmp_path_factory):
    from badtile.magic import DeviceCache

    needs("magic")
    return DeviceCache(tmp_path_factory.mktemp("devices"))


def printed(done):
    """{name: number} that a script printed, which must have exited cleanly."""
    assert done.returncode == 0, done.stderr
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)}


def refused(done, *messages):
    """A script that printed no figure, exited non-zero and said each message."""
    assert done.returncode != 0
    assert done.stdout == ""
    for message in messages:
        assert message in done.stderr
