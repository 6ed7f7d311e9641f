"""Kit template measurement."""

import argparse
import json
import os
import re
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

GENERATOR = "kotile/template.py"

KITS = {
    "ihp-sg13g2": {
        "gds": "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds",
        "rules": "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json",
        "lyp": "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp",
        "lef": "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef",
        "site": "CoreSite",
        "cell_prefix": "sg13g2_",
        "reference_cells": ("sg13g2_nand2_1", "sg13g2_dfrbpq_1", "sg13g2_fill_1"),
    },
}

# Output layer name -> layer properties entry name.
LAYER_ENTRIES = {
    "Activ": "Activ.drawing",
    "GatPoly": "GatPoly.drawing",
    "Cont": "Cont.drawing",
    "pSD": "pSD.drawing",
    "NWell": "NWell.drawing",
    "prBoundary": "prBoundary.boundary",
}
for _metal in ("Metal1", "Metal2", "Metal3", "Metal4"):
    LAYER_ENTRIES[_metal] = _metal + ".drawing"
    LAYER_ENTRIES[_metal + ".pin"] = _metal + ".pin"
    LAYER_ENTRIES[_metal + ".text"] = _metal + ".text"
for _via in ("Via1", "Via2", "Via3"):
    LAYER_ENTRIES[_via] = _via + ".drawing"

# Project constants, fixed here once.
# Eight Metal3 tracks at width plus space (0.41 um) fill the cell from 0.455
# to 3.325 um: the outer two are as close to the rails as a via stack on a
# rail allows (check_constants), and the chain runs on the fourth.
CHAIN = {"layer": "Metal1", "y": 1.685, "width": 0.26}
# Q returns from cfgdff to cfgsmux2's Q_HOLD at their common edge on Metal3
CHAIN_RETURN = {"layer": "Metal3", "y": 1.685, "width": 0.20}
BUS = {
    "layer": "Metal3",
    "width": 0.20,
    "y": {"CLK": 0.455, "SHIFT": 0.865, "LOAD": 2.915, "RESET_B": 3.325},
}
# The cells' own Metal3 tracks, the chain return among them
LOCAL = {"layer": "Metal3", "width": 0.20, "y": [1.275, 1.685, 2.095, 2.505]}
# Layers a via stack from Metal4 to a rail lands on
STACK_LAYERS = ("Metal2", "Metal3", "Metal4")
ROUTING = {"metal2_pitch": 0.48, "metal2_offset": 0.24, "metal3_pitch": 0.42}

# Slack for comparing sums of decimal micron values.
EPSILON = 1e-6


class TemplateError(Exception):
    """A kit input the template cannot be measured from."""


def log(message):
    print("template: " + message, flush=True)


def kit_files(kit, pdk_root):
    """Return the default input paths of a kit under the PDK root."""
    if kit not in KITS:
        raise TemplateError("unknown kit %s" % kit)
    if not pdk_root:
        raise TemplateError("PDK_ROOT is not set and no --pdk-root given")
    return {key: os.path.join(pdk_root, KITS[kit][key]) for key in ("gds", "rules", "lyp", "lef")}


def require_file(path, what):
    if not os.path.isfile(path):
        raise TemplateError("%s file not found: %s" % (what, path))
    if not os.access(path, os.R_OK):
        raise TemplateError("%s file not readable: %s" % (what, path))


def read_text(path, what):
    require_file(path, what)
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise TemplateError("cannot read %s file %s: %s" % (what, path, error))


# ---- rules, layers, site ----

def read_rules(path):
    """Return the drc_rules dict of a KLayout rules JSON file."""
    text = read_text(path, "rules")
    try:
        document = json.loads(text)
    except ValueError as error:
        raise TemplateError("rules file %s is not JSON: %s" % (path, error))
    rules = document.get("drc_rules") if isinstance(document, dict) else None
    if not isinstance(rules, dict):
        raise TemplateError("rules file %s has no drc_rules object" % path)
    for name in ("grid", "LU_a", "LU_b"):
        if not isinstance(rules.get(name), (int, float)):
            raise TemplateError("rules file %s has no numeric %s" % (path, name))
    return rules


def read_layers(path):
    """Return output layer name -> [layer, datatype] from a KLayout .lyp file."""
    text = read_text(path, "layer properties")
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise TemplateError("layer properties file %s is not XML: %s" % (path, error))
    sources = {}
    for entry in root.iter():
        name = entry.findtext("name")
        source = entry.findtext("source")
        if name is None or source is None:
            continue
        match = re.match(r"\s*(\d+)/(\d+)", source)
        if match and name.strip() not in sources:
            sources[name.strip()] = [int(match.group(1)), int(match.group(2))]
    missing = [entry for entry in LAYER_ENTRIES.values() if entry not in sources]
    if missing:
        raise TemplateError("layer properties file %s lacks %s" % (path, ", ".join(missing)))
    return {key: sources[entry] for key, entry in LAYER_ENTRIES.items()}


