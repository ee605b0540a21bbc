# ============================================================================
# conftest.py   shared fixtures for the sg13layout tests
# ============================================================================

import klayout.db as db
import pytest


@pytest.fixture
def layout():
    fresh = db.Layout()
    fresh.dbu = 0.001
    return fresh


@pytest.fixture
def cell(layout):
    return layout.create_cell("TOP")
