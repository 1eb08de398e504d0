# LEF abstract of a block

from . import kit

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
PIN_METAL = "TopMetal2"

# Obstructions cover each piece of metal grown by this much, and keep this far off the pins (um)
GROW = 0.5
PIN_CLEARANCE = 1.0


class AbstractError(ValueError):
    """A block whose abstract cannot be written."""


def pins(layout, cell, metal=PIN_METAL):
    """{net: [box]} of the labelled pin shapes of one metal in a cell's own shapes (um)."""
    import klayout.db as db

    shapes = cell.shapes(layout.layer(*kit.layer(metal, "pin")))
    boxes = [shape.dbox for shape in shapes.each()]
    found = {}
    for shape in cell.shapes(layout.layer(*kit.layer(metal, "text"))).each():
        if not shape.is_text():
            continue
        spot = db.DPoint(shape.dtext.x, shape.dtext.y)
        for box in boxes:
            if box.contains(spot):
                found.setdefault(shape.dtext.string, []).append(box)
    return found


def obstructions(layout, cell, keep_off):
    """{metal: [box]} covering all metal of a cell and its children, less the pin boxes of its pin metal."""
    import klayout.db as db

    grow = round(GROW / layout.dbu)
    found = {}
    for metal in METALS:
        region = db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer(metal)))).merged().sized(grow)
        if metal == PIN_METAL:
            clear = round(PIN_CLEARANCE / layout.dbu)
            for box in keep_off:
                region -= db.Region(box.to_itype(layout.dbu)).sized(clear)
        found[metal] = [polygon.bbox().to_dtype(layout.dbu) for polygon in region.merged().each()]
    return found


def _rect(box):
    return f"RECT {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f} ;"


def text(layout, cell, ports):
    """LEF of a block whose outline starts at the origin. ports maps each port to (direction, use)."""
    # Check the outline and pins
    box = cell.dbbox()
    if abs(box.left) > 1e-6 or abs(box.bottom) > 1e-6:
        raise AbstractError(f"{cell.name}: the outline starts at ({box.left:g}, {box.bottom:g}), not at the origin")
    found = pins(layout, cell)
    missing = [name for name in ports if name not in found]
    if missing:
        raise AbstractError(f"{cell.name}: no {PIN_METAL} pin labelled {', '.join(missing)}")

    # Write the macro header
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {cell.name}",
             "  CLASS BLOCK ;",
             f"  FOREIGN {cell.name} 0 0 ;",
             "  ORIGIN 0 0 ;",
             f"  SIZE {box.width():.3f} BY {box.height():.3f} ;",
             "  SYMMETRY X Y ;"]

    # Add the pins
    for name, (direction, use) in ports.items():
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT",
                  f"      LAYER {PIN_METAL} ;"]
        lines += [f"        {_rect(item)}" for item in found[name]]
        lines += ["    END", f"  END {name}"]

    # Add the obstructions
    lines.append("  OBS")
    keep_off = [item for boxes in found.values() for item in boxes]
    for metal, boxes in obstructions(layout, cell, keep_off).items():
        if boxes:
            lines.append(f"    LAYER {metal} ;")
            lines += [f"      {_rect(item)}" for item in boxes]
    lines += ["  END", f"END {cell.name}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"
