# ----------------------------------------------------------------------------
# conftest.py : shared fixtures of the kit inventories
# ----------------------------------------------------------------------------

import os
import subprocess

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


def refuse_simulation(fake_tool):
    """An ngspice that gives the real version and refuses to simulate, so only a cache can answer."""
    answer = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    real = next(line for line in (answer.stdout + answer.stderr).splitlines() if "ngspice" in line.lower())
    return fake_tool("ngspice", f'if [ "$1" = "-v" ]; then echo "{real.strip()}"; exit 0; fi\n'
                                'echo "stand-in ngspice was asked to simulate" >&2\nexit 3')


@pytest.fixture
def simulation_refused(fake_tool):
    return refuse_simulation(fake_tool)