def read_site(path, site):
    """Return (width, height) of a SITE in a LEF file."""
    text = read_text(path, "LEF")
    match = re.search(r"^\s*SITE\s+%s\b(.*?)^\s*END\s+%s\b" % (site, site), text, re.S | re.M)
    if not match:
        raise TemplateError("LEF file %s has no SITE %s" % (path, site))
    size = re.search(r"\bSIZE\s+([\d.]+)\s+BY\s+([\d.]+)", match.group(1))
    if not size:
        raise TemplateError("SITE %s in %s has no SIZE" % (site, path))
    return float(size.group(1)), float(size.group(2))


def read_layout(path):
    require_file(path, "GDS")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        reason = str(error).splitlines()[0] if str(error) else "unknown reason"
        raise TemplateError("cannot read GDS %s: %s" % (path, reason))
    if layout.cells() == 0:
        raise TemplateError("GDS %s holds no cells" % path)
    return layout


# ---- geometry in database units ----

def layer_region(layout, cell, layer):
    index = layout.find_layer(layer[0], layer[1])
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def cell_boundary(layout, cell, layers):
    region = layer_region(layout, cell, layers["prBoundary"])
    if region.is_empty():
        return None
    return region.bbox()


def full_width_band(region, boundary, y_probe, what, cell_name, dbu):
    """Return (bottom, top) of the band around y_probe that the region covers
    across the whole boundary width."""
    half = boundary.height() // 2
    window = db.Box(boundary.left, y_probe - half, boundary.right, y_probe + half)
    gaps = db.Region(window) - region
    bottom, top = window.bottom, window.top
    for gap in gaps.each():
        box = gap.bbox()
        if box.bottom < y_probe < box.top:
            raise TemplateError("%s: no full-width %s at y=%.3f"
                                % (cell_name, what, y_probe * dbu))
        if box.top <= y_probe:
            bottom = max(bottom, box.top)
        if box.bottom >= y_probe:
            top = min(top, box.bottom)
    if bottom >= top:
        raise TemplateError("%s: no full-width %s at y=%.3f" % (cell_name, what, y_probe * dbu))
    return bottom, top


def side_piece(region, boundary, side, y_probe, what, cell_name, dbu):
    """Return the part of the region past one boundary side that crosses
    y_probe, as a box."""
    reach = boundary.width() + boundary.height()
    if side == "left":
        strip = db.Box(boundary.left - reach, boundary.bottom - reach, boundary.left, boundary.top + reach)
    else:
        strip = db.Box(boundary.right, boundary.bottom - reach, boundary.right + reach, boundary.top + reach)
    pieces = region & db.Region(strip)
    for piece in pieces.each():
        box = piece.bbox()
        if box.bottom <= y_probe <= box.top:
            return box
    raise TemplateError("%s: no %s past the %s boundary at y=%.3f"
                        % (cell_name, what, side, y_probe * dbu))


def side_extent(region, boundary, y_probe, what, cell_name, dbu):
    """Return (bottom, top, overhang) of the region past both boundary sides,
    requiring both sides equal."""
    extents = {}
    for side in ("left", "right"):
        box = side_piece(region, boundary, side, y_probe, what, cell_name, dbu)
        overhang = boundary.left - box.left if side == "left" else box.right - boundary.right
        extents[side] = (box.bottom, box.top, overhang)
    if extents["left"] != extents["right"]:
        left = ", ".join("%.3f" % (value * dbu) for value in extents["left"])
        right = ", ".join("%.3f" % (value * dbu) for value in extents["right"])
        raise TemplateError("%s: %s differs between left (%s) and right (%s) sides"
                            % (cell_name, what, left, right))
    return extents["left"]


