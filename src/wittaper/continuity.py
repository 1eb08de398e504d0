# Spiral continuity check

import sys
from dataclasses import dataclass

from . import gdscheck, kit

METALS = ("TopMetal2", "TopMetal1")
EXIT_CODES = """exit codes:
  0  every spiral is continuous from LA to LB
  1  a spiral is open, or a lead's pin or text is missing
  2  a file is missing, a folder, unreadable, or holds no IND marking"""
IND = kit.layer("IND")
IND_PIN = kit.layer("IND", "pin")
IND_TEXT = kit.layer("IND", "text")
LEADS = ("LA", "LB")


@dataclass
class Piece:
    layer: str
    region: object
    cuts: int = 0


def position(box, dbu):
    centre = box.center()
    return f"({centre.x * dbu:.3f}, {centre.y * dbu:.3f})"


class Nets:
    """Union-find over the metal pieces of one spiral."""

    def __init__(self, count):
        self.parent = list(range(count))

    def find(self, index):
        while self.parent[index] != index:
            self.parent[index] = self.parent[self.parent[index]]
            index = self.parent[index]
        return index

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def overlaps(first, second):
    return first.bbox().overlaps(second.bbox()) and not (first & second).is_empty()


def layer_texts(layout, top, layer):
    import klayout.db as db

    index = layout.find_layer(*layer)
    if index is None:
        return []
    return list(db.Texts(top.begin_shapes_rec(index)).each())


def landing(metal1, metal2, spot):
    """Whether a TopMetal1-TopMetal2 overlap ends one of them, as a via pad does, rather than crossing both."""
    import klayout.db as db

    spot = db.Region(spot)
    return (metal1 - spot).count() < 2 or (metal2 - spot).count() < 2


def apart(pieces, first, second, dbu):
    """Say why two groups of pieces are on different nets."""
    # Name an uncut piece
    for index in first + second:
        piece = pieces[index]
        if piece.cuts == 0:
            other = METALS[1 - METALS.index(piece.layer)]
            return f"{piece.layer} piece at {position(piece.region.bbox(), dbu)} has no TopVia2 to {other}"

    # Find an uncut metal overlap
    spots = []
    for group, rest in ((first, second), (second, first)):
        for upper in group:
            for lower in rest:
                metal1, metal2 = pieces[upper], pieces[lower]
                if metal1.layer != "TopMetal1" or metal2.layer != "TopMetal2":
                    continue
                if not overlaps(metal1.region, metal2.region):
                    continue
                for spot in (metal1.region & metal2.region).each():
                    ends = landing(metal1.region, metal2.region, spot)
                    spots.append((not ends, spot.bbox().center().y, spot.bbox().center().x, metal1, spot))
    if spots:
        _, _, _, metal1, spot = min(spots, key=lambda item: item[:3])
        return (f"TopMetal1 piece at {position(metal1.region.bbox(), dbu)} has no TopVia2 to TopMetal2 "
                f"at {position(spot.bbox(), dbu)}")
    return "neither net's TopMetal1 lies on the other's TopMetal2"


