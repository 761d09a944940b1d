"""Shared fixtures."""
import pytest

from alkeep import cells, check, extract


@pytest.fixture(scope="session")
def built_cells():
    """Every cell built and extracted with parasitics (the inputs of Liberty and block tests)."""
    for cell in cells.all_cells():
        if not cell.out(".pex.spice").is_file():
            check.build_cell(cell)
            extract.extract_pex(cell.out(".mag"), cell.name, cell.build,
                                devices=cell.kind not in check.NO_DEVICES)
    return cells.all_cells()