def measure_cell(layout, cell_name, layers):
    """Return the abutment values of one reference cell, in database units."""
    cell = layout.cell(cell_name)
    if cell is None:
        raise TemplateError("reference cell %s not found in the GDS" % cell_name)
    boundary = cell_boundary(layout, cell, layers)
    if boundary is None:
        raise TemplateError("reference cell %s has no prBoundary" % cell_name)
    dbu = layout.dbu
    height = boundary.height()
    upper_middle = boundary.bottom + 3 * height // 4
    metal1 = layer_region(layout, cell, layers["Metal1"])
    activ = layer_region(layout, cell, layers["Activ"])
    psd = layer_region(layout, cell, layers["pSD"])
    nwell = layer_region(layout, cell, layers["NWell"])

    # Measure rails at both boundary rows
    vss = full_width_band(metal1, boundary, boundary.bottom, "Metal1 VSS rail", cell_name, dbu)
    vdd = full_width_band(metal1, boundary, boundary.top, "Metal1 VDD rail", cell_name, dbu)
    if vss[1] - vss[0] != vdd[1] - vdd[0]:
        raise TemplateError("%s: VSS rail width %.3f differs from VDD rail width %.3f"
                            % (cell_name, (vss[1] - vss[0]) * dbu, (vdd[1] - vdd[0]) * dbu))

    # Measure wells and implants past the sides
    well = side_extent(nwell, boundary, upper_middle, "NWell", cell_name, dbu)
    pmos_psd = side_extent(psd, boundary, upper_middle, "PMOS pSD", cell_name, dbu)
    tie_psd = side_extent(psd, boundary, boundary.bottom, "VSS tie pSD", cell_name, dbu)

    # Measure tie strips under the rails
    vss_activ = full_width_band(activ, boundary, boundary.bottom, "VSS tie Activ", cell_name, dbu)
    vdd_activ = full_width_band(activ, boundary, boundary.top, "VDD tie Activ", cell_name, dbu)

    origin = boundary.bottom
    return {
        "cell height": height,
        "cell width": boundary.width(),
        "rail width": vss[1] - vss[0],
        "NWell y_low": well[0] - origin,
        "NWell y_high": well[1] - origin,
        "NWell side overhang": well[2],
        "pSD y_low": pmos_psd[0] - origin,
        "pSD y_high": pmos_psd[1] - origin,
        "pSD side overhang": pmos_psd[2],
        "VSS tie pSD": (tie_psd[0] - origin, tie_psd[1] - origin),
        "VSS tie Activ": (vss_activ[0] - origin, vss_activ[1] - origin),
        "VDD tie Activ": (vdd_activ[0] - origin, vdd_activ[1] - origin),
    }


def microns(value, dbu):
    if isinstance(value, tuple):
        return [round(part * dbu, 3) for part in value]
    return round(value * dbu, 3)


def agreed_values(measured, dbu):
    """Return each abutment value that all reference cells share, in microns."""
    agreed = {}
    names = list(measured)
    for key in measured[names[0]]:
        if key == "cell width":
            continue
        values = {name: measured[name][key] for name in names}
        if len(set(values.values())) > 1:
            listing = ", ".join("%s %s" % (name, microns(value, dbu)) for name, value in values.items())
            raise TemplateError("reference cells disagree on %s: %s" % (key, listing))
        agreed[key] = microns(values[names[0]], dbu)
    return agreed


def side_clearance(layout, layers, prefix, rail_width):
    """Return each kit cell's left and right distance from its off-rail
    Metal1 to its boundary sides, and the least of them, in microns."""
    dbu = layout.dbu
    rail_half = int(round(rail_width / dbu)) // 2
    clearances = {}
    for cell in layout.each_cell():
        if not cell.name.startswith(prefix):
            continue
        boundary = cell_boundary(layout, cell, layers)
        if boundary is None:
            continue
        reach = boundary.width() + boundary.height()
        rails = db.Region()
        for y in (boundary.bottom, boundary.top):
            rails.insert(db.Box(boundary.left - reach, y - rail_half, boundary.right + reach, y + rail_half))
        inside = db.Region(db.Box(boundary.left, boundary.bottom - reach, boundary.right, boundary.top + reach))
        off_rail = (layer_region(layout, cell, layers["Metal1"]) - rails) & inside
        if off_rail.is_empty():
            # Fill cells hold the rails only. Decap cells are measured: their
            # VDD and VSS Metal1 reaches off the rails towards the sides.
            clearances[cell.name] = {"left": None, "right": None}
            continue
        extent = off_rail.bbox()
        clearances[cell.name] = {
            "left": round((extent.left - boundary.left) * dbu, 3),
            "right": round((boundary.right - extent.right) * dbu, 3),
        }
    return {"cells": clearances, "least": least_clearance(clearances)}


def least_clearance(clearances):
    """Return the least side clearance as {cell, side, value}; on a tie the
    first cell by name wins, left before right."""
    least = None
    for name in sorted(clearances):
        sides = clearances[name]
        if not isinstance(sides, dict):
            raise TemplateError("side clearance of %s is not a left and right pair: %r" % (name, sides))
        for side in ("left", "right"):
            if side not in sides:
                raise TemplateError("side clearance of %s has no %s value" % (name, side))
            value = sides[side]
            if value is None:
                continue
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 <= value < float("inf"):
                raise TemplateError("side clearance of %s %s is not a distance: %r" % (name, side, value))
            if least is None or value < least["value"]:
                least = {"cell": name, "side": side, "value": value}
    if least is None:
        raise TemplateError("no kit cell has Metal1 besides the rails")
    return least


