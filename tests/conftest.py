# ----------------------------------------------------------------------------
# conftest.py : shared fixtures of the kit inventories
# ----------------------------------------------------------------------------

import pytest

from toniq import inventory, kit as kits, match


@pytest.fixture(scope="session")
def liberty_cache(tmp_path_factory):
    return tmp_path_factory.mktemp("inventory")


@pytest.fixture(scope="session")
def kit_inventories(liberty_cache):
    """Inventory and classes of both kits, read once a session into a cache of its own."""
    cache = liberty_cache
    found = {}
    for name in ("sky130", "ihp-sg13g2"):
        record = inventory.build(kits.load(name), cache_dir=cache)
        found[name] = (record, match.classes(record))
    return found


@pytest.fixture(scope="session")
def kit_pairs(kit_inventories):
    return match.table([kit_inventories["sky130"], kit_inventories["ihp-sg13g2"]])
