# Gain cell layout

from . import kit
from .draw import Canvas, new_layout, snap, snap_up

STRIPE_OFFSET = kit.MOS_STRIPE_OFFSET
STRIPE_WIDTH = kit.MOS_STRIPE_WIDTH
GATE_OFFSET = kit.MOS_GATE_OFFSET


class Mos:
    """One sg13_lv_nmos PCell with gate bars, strap pads and cuts, placed at (x, y)."""

    def __init__(self, canvas, width, fingers, length, x, y):
        self.canvas = canvas
        self.fingers = fingers
        self.finger = width / fingers
        self.pitch = kit.mos_pitch(length)
        pcell = canvas.layout.create_cell("nmos", "SG13_dev", {
            "w": f"{width:.3f}u", "l": f"{length:.3f}u", "ng": fingers})
        if pcell is None:
            raise RuntimeError("the kit's nmos PCell is not loaded")
        canvas.place(pcell, x, y)
        self.x = x
        self.y = y
        self.length = length
        self.right = x + fingers * self.pitch + 2 * STRIPE_OFFSET + STRIPE_WIDTH
        self.top = y + self.finger

    def stripe(self, index):
        left = self.x + STRIPE_OFFSET + index * self.pitch
        return left, left + STRIPE_WIDTH

    def gate_bars(self, bar_width=0.42):
        """Poly bars with contacts below and above the fingers, joined in Metal1 at the left."""
        canvas = self.canvas
        left = self.x + GATE_OFFSET
        right = self.x + GATE_OFFSET + (self.fingers - 1) * self.pitch + self.length
        gap = 0.34
        bars = []
        for sign in (-1, 1):
            if sign < 0:
                y1, y2 = self.y - gap - bar_width, self.y - gap
            else:
                y1, y2 = self.top + gap, self.top + gap + bar_width
            for index in range(self.fingers):
                x = self.x + GATE_OFFSET + index * self.pitch
                canvas.rect("GatPoly", x, min(y1, self.y), x + self.length, max(y2, self.top))
            canvas.rect("GatPoly", left, y1, right, y2)
            canvas.cuts("Cont", left, y1, right, y2)
            canvas.rect("Metal1", left - 0.05, y1 + 0.05, right + 0.05, y2 - 0.05)
            bars.append((left - 0.05, y1 + 0.05, right + 0.05, y2 - 0.05))
        spine = self.x - 0.55
        canvas.rect("Metal1", spine, bars[0][1], spine + 0.3, bars[1][3])
        canvas.rect("Metal1", spine, bars[0][1], left, bars[0][3])
        canvas.rect("Metal1", spine, bars[1][1], left, bars[1][3])
        return bars

    def strap(self, parity, y1, y2):
        """Via1 pads on every stripe of one parity (0 source, 1 drain) and a Metal2 strap across them."""
        canvas = self.canvas
        xs = []
        for index in range(parity, self.fingers + 1, 2):
            left, right = self.stripe(index)
            middle = (left + right) / 2
            pad = (middle - 0.145, y1, middle + 0.145, y2)
            canvas.rect("Metal1", *pad)
            canvas.cuts("Via1", *pad)
            xs.append(pad)
        x1 = xs[0][0]
        x2 = xs[-1][2]
        canvas.rect("Metal2", x1, y1, x2, y2)
        return x1, y1, x2, y2