# ---- project constants ----

def rail_stack(rules):
    """The band on each rail that a via stack's landings may fill, and the space around it.

    A stack's landing on Metal2 to Metal4 reaches half a via plus an endcap
    enclosure from the rail's centre, when the stack turns its endcaps
    across the rail.
    """
    try:
        via = max(rules["V1_a"], rules["Vn_a"])
        landing = via / 2 + rules["Vn_c1"]
        space = rules["Mn_b"]
    except KeyError as missing:
        raise TemplateError("rules have no %s for a via stack on a rail" % missing) from None
    return {"layers": list(STACK_LAYERS), "landing": round(landing, 3), "space": space,
            "clear": round(landing + space, 3)}


def check_constants(height, chain, bus, rules, local=None):
    """Require the chain and every Metal3 track inside the cell, the tracks
    spaced for Metal3 width plus space, and a bus drop at either outer track
    clear of a via stack on the rail beside it."""
    local = LOCAL if local is None else local
    if not 0 < chain["y"] < height:
        raise TemplateError("chain y %.3f lies outside the cell (0..%.3f)" % (chain["y"], height))
    if not 0 < CHAIN_RETURN["y"] < height or CHAIN_RETURN["y"] in bus["y"].values():
        raise TemplateError("chain return y %.3f lies outside the cell or on a bus track" % CHAIN_RETURN["y"])
    if CHAIN_RETURN["y"] not in local["y"]:
        raise TemplateError("chain return y %.3f is no local track" % CHAIN_RETURN["y"])
    tracks = list(bus["y"].items()) + [("track %.3f" % y, y) for y in local["y"]]
    for name, y in tracks:
        if not 0 < y < height:
            raise TemplateError("bus track %s at y %.3f lies outside the cell (0..%.3f)"
                                % (name, y, height))
    space = rules.get("M3_b", rules.get("Mn_b"))
    if not isinstance(space, (int, float)):
        raise TemplateError("rules have neither M3_b nor Mn_b for Metal3 space")
    needed = bus["width"] + space
    tracks.sort(key=lambda item: item[1])
    for (lower_name, lower), (upper_name, upper) in zip(tracks, tracks[1:]):
        if upper - lower < needed - EPSILON:
            raise TemplateError("bus tracks %s and %s are %.3f apart, need %.3f (width %.3f + space %.3f)"
                                % (lower_name, upper_name, upper - lower, needed, bus["width"], space))
    # A drop's Via2 turns its Metal2 endcaps along the track, so its Metal2
    # reaches half a via plus the least enclosure towards the rail.
    clear = rail_stack(rules)["clear"]
    try:
        reach = rules["Vn_a"] / 2 + rules["Vn_c"]
    except KeyError as missing:
        raise TemplateError("rules have no %s for a bus drop's Via2" % missing) from None
    (low_name, low), (high_name, high) = tracks[0], tracks[-1]
    if low - reach < clear - EPSILON:
        raise TemplateError("bus track %s at y %.3f: a drop's Metal2 reaches %.3f, inside a rail via stack's %.3f"
                            % (low_name, low, low - reach, clear))
    if height - high - reach < clear - EPSILON:
        raise TemplateError("bus track %s at y %.3f: a drop's Metal2 reaches %.3f, inside a rail via stack's %.3f"
                            % (high_name, high, high + reach, height - clear))


# ---- template ----

