# ----------------------------------------------------------------------------
# layout.py : build folder layout and profile corners
# ----------------------------------------------------------------------------

from toniq import corners, profiles, threshold
from toniq.kit import ROOT
from toniq.liberty import read
from toniq.profiles import ProfileError

BUILD    = ROOT / "build"
PROFILES = profiles.PROFILES
REPORTS  = ROOT / "reports"


# ----------------------------------------------------------------------------
# Build folder
# ----------------------------------------------------------------------------

def threshold_path(kit):
    return BUILD / "threshold" / f"{kit.name}.json"


def corner_table_path():
    return BUILD / "threshold" / "corners.csv"


def inventory_path(kit):
    return BUILD / "inventory" / f"{kit.name}.json"


def table_path(kit, corner, cell):
    return BUILD / "char" / kit.name / corner.name / f"{cell}.json"


def reference_path(kit, corner):
    return BUILD / "char" / kit.name / corner.name / "reference.json"


def library_name(kit, corner, view):
    return f"toniq_{kit.name.replace('-', '_')}_{corner.name}_{view}"


def library_path(kit, corner, view="median"):
    return BUILD / "lib" / kit.name / corner.name / f"{library_name(kit, corner, view)}.lib"


def kit_views(kit, cells):
    return read.read(kit.liberty, cells=cells, cache_dir=BUILD / "inventory")


# ----------------------------------------------------------------------------
# Profiles and corners
# ----------------------------------------------------------------------------

def profile(name):
    return profiles.load(name, PROFILES)


def read_threshold(kit, run):
    """A kit's stored threshold record, refused where the kit's model files or cell netlist changed since."""
    path = threshold_path(kit)
    return threshold.check_key(run.read_json(path, "run toniq threshold first", threshold.check), kit, path)


def kit_threshold(kit, run):
    return read_threshold(kit, run)["vth_kit"]


def profile_corners(settings, kit, run):
    """Corners of a profile for one kit, from the kit threshold that a passed run measured.

    A profile of nominal-supply corners alone needs no threshold.
    """
    multiples = [item[0] for item in settings["corners"]] if settings.get("corners") else settings["multiples"]
    needed = any(multiple != corners.NOMINAL for multiple in multiples)
    value = kit_threshold(kit, run) if needed else None
    return [item.corner for item in planned_corners(settings, kit, value)]


def montecarlo_corners(settings, kit, run):
    """The profile's Monte Carlo corners for one kit, each with its cells by full name, in profile order."""
    chosen = settings.get("mc_corners") or []
    if not chosen:
        return []
    multiples = [item[0] for item in settings["corners"]] if settings.get("corners") else settings["multiples"]
    value = kit_threshold(kit, run) if any(multiple != corners.NOMINAL for multiple in multiples) else None
    everyone = [kit.cell(cell) for cell in settings["cells"]]
    found = []
    for item in planned_corners(settings, kit, value):
        if chosen == "all":
            found.append((item.corner, everyone))
            continue
        for multiple, temperature, cells in chosen:
            if (multiple, temperature) == (item.multiple, item.corner.temperature):
                found.append((item.corner, everyone if cells == "all" else [kit.cell(cell) for cell in cells]))
    return found


def corner_steps(settings, kit, run):
    """Time steps per window of each of the kit's corners: its corner_steps entry, or steps_per_window."""
    multiples = [item[0] for item in settings["corners"]] if settings.get("corners") else settings["multiples"]
    value = kit_threshold(kit, run) if any(item != corners.NOMINAL for item in multiples) else None
    chosen = {(multiple, temperature): steps
              for name, multiple, temperature, steps in settings.get("corner_steps") or [] if name == kit.name}
    return {item.corner.name: chosen.get((item.multiple, item.corner.temperature), settings["steps_per_window"])
            for item in planned_corners(settings, kit, value)}


def cell_steps(settings, kit, run):
    """Time steps per window of each profile cell and inv_1 at each of the kit's corners, by corner and full
    cell name: the cell's cell_steps entry, or its corner's count."""
    multiples = [item[0] for item in settings["corners"]] if settings.get("corners") else settings["multiples"]
    value = kit_threshold(kit, run) if any(item != corners.NOMINAL for item in multiples) else None
    by_corner = corner_steps(settings, kit, run)
    chosen = {(multiple, temperature, cell): steps
              for name, multiple, temperature, cell, steps in settings.get("cell_steps") or [] if name == kit.name}
    return {(item.corner.name, kit.cell(cell)): chosen.get((item.multiple, item.corner.temperature, cell),
                                                           by_corner[item.corner.name])
            for item in planned_corners(settings, kit, value) for cell in dict.fromkeys([*settings["cells"], "inv_1"])}


def montecarlo_steps(settings, kit, run):
    """Time steps per window of each Monte Carlo cell at each of its Monte Carlo corners, by corner and full
    cell name: the cell's mc_cell_steps entry, or mc_steps_per_window."""
    chosen = {(multiple, temperature, kit.cell(cell)): steps
              for name, multiple, temperature, cell, steps in settings.get("mc_cell_steps") or [] if name == kit.name}
    multiples = [item[0] for item in settings["corners"]] if settings.get("corners") else settings["multiples"]
    value = kit_threshold(kit, run) if any(item != corners.NOMINAL for item in multiples) else None
    planned = {item.corner.name: item for item in planned_corners(settings, kit, value)}
    return {(corner.name, name): chosen.get((planned[corner.name].multiple, corner.temperature, name),
                                            settings["mc_steps_per_window"])
            for corner, names in montecarlo_corners(settings, kit, run) for name in names}


def check_corner(settings, kit, run):
    """The corner of the sigma checks."""
    multiple, temperature = settings["mc_check"]
    multiples = [item[0] for item in settings["corners"]] if settings.get("corners") else settings["multiples"]
    value = kit_threshold(kit, run) if any(item != corners.NOMINAL for item in multiples) else None
    for item in planned_corners(settings, kit, value):
        if (item.multiple, item.corner.temperature) == (multiple, temperature):
            return item.corner
    raise ProfileError(f"profile {settings['name']}: mc_check {settings['mc_check']} is no corner of kit {kit.name}")


def samples_path(kit, corner, cell, suffix="csv"):
    return BUILD / "mc" / kit.name / corner.name / f"{cell}.{suffix}"


def planned_corners(settings, kit, value):
    """The profile's corners for one kit; a supply above the kit's nominal one is refused."""
    try:
        planned = corners.profile_corners(settings, kit.nominal_supply, value)
    except ValueError as error:
        raise ProfileError(f"profile {settings['name']}, kit {kit.name}: {error}") from None
    for item in planned:
        if item.corner.supply > kit.nominal_supply:
            raise ProfileError(f"profile {settings['name']}, kit {kit.name}: {item.multiple} x Vth_kit {value:.4f} V "
                               f"gives {item.corner.supply:.3f} V, above the kit's nominal supply "
                               f"{kit.nominal_supply:g} V")
    return planned
