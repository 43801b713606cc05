import pytest

from rove_sense import catalogue, load_rules


@pytest.fixture(scope="session")
def rules():
    return load_rules("sky130")


@pytest.fixture(scope="session")
def primitives():
    return catalogue.primitives()


@pytest.fixture(scope="session")
def every_cell():
    return catalogue.cells()