def ring(canvas, x1, y1, x2, y2, width=0.78):
    """Substrate tie ring: Activ, pSD, contacts and Metal1 on the band inside the box."""
    sides = [
        (x1, y1, x2, y1 + width),
        (x1, y2 - width, x2, y2),
        (x1, y1, x1 + width, y2),
        (x2 - width, y1, x2, y2),
    ]
    for side in sides:
        canvas.rect("Activ", *side)
        canvas.rect("Substrate", *side)
        canvas.rect("Metal1", *side)
    for side in sides[:2]:
        canvas.cuts("Cont", side[0] + width, side[1], side[2] - width, side[3])
    for side in sides[2:]:
        canvas.cuts("Cont", *side)
    canvas.rect("pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y1 + width + 0.03)
    canvas.rect("pSD", x1 - 0.03, y2 - width - 0.03, x2 + 0.03, y2 + 0.03)
    canvas.rect("pSD", x1 - 0.03, y1 - 0.03, x1 + width + 0.03, y2 + 0.03)
    canvas.rect("pSD", x2 - width - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)


def resistor(canvas, spec, rotation, pin, x, y):
    """Place a kit resistor PCell with the centre of one Metal1 terminal at (x, y).

    Terminals are numbered from the bottom, then from the left, after rotation.
    Return the placed terminals."""
    import klayout.db as db

    pcell = canvas.layout.create_cell(spec.kind, "SG13_dev", {
        "w": f"{spec.width:.3f}u", "l": f"{spec.length:.3f}u", "b": 0})
    index = canvas.layout.find_layer(*kit.layer("Metal1", "pin"))
    turn = db.DCplxTrans(1.0, rotation, False, 0, 0)
    pins = sorted((shape.dbbox().transformed(turn) for shape in pcell.shapes(index).each()),
                  key=lambda box: (round(box.center().y, 3), box.center().x))
    dx = snap(x - pins[pin].center().x)
    dy = snap(y - pins[pin].center().y)
    canvas.place(pcell, dx, dy, rotation)
    return [box.moved(db.DVector(dx, dy)) for box in pins]


def capacitor(canvas, spec, x, y):
    """Place a cap_cmim PCell with its MIM plate's lower left corner at (x, y)."""
    pcell = canvas.layout.create_cell("cmim", "SG13_dev", {
        "w": f"{spec.width:.3f}u", "l": f"{spec.length:.3f}u"})
    canvas.place(pcell, x, y)
    return x, y, x + spec.width, y + spec.length


def top_plate_tap(canvas, plate, x, y, bottom="Metal2", size=2.6):
    """Lead a MIM top plate up in TopMetal1 to an island at (x, y) and stack it down to a lower metal."""
    half = size / 2
    canvas.rect("TopMetal1", x - half, plate[3] - 1.0, x + half, y + half)
    canvas.stack(bottom, "TopMetal1", x - half, y - half, x + half, y + half)


def gain_cell(layout, gain):
    """Draw one gain cell; return its canvas. Ports: G D VGB VDD VSS."""
    canvas = Canvas(layout, gain.name)
    device = gain.device
    finger = device.finger

    # Rows from the bottom: capacitors, their top-plate islands, resistors, devices in their ring
    cap_top = max(gain.coupling.length, gain.bypass.length)
    island_y = cap_top + 2.7
    resistor_y = island_y + 3.3
    ring_y1 = resistor_y + 3.0
    origin_y = ring_y1 + 2.2

    # Place the devices side by side
    cs = Mos(canvas, device.width, device.fingers, device.length, 2.0, origin_y)
    cg = Mos(canvas, device.cascode_width, device.cascode_fingers, device.length,
             snap_up(cs.right + 1.6), origin_y)
    cs_bars = cs.gate_bars()
    cg_bars = cg.gate_bars()

    # Strap sources and drains: lower band for CS source and CG drain, upper band for the middle node
    band = min(1.9, finger / 2 - kit.STRAP_INSET)
    lower = (origin_y + 0.3, origin_y + 0.3 + band)
    upper = (origin_y + finger - 0.3 - band, origin_y + finger - 0.3)
    vss_strap = cs.strap(0, *lower)
    mid_cs = cs.strap(1, *upper)
    mid_cg = cg.strap(0, *upper)
    canvas.rect("Metal2", mid_cs[0], upper[0], mid_cg[2], upper[1])
    out_strap = cg.strap(1, *lower)

    # Tie the substrate around both devices
    ring_x1 = 0.0
    ring_x2 = snap_up(cg.right + 1.6)
    ring_y2 = snap_up(cs_bars[1][3] + 1.0)
    ring(canvas, ring_x1, ring_y1, ring_x2, ring_y2)
    canvas.cuts("Via1", ring_x1, lower[0], ring_x1 + 0.78, lower[1])
    canvas.rect("Metal2", ring_x1, lower[0], vss_strap[2], lower[1])
    canvas.pin("Metal1", "VSS", ring_x1, ring_y2 - 0.78, ring_x1 + 0.78, ring_y2)

    # Take the output to the right through the ring
    out_right = ring_x2 + 2.0
    canvas.rect("Metal2", out_strap[0], lower[0], out_right, lower[1])
    canvas.pin("Metal2", "D", out_right - 0.6, lower[0], out_right, lower[1])

    # Capacitors: coupling under the common-source gate, bypass to its right
    cs_gate = snap((cs_bars[0][0] + cs_bars[0][2]) / 2)
    cg_gate = snap((cg_bars[0][0] + cg_bars[0][2]) / 2)
    coupling = capacitor(canvas, gain.coupling, cs_gate - snap(gain.coupling.width / 2), 0.0)
    bypass = capacitor(canvas, gain.bypass, coupling[2] + 4.0, 0.0)
    bypass_x = snap((bypass[0] + bypass[2]) / 2)

    # Common-source gate: bar, bias resistor and coupling capacitor top plate, in Metal2
    def drop(bars, x, y_low):
        bar = bars[0]
        canvas.rect("Metal1", x - 0.3, bar[1], x + 0.3, bar[3])
        canvas.cuts("Via1", x - 0.3, bar[1], x + 0.3, bar[3])
        canvas.rect("Metal2", x - 0.3, y_low, x + 0.3, bar[3])

    drop(cs_bars, cs_gate, island_y)
    top_plate_tap(canvas, coupling, cs_gate, island_y)
    bias_pins = resistor(canvas, gain.bias_resistor, 90, 1, cs_gate, resistor_y)
    pad = bias_pins[1].enlarged(0.05, 0.05)
    canvas.rect("Metal1", pad.left, pad.bottom, pad.right, pad.top)
    canvas.cuts("Via1", pad.left, pad.bottom, pad.right, pad.top)
    vgb = bias_pins[0]
    canvas.pin("Metal1", "VGB", vgb.left, vgb.bottom, vgb.right, vgb.top)

    # Common-gate gate on VDD, led right to the damper above the bypass capacitor
    damper_pins = resistor(canvas, gain.damper, 0, 0, bypass_x, resistor_y - 0.5)
    damper_low, damper_high = damper_pins
    vdd_y = ring_y1 - 1.2
    drop(cg_bars, cg_gate, vdd_y - 0.3)
    canvas.rect("Metal2", cg_gate - 0.3, vdd_y - 0.3, bypass_x + 0.3, vdd_y + 0.3)
    canvas.rect("Metal2", bypass_x - 0.3, damper_high.bottom, bypass_x + 0.3, vdd_y + 0.3)
    canvas.rect("Metal2", damper_high.left, damper_high.bottom, damper_high.right, damper_high.top)
    canvas.cuts("Via1", damper_high.left, damper_high.bottom, damper_high.right, damper_high.top)
    canvas.pin("Metal2", "VDD", damper_high.right - 0.6, damper_high.bottom, damper_high.right,
               damper_high.top)

    # Damper lower end to the bypass capacitor top plate
    canvas.rect("Metal1", bypass_x - 1.3, island_y, bypass_x + 1.3, damper_low.top)
    top_plate_tap(canvas, bypass, bypass_x, island_y, bottom="Metal1")

    # Gate line node on the coupling capacitor bottom plate
    canvas.pin("Metal5", "G", coupling[0] - 0.6, coupling[1], coupling[0] + 1.4, coupling[1] + 2.0)

    # Bypass capacitor bottom plate to the ring in Metal5
    column = bypass[2] + 0.6
    canvas.rect("Metal5", column - 2.0, bypass[1], column, ring_y1 + 0.78)
    canvas.rect("Metal5", ring_x2 - 0.78, ring_y1, column, ring_y1 + 0.78)
    canvas.stack("Metal1", "Metal5", ring_x2 - 0.78, ring_y1, ring_x2, ring_y1 + 0.78)

    # Record the common-gate bypass loop's centre line, from the gate bar through the damper and the
    # capacitor's centre to the common-source device's source strap
    middle = (bypass[1] + bypass[3]) / 2
    band_y = (lower[0] + lower[1]) / 2
    canvas.bypass_loop = [
        (cg_gate, (cg_bars[0][1] + cg_bars[0][3]) / 2), (cg_gate, vdd_y), (bypass_x, vdd_y),
        (bypass_x, damper_high.center().y), (bypass_x, damper_low.center().y), (bypass_x, island_y),
        (bypass_x, middle), (column - 1.0, middle), (column - 1.0, ring_y1 + 0.39),
        (ring_x1 + 0.39, ring_y1 + 0.39), (ring_x1 + 0.39, band_y), ((vss_strap[0] + vss_strap[2]) / 2, band_y)]
    return canvas


def write_gain_cell(gain, path):
    """Write one gain cell to a GDS file."""
    layout = new_layout()
    gain_cell(layout, gain)
    layout.write(str(path))