def measure(kit, gds, rules, lyp, lef=None, pdk_root=None):
    """Measure the template of a kit and return it as a dict."""
    if kit not in KITS:
        raise TemplateError("unknown kit %s" % kit)
    setup = KITS[kit]
    log("kit %s" % kit)

    # Read the rules deck
    drc_rules = read_rules(rules)
    log("rules: %d values from %s" % (len(drc_rules), rules))

    # Read the layer table
    layers = read_layers(lyp)
    log("layers: %d entries from %s" % (len(layers), lyp))

    # Read the site
    if lef is None:
        lef = kit_files(kit, pdk_root or os.environ.get("PDK_ROOT"))["lef"]
    site_width, site_height = read_site(lef, setup["site"])
    log("site: %s %.3f x %.3f from %s" % (setup["site"], site_width, site_height, lef))

    # Read the kit cells
    layout = read_layout(gds)
    dbu = layout.dbu
    log("gds: %d cells from %s" % (layout.cells(), gds))

    # Measure the reference cells
    measured = {name: measure_cell(layout, name, layers) for name in setup["reference_cells"]}
    values = agreed_values(measured, dbu)
    height = values["cell height"]
    if abs(height - site_height) > EPSILON:
        raise TemplateError("cell height %.3f differs from SITE %s height %.3f in %s"
                            % (height, setup["site"], site_height, lef))
    log("reference cells agree: height %.3f, rail %.3f, NWell %.3f..%.3f, pSD %.3f..%.3f"
        % (height, values["rail width"], values["NWell y_low"], values["NWell y_high"],
           values["pSD y_low"], values["pSD y_high"]))

    # Check the project constants
    check_constants(height, CHAIN, BUS, drc_rules)
    log("chain and bus tracks fit the cell")

    # Measure side clearance of all kit cells
    clearance = side_clearance(layout, layers, setup["cell_prefix"], values["rail width"])
    least = clearance["least"]
    log("side clearance: %d cells, least %.3f at the %s side of %s"
        % (len(clearance["cells"]), least["value"], least["side"], least["cell"]))
    abutment = {name: clearance["cells"][name] for name in setup["reference_cells"]}

    return {
        "generator": GENERATOR,
        "kit": kit,
        "dbu": dbu,
        "grid": drc_rules["grid"],
        "site": {"name": setup["site"], "width": round(site_width, 3), "height": height},
        "rail": {"width": values["rail width"]},
        "nwell": {
            "y_low": values["NWell y_low"],
            "y_high": values["NWell y_high"],
            "side_overhang": values["NWell side overhang"],
        },
        "psd": {
            "y_low": values["pSD y_low"],
            "y_high": values["pSD y_high"],
            "side_overhang": values["pSD side overhang"],
        },
        "tie": {
            "vss_activ": values["VSS tie Activ"],
            "vdd_activ": values["VDD tie Activ"],
            "vss_psd": values["VSS tie pSD"],
            "distance": min(drc_rules["LU_a"], drc_rules["LU_b"]),
        },
        "layers": layers,
        "rules": drc_rules,
        "chain": dict(CHAIN),
        "chain_return": dict(CHAIN_RETURN),
        "bus": {"layer": BUS["layer"], "width": BUS["width"], "y": dict(BUS["y"])},
        "local_tracks": {"layer": LOCAL["layer"], "width": LOCAL["width"], "y": list(LOCAL["y"])},
        "rail_stack": rail_stack(drc_rules),
        "routing": dict(ROUTING),
        "side_clearance": clearance,
        "abutment_cells": abutment,
    }


def sorted_keys(value):
    if isinstance(value, dict):
        return {key: sorted_keys(value[key]) for key in sorted(value)}
    if isinstance(value, list):
        return [sorted_keys(item) for item in value]
    return value


def write_template(template, path):
    """Write the template with sorted keys, the generated_by note first."""
    document = {"generated_by": "Generated by %s from the kit; do not edit." % GENERATOR}
    document.update(sorted_keys(template))
    try:
        directory = os.path.dirname(path)
        if directory:
            os.makedirs(directory, exist_ok=True)
        with open(path, "w", encoding="utf-8") as handle:
            json.dump(document, handle, indent=1)
            handle.write("\n")
    except OSError as error:
        raise TemplateError("cannot write %s: %s" % (path, error))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kotile.template",
                                     description="Measure the kit row template.")
    parser.add_argument("--out", required=True, help="template JSON to write")
    parser.add_argument("--kit", default="ihp-sg13g2")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT"))
    parser.add_argument("--gds", help="kit standard cell GDS")
    parser.add_argument("--rules", help="kit rules JSON (drc_rules)")
    parser.add_argument("--lyp", help="kit KLayout layer properties")
    parser.add_argument("--lef", help="kit standard cell LEF with the SITE")
    options = parser.parse_args(sys.argv[1:] if argv is None else argv)
    try:
        if options.kit not in KITS:
            raise TemplateError("unknown kit %s" % options.kit)
        needs_root = None in (options.gds, options.rules, options.lyp, options.lef)
        defaults = kit_files(options.kit, options.pdk_root) if needs_root else {}
        template = measure(options.kit,
                           options.gds or defaults["gds"],
                           options.rules or defaults["rules"],
                           options.lyp or defaults["lyp"],
                           lef=options.lef or defaults["lef"])
        write_template(template, options.out)
    except TemplateError as error:
        print("template: error: %s" % error, file=sys.stderr)
        return 1
    log("wrote %s" % options.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
