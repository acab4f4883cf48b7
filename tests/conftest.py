import os

import pytest

from dryphase import kit as kit_module

os.environ.setdefault("PDK_ROOT", "/opt/pdk")


@pytest.fixture(scope="session")
def kit():
    return kit_module.load()