def check_spiral(layout, top, marking, layers, texts):
    """Trace one spiral from LA to LB; return whether it passed and its report line."""
    import klayout.db as db

    dbu = layout.dbu
    area = db.Region(marking)
    head = f"{top.name}, spiral at {position(marking.bbox(), dbu)}"

    # Split the metal into pieces
    pieces = []
    for name in METALS:
        for polygon in (layers[name] & area).each():
            pieces.append(Piece(name, db.Region(polygon)))
    counts = {name: sum(piece.layer == name for piece in pieces) for name in METALS}
    head += f": {counts['TopMetal2']} TopMetal2 and {counts['TopMetal1']} TopMetal1 pieces"

    def fail(reason):
        return False, f"{head}: fail: {reason}"

    # Join pieces through each cut
    nets = Nets(len(pieces))
    for cut in (layers["TopVia2"] & area).each():
        cut = db.Region(cut)
        hits = [index for index, piece in enumerate(pieces) if overlaps(piece.region, cut)]
        for index in hits:
            pieces[index].cuts += 1
        if {pieces[index].layer for index in hits} == set(METALS):
            for index in hits[1:]:
                nets.join(hits[0], index)

    # Find each lead's pieces
    ends = {}
    pins = [polygon for polygon in texts["pins"] if marking.bbox().overlaps(polygon.bbox())
            and not (db.Region(polygon) & area).is_empty()]
    for lead in LEADS:
        found = [text for text in texts["labels"] if text.string == lead and marking.inside(text.position())]
        if not found:
            return fail(f"no {lead} text on {IND_TEXT[0]}/{IND_TEXT[1]} inside the marking")
        if len(found) > 1:
            return fail(f"{len(found)} {lead} texts inside the marking")
        spot = found[0].position()
        under = [pin for pin in pins if pin.inside(spot)]
        if not under:
            return fail(f"{lead} text at ({spot.x * dbu:.3f}, {spot.y * dbu:.3f}) is on no "
                        f"IND pin {IND_PIN[0]}/{IND_PIN[1]}")
        touching = [index for index, piece in enumerate(pieces) if overlaps(piece.region, db.Region(under[0]))]
        if not touching:
            return fail(f"{lead} pin at {position(under[0].bbox(), dbu)} is on no TopMetal1 or TopMetal2")
        ends[lead] = touching

    # Group pieces by net
    groups = {}
    for index in range(len(pieces)):
        groups.setdefault(nets.find(index), []).append(index)

    # Compare LA and LB
    first, second = nets.find(ends["LA"][0]), nets.find(ends["LB"][0])
    if first != second:
        return fail(f"LA and LB are on different nets: {apart(pieces, groups[first], groups[second], dbu)}")

    # Refuse pieces off that net
    for lead, touching in ends.items():
        for index in touching:
            if nets.find(index) != first:
                piece = pieces[index]
                return fail(f"{lead} pin also touches {piece.layer} piece at "
                            f"{position(piece.region.bbox(), dbu)} off the LA-LB net: "
                            f"{apart(pieces, groups[first], groups[nets.find(index)], dbu)}")
    for root, members in groups.items():
        if root == first:
            continue
        bare = [pieces[index] for index in members if pieces[index].cuts == 0]
        if bare:
            other = METALS[1 - METALS.index(bare[0].layer)]
            return fail(f"{bare[0].layer} piece at {position(bare[0].region.bbox(), dbu)} has no TopVia2 "
                        f"to {other} and is off the LA-LB net")
        piece = pieces[members[0]]
        return fail(f"{piece.layer} piece at {position(piece.region.bbox(), dbu)} is off the LA-LB net: "
                    f"{apart(pieces, groups[first], members, dbu)}")
    return True, f"{head}: pass"


def check(path):
    """Check every spiral in a GDS file."""
    report, layout = gdscheck.read(path)
    if layout is None:
        return report

    # Check every marking
    passed = []
    tops = layout.top_cells()
    for top in tops:
        layers = {name: gdscheck.layer_region(layout, top, kit.layer(name)) for name in METALS + ("TopVia2",)}
        texts = {"pins": list(gdscheck.layer_region(layout, top, IND_PIN).each()),
                 "labels": layer_texts(layout, top, IND_TEXT)}
        markings = sorted(gdscheck.layer_region(layout, top, IND).each_merged(),
                          key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))
        for marking in markings:
            result, line = check_spiral(layout, top, marking, layers, texts)
            passed.append(result)
            report.lines.append(line)
    if not passed:
        names = ", ".join(top.name for top in tops)
        return report.unusable(f"no IND marking {IND[0]}/{IND[1]} in {names}, so no spiral to check")
    report.passed = all(passed)
    return report


def main(argv=None):
    return gdscheck.main(argv, "wittaper continuity", "LA to LB continuity of every spiral in GDS files", EXIT_CODES,
                         check)


if __name__ == "__main__":
    sys.exit(main())
