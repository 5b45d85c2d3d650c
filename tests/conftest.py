# -----------------------------------------------------------------------------
# tests/conftest.py : cells built in memory, shared by the tests
# -----------------------------------------------------------------------------

import pytest

from rolv import layout, tech


@pytest.fixture(scope="session")
def cells():
    """Every drawn cell as (layout, top cell), without writing GDS."""
    return {name: layout.build(name) for name in layout.CELLS}


@pytest.fixture(scope="session")
def gds_dir(tmp_path_factory, cells):
    folder = tmp_path_factory.mktemp("gds")
    for name, (built, _) in cells.items():
        built.write(str(folder / f"{name}.gds"))
    return folder


def um(value):
    return round(value * tech.DBU, 6)


def remove(tree, path):
    """The tree with the entry at path, a sequence of keys, deleted."""
    node = tree
    for step in path[:-1]:
        node = node[step]
    del node[path[-1]]
    return tree
