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

    # Add the pins, one port for each pin shape so that a ground beside each RF pin shows as its own
    for name, (direction, use) in ports.items():
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        for item in sorted(found[name], key=lambda box: (box.left, box.bottom)):
            lines += ["    PORT", f"      LAYER {PIN_METAL} ;", f"        {_rect(item)}", "    END"]
        lines.append(f"  END {name}")

    # Add the obstructions
    lines.append("  OBS")
    keep_off = [item for boxes in found.values() for item in boxes]
    for metal, boxes in obstructions(layout, cell, keep_off).items():
        if boxes:
            lines.append(f"    LAYER {metal} ;")
            lines += [f"      {_rect(item)}" for item in boxes]
    lines += ["  END", f"END {cell.name}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def read_pins(text, source="LEF"):
    """{pin: [(left, bottom, right, top) of each port]} of a LEF macro's pins (um)."""
    found = {}
    pin = port = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "PIN":
            if pin is not None or len(words) != 2:
                raise AbstractError(f"{source}, line {number}: a PIN where none may start")
            pin = words[1]
            found.setdefault(pin, [])
        elif words[0] == "PORT" and pin is not None:
            port = []
        elif words[0] == "RECT" and port is not None:
            try:
                left, bottom, right, top = (float(word) for word in words[1:5])
            except ValueError:
                raise AbstractError(f"{source}, line {number}: RECT needs four numbers, not {' '.join(words[1:])!r}") \
                    from None
            if len(words) != 6 or words[5] != ";" or not (right > left and top > bottom):
                raise AbstractError(f"{source}, line {number}: {line.strip()!r} is no rectangle")
            port.append((left, bottom, right, top))
        elif words[0] == "END" and port is not None:
            if len(port) != 1:
                raise AbstractError(f"{source}, line {number}: a port of {pin} has {len(port)} rectangles, not one")
            found[pin].append(port[0])
            port = None
        elif words[0] == "END" and pin is not None and words[1:] == [pin]:
            pin = None
    if pin is not None or port is not None:
        raise AbstractError(f"{source}: the pin {pin} does not end")
    if not found:
        raise AbstractError(f"{source}: no PIN")
    return found
