# Shared fixtures

import pytest

from avegap import tech as kit


@pytest.fixture(scope="session")
def tech():
    return kit.Tech()
