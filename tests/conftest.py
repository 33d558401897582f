"""Shared inputs: the shipped headers of hd and hdll at tt (read once), and tests/cases."""

from pathlib import Path

import pytest

from umber_ring import header

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="session")
def cases() -> Path:
    return CASES


@pytest.fixture(scope="session")
def hd_tt() -> header.Header:
    return header.read_header("hd", "tt")


@pytest.fixture(scope="session")
def hdll_tt() -> header.Header:
    return header.read_header("hdll", "tt")
