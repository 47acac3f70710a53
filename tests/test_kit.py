# ----------------------------------------------------------------------------
# test_kit.py : tests of kit loading and expanded model headers
# ----------------------------------------------------------------------------

import pytest

from toniq import kit as kits
from toniq import spice
from toniq.kit import KitError


# ----------------------------------------------------------------------------
# Kit descriptions
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["sky130", "ihp-sg13g2"])
def test_load(name):
    kit = kits.load(name)
    assert kit.name == name
    for path in (kit.liberty, kit.lef, kit.netlist, kit.model_library):
        assert path.is_file()


def test_load_unknown_kit():
    with pytest.raises(KitError, match="nokit"):
        kits.load("nokit")


def test_load_without_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(KitError, match="PDK_ROOT"):
        kits.load("ihp-sg13g2")


def test_expand_missing_section():
    kit = kits.load("ihp-sg13g2")
    with pytest.raises(KitError, match="mos_none"):
        kits.expand(kit.model_library, "mos_none")


@pytest.mark.parametrize("card", [".include", ".inc", ".incl", ".includes"])
def test_expand_include_made_absolute(card, tmp_path):
    library = tmp_path / "models.lib"
    library.write_text(f".lib tt\n{card} parts/extra.sp\n.endl tt\n")
    assert kits.expand(library, "tt") == [f".include {(tmp_path / 'parts' / 'extra.sp').resolve()}"]


def test_expand_device_card(tmp_path):
    library = tmp_path / "models.lib"
    library.write_text(".lib tt\n.param corner=1\nM1 d g s b nmos\n.endl tt\n")
    with pytest.raises(KitError, match="M1 d g s b nmos"):
        kits.expand(library, "tt")


# ----------------------------------------------------------------------------
# Expanded header against the library form
# ----------------------------------------------------------------------------

DEVICES = {
    "sky130": "Xn drain gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15",
    "ihp-sg13g2": "Xn drain gate 0 0 sg13_lv_nmos w=1u l=0.13u",
}


def operating_point(kit, models, folder):
    bias = kit.nominal_supply / 2
    text = "\n".join([
        f"* {kit.name} nfet operating point", *models, DEVICES[kit.name],
        f"Vdrain drain 0 {bias}", f"Vgate gate 0 {bias}",
        ".control", "set numdgt=12", "op", "let ids = -i(Vdrain)", "print ids", ".endc", ".end", ""])
    return spice.run(text, folder, kit.init_lines(), wanted=("ids",)).measures["ids"]


@pytest.mark.parametrize("name", ["sky130", "ihp-sg13g2"])
def test_models_match_library(name, tmp_path):
    kit = kits.load(name)
    library = operating_point(kit, [f".lib {kit.model_library} {kit.nominal_section}"], tmp_path / "library")
    expanded = operating_point(kit, kit.models(), tmp_path / "expanded")
    assert library > 1e-6
    assert expanded == pytest.approx(library, rel=1e-6, abs=0)
