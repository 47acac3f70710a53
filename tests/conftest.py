# ----------------------------------------------------------------------------
# conftest.py : shared fixtures of the kit inventories
# ----------------------------------------------------------------------------

import os

import pytest

from toniq import guard, inventory, kit as kits, layout, match, spice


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


@pytest.fixture(autouse=True)
def own_build(tmp_path, monkeypatch):
    """Every test takes a build folder of its own, because CI runs the tests beside the ci profile's run,
    which owns the project's build folder."""
    monkeypatch.setattr(layout, "BUILD", tmp_path / "build")


@pytest.fixture(autouse=True)
def fresh_guard():
    """Every test starts and leaves with tools allowed, no failure held and the product's hang guards."""
    guard.resume()
    guard.configure({})
    yield
    guard.resume()
    guard.configure({})


# ----------------------------------------------------------------------------
# Stand-in tools
# ----------------------------------------------------------------------------

@pytest.fixture
def fake_tool(tmp_path, monkeypatch):
    """A shell script put first on PATH in place of a tool; its body gets the arguments as $@."""
    folder = tmp_path / "fake-bin"
    folder.mkdir()
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")

    def make(name, body):
        script = folder / name
        script.write_text(f"#!/bin/sh\n{body}\n")
        script.chmod(0o755)
        return script
    return make


def refuse_simulation(monkeypatch):
    """Every ngspice simulation fails from here on, so only a cache can answer; `ngspice -v` still runs."""
    original = guard.call

    def refusing(tool, arguments, *rest, **options):
        if tool == spice.NGSPICE and "-b" in arguments:
            raise AssertionError(f"ngspice was asked to simulate {arguments}")
        return original(tool, arguments, *rest, **options)
    monkeypatch.setattr(guard, "call", refusing)
