from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"


def pytest_configure(config):
    config.addinivalue_line("markers", "ngspice: runs ngspice on a behavioural stand-in, and fails where ngspice or the kit is absent")


@pytest.fixture
def cases():
    return CASES
