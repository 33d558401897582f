"""Shared inputs: the shipped headers of hd and hdll at tt (read once), and tests/cases."""

from pathlib import Path

import pytest

from umber_ring import header

CASES = Path(__file__).resolve().parent / "cases"


def pytest_configure(config):
    # here, not in pyproject.toml: the Makefile rebuilds .venv whenever that file changes
    config.addinivalue_line("markers", "built: reads the Liberty of the last make lib (make test-built runs it, "
                            "make test leaves it out)")


@pytest.fixture(scope="session")
def cases() -> Path:
    return CASES


@pytest.fixture(scope="session")
def hd_tt() -> header.Header:
    return header.read_header("hd", "tt")


@pytest.fixture(scope="session")
def hdll_tt() -> header.Header:
    return header.read_header("hdll", "tt")
