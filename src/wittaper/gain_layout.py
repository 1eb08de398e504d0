# Gain cell layout

from . import kit
from .draw import Canvas, new_layout, snap, snap_up

STRIPE_OFFSET = kit.MOS_STRIPE_OFFSET
STRIPE_WIDTH = kit.MOS_STRIPE_WIDTH
GATE_OFFSET = kit.MOS_GATE_OFFSET

# Gate bars and spine (um)
BAR_WIDTH = 0.42
BAR_GAP = 0.34
BAR_METAL_INSET = 0.05
SPINE_OFFSET = 0.55
SPINE_WIDTH = 0.3

# Source and drain straps (um)
STRAP_OFFSET = 0.3
STRAP_BAND_MAX = 1.9
STRAP_PAD_HALF = kit.least_cut_box("Via1") / 2

# Tie ring (um)
RING_WIDTH = 0.78

# Rows and gaps (um)
ISLAND_RISE = 2.7
RESISTOR_RISE = 3.3
RING_RISE = 3.0
DEVICE_RISE = 2.2
DEVICE_X = 2.0
DEVICE_GAP = 1.6
RING_TOP_GAP = 1.0
OUTPUT_REACH = 2.0
CAP_GAP = 4.0
RESISTOR_SPACE = 1.0
ISLAND_SPACE = 0.5

# Lines, pads and pins (um)
LINE_HALF_WIDTH = 0.3
PIN_LENGTH = 0.6
PAD_GROWTH = 0.05
DAMPER_DROP = 0.5
VDD_DROP = 1.2
ISLAND = 2.6
TAP_OVERLAP = 1.0
GATE_PIN = 2.0
COLUMN_WIDTH = 2.0

# The amplifier taps the VDD line this far left of its right end, with a Metal4 strap (um)
SUPPLY_TAP = 4.0
SUPPLY_STRAP_HALF = 0.5


class GainLayoutError(ValueError):
    """A gain cell that this layout cannot draw; names the part."""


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

    def gate_bars(self):
        """Poly bars with contacts below and above the fingers, joined in Metal1 at the left."""
        canvas = self.canvas
        left = self.x + GATE_OFFSET
        right = self.x + GATE_OFFSET + (self.fingers - 1) * self.pitch + self.length
        bars = []
        for sign in (-1, 1):
            if sign < 0:
                y1, y2 = self.y - BAR_GAP - BAR_WIDTH, self.y - BAR_GAP
            else:
                y1, y2 = self.top + BAR_GAP, self.top + BAR_GAP + BAR_WIDTH
            for index in range(self.fingers):
                x = self.x + GATE_OFFSET + index * self.pitch
                canvas.rect("GatPoly", x, min(y1, self.y), x + self.length, max(y2, self.top))
            canvas.rect("GatPoly", left, y1, right, y2)
            canvas.cuts("Cont", left, y1, right, y2)
            bar = (left - BAR_METAL_INSET, y1 + BAR_METAL_INSET, right + BAR_METAL_INSET, y2 - BAR_METAL_INSET)
            canvas.rect("Metal1", *bar)
            bars.append(bar)

        # Join the bars at the left
        spine = self.x - SPINE_OFFSET
        canvas.rect("Metal1", spine, bars[0][1], spine + SPINE_WIDTH, bars[1][3])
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
            pad = (middle - STRAP_PAD_HALF, y1, middle + STRAP_PAD_HALF, y2)
            canvas.rect("Metal1", *pad)
            canvas.cuts("Via1", *pad)
            xs.append(pad)
        x1 = xs[0][0]
        x2 = xs[-1][2]
        canvas.rect("Metal2", x1, y1, x2, y2)
        return x1, y1, x2, y2


def ring(canvas, x1, y1, x2, y2, width=RING_WIDTH):
    """Substrate tie ring: Activ, pSD, contacts and Metal1 on the band inside the box."""
    # Draw the four sides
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

    # Cut contacts on every side
    for side in sides[:2]:
        canvas.cuts("Cont", side[0] + width, side[1], side[2] - width, side[3])
    for side in sides[2:]:
        canvas.cuts("Cont", *side)

    # Grow pSD over the ring
    grow = kit.pSD_c1
    canvas.rect("pSD", x1 - grow, y1 - grow, x2 + grow, y1 + width + grow)
    canvas.rect("pSD", x1 - grow, y2 - width - grow, x2 + grow, y2 + grow)
    canvas.rect("pSD", x1 - grow, y1 - grow, x1 + width + grow, y2 + grow)
    canvas.rect("pSD", x2 - width - grow, y1 - grow, x2 + grow, y2 + grow)


def _resistor_pins(canvas, spec, rotation):
    """A kit resistor PCell and its Metal1 terminals after rotation, from the bottom, then from the left."""
    import klayout.db as db

    pcell = canvas.layout.create_cell(spec.kind, "SG13_dev", {
        "w": f"{spec.width:.3f}u", "l": f"{spec.length:.3f}u", "b": 0})
    index = canvas.layout.find_layer(*kit.layer("Metal1", "pin"))
    turn = db.DCplxTrans(1.0, rotation, False, 0, 0)
    pins = sorted((shape.dbbox().transformed(turn) for shape in pcell.shapes(index).each()),
                  key=lambda box: (round(box.center().y, 3), box.center().x))
    return pcell, turn, pins


def resistor_reach(canvas, spec, rotation, pin):
    """How far (um) a resistor placed as resistor() places it reaches left and right of its terminal's centre."""
    pcell, turn, pins = _resistor_pins(canvas, spec, rotation)
    box = pcell.dbbox().transformed(turn)
    centre = pins[pin].center().x
    return centre - box.left, box.right - centre


def resistor(canvas, spec, rotation, pin, x, y):
    """Place a kit resistor PCell with the centre of one Metal1 terminal at (x, y).

    Terminals are numbered from the bottom, then from the left, after rotation.
    Return the placed terminals."""
    import klayout.db as db

    pcell, _, pins = _resistor_pins(canvas, spec, rotation)
    dx = snap(x - pins[pin].center().x)
    dy = snap(y - pins[pin].center().y)
    canvas.place(pcell, dx, dy, rotation)
    return [box.moved(db.DVector(dx, dy)) for box in pins]


def capacitor(canvas, spec, x, y):
    """Place a cap_cmim PCell with its MIM plate's lower left corner at (x, y)."""
    least = kit.MIM_SIDE_DRAWN_MIN
    if min(spec.width, spec.length) < least - 1e-9:
        raise GainLayoutError(f"a cap_cmim of {spec.width:g} x {spec.length:g} um has a side under {least:g} um, "
                              f"where the kit's PCell draws its top plate narrower than TM1.a")
    pcell = canvas.layout.create_cell("cmim", "SG13_dev", {
        "w": f"{spec.width:.3f}u", "l": f"{spec.length:.3f}u"})
    canvas.place(pcell, x, y)
    return x, y, x + spec.width, y + spec.length


def top_plate_tap(canvas, plate, x, y, bottom="Metal2", size=ISLAND):
    """Lead a MIM top plate up in TopMetal1 to an island at (x, y) and stack it down to a lower metal."""
    half = size / 2
    canvas.rect("TopMetal1", x - half, plate[3] - TAP_OVERLAP, x + half, y + half)
    canvas.stack(bottom, "TopMetal1", x - half, y - half, x + half, y + half)


def gain_cell(layout, gain):
    """Draw one gain cell; return its canvas. Ports: G D VGB VDD VSS."""
    canvas = Canvas(layout, gain.name)
    device = gain.device
    finger = device.finger

    # Set rows from the bottom
    cap_top = max(gain.coupling.length, gain.bypass.length)
    island_y = cap_top + ISLAND_RISE
    resistor_y = island_y + RESISTOR_RISE
    ring_y1 = resistor_y + RING_RISE
    origin_y = ring_y1 + DEVICE_RISE

    # Place both devices
    cs = Mos(canvas, device.width, device.fingers, device.length, DEVICE_X, origin_y)
    cg = Mos(canvas, device.cascode_width, device.cascode_fingers, device.length,
             snap_up(cs.right + DEVICE_GAP), origin_y)
    cs_bars = cs.gate_bars()
    cg_bars = cg.gate_bars()

    # Strap sources and drains: lower band for CS source and CG drain, upper band for the middle node
    band = min(STRAP_BAND_MAX, finger / 2 - kit.STRAP_INSET)
    lower = (origin_y + STRAP_OFFSET, origin_y + STRAP_OFFSET + band)
    upper = (origin_y + finger - STRAP_OFFSET - band, origin_y + finger - STRAP_OFFSET)
    vss_strap = cs.strap(0, *lower)
    mid_cs = cs.strap(1, *upper)
    mid_cg = cg.strap(0, *upper)
    canvas.rect("Metal2", mid_cs[0], upper[0], mid_cg[2], upper[1])
    out_strap = cg.strap(1, *lower)

    # Tie the substrate
    ring_x1 = 0.0
    ring_x2 = snap_up(cg.right + DEVICE_GAP)
    ring_y2 = snap_up(cs_bars[1][3] + RING_TOP_GAP)
    ring(canvas, ring_x1, ring_y1, ring_x2, ring_y2)
    canvas.cuts("Via1", ring_x1, lower[0], ring_x1 + RING_WIDTH, lower[1])
    canvas.rect("Metal2", ring_x1, lower[0], vss_strap[2], lower[1])
    canvas.pin("Metal1", "VSS", ring_x1, ring_y2 - RING_WIDTH, ring_x1 + RING_WIDTH, ring_y2)
    canvas.ring = (ring_x1, ring_y1, ring_x2, ring_y2)
    canvas.source = (ring_x1, lower[0], vss_strap[2], lower[1])

    # Lead the output right
    out_right = ring_x2 + OUTPUT_REACH
    canvas.rect("Metal2", out_strap[0], lower[0], out_right, lower[1])
    canvas.pin("Metal2", "D", out_right - PIN_LENGTH, lower[0], out_right, lower[1])

    # Place the coupling under the common-source gate and the bypass to its right, far enough that the
    # damper over it keeps clear of the bias resistor, which ends at the gate
    cs_gate = snap((cs_bars[0][0] + cs_bars[0][2]) / 2)
    cg_gate = snap((cg_bars[0][0] + cg_bars[0][2]) / 2)
    coupling = capacitor(canvas, gain.coupling, cs_gate - snap(gain.coupling.width / 2), 0.0)
    _, bias_right = resistor_reach(canvas, gain.bias_resistor, 90, 1)
    damper_left, _ = resistor_reach(canvas, gain.damper, 0, 0)
    half = gain.bypass.width / 2
    left = max(coupling[2] + CAP_GAP, snap_up(cs_gate + bias_right + RESISTOR_SPACE + damper_left - half))

    # Move the bypass right of the common-gate gate where the amplifier's VDD tap would miss the line or
    # meet the bypass island
    clear = ISLAND / 2 + SUPPLY_STRAP_HALF + kit.Mn_b
    if cg_gate - SUPPLY_TAP - clear < left + half < cg_gate + SUPPLY_TAP:
        left = snap_up(cg_gate + SUPPLY_TAP - half)
    bypass = capacitor(canvas, gain.bypass, left, 0.0)
    bypass_x = snap((bypass[0] + bypass[2]) / 2)

    # Wire the common-source gate
    def drop(bars, x, y_low):
        bar = bars[0]
        canvas.rect("Metal1", x - LINE_HALF_WIDTH, bar[1], x + LINE_HALF_WIDTH, bar[3])
        canvas.cuts("Via1", x - LINE_HALF_WIDTH, bar[1], x + LINE_HALF_WIDTH, bar[3])
        canvas.rect("Metal2", x - LINE_HALF_WIDTH, y_low, x + LINE_HALF_WIDTH, bar[3])

    drop(cs_bars, cs_gate, island_y)
    top_plate_tap(canvas, coupling, cs_gate, island_y)
    bias_pins = resistor(canvas, gain.bias_resistor, 90, 1, cs_gate, resistor_y)
    pad = bias_pins[1].enlarged(PAD_GROWTH, PAD_GROWTH)
    canvas.rect("Metal1", pad.left, pad.bottom, pad.right, pad.top)
    canvas.cuts("Via1", pad.left, pad.bottom, pad.right, pad.top)
    vgb = bias_pins[0]
    canvas.pin("Metal1", "VGB", vgb.left, vgb.bottom, vgb.right, vgb.top)

    # Tie the CG gate to VDD
    damper_pins = resistor(canvas, gain.damper, 0, 0, bypass_x, resistor_y - DAMPER_DROP)
    damper_low, damper_high = damper_pins
    vdd_y = ring_y1 - VDD_DROP
    drop(cg_bars, cg_gate, vdd_y - LINE_HALF_WIDTH)
    canvas.rect("Metal2", cg_gate - LINE_HALF_WIDTH, vdd_y - LINE_HALF_WIDTH, bypass_x + LINE_HALF_WIDTH,
                vdd_y + LINE_HALF_WIDTH)
    canvas.rect("Metal2", bypass_x - LINE_HALF_WIDTH, damper_high.bottom, bypass_x + LINE_HALF_WIDTH,
                vdd_y + LINE_HALF_WIDTH)
    canvas.rect("Metal2", damper_high.left, damper_high.bottom, damper_high.right, damper_high.top)
    canvas.cuts("Via1", damper_high.left, damper_high.bottom, damper_high.right, damper_high.top)
    canvas.pin("Metal2", "VDD", damper_high.right - PIN_LENGTH, damper_high.bottom, damper_high.right,
               damper_high.top)

    # Join damper to bypass plate
    canvas.rect("Metal1", bypass_x - ISLAND / 2, island_y, bypass_x + ISLAND / 2, damper_low.top)
    top_plate_tap(canvas, bypass, bypass_x, island_y, bottom="Metal1")

    # Pin the gate node
    plate_left = coupling[0] - kit.Mim_c
    canvas.pin("Metal5", "G", plate_left, coupling[1], plate_left + GATE_PIN, coupling[1] + GATE_PIN)

    # Run the bypass bottom plate to the ring in Metal5, the column clear of the plate's island
    column = max(bypass[2] + kit.Mim_c, bypass_x + ISLAND / 2 + ISLAND_SPACE + COLUMN_WIDTH)
    canvas.rect("Metal5", column - COLUMN_WIDTH, bypass[1], column, ring_y1 + RING_WIDTH)
    canvas.rect("Metal5", ring_x2 - RING_WIDTH, ring_y1, column, ring_y1 + RING_WIDTH)
    canvas.stack("Metal1", "Metal5", ring_x2 - RING_WIDTH, ring_y1, ring_x2, ring_y1 + RING_WIDTH)
    canvas.bypass_plate = bypass

    # Record the common-gate bypass loop's centre line, from the gate bar through the damper and the
    # capacitor's centre to the common-source device's source strap
    middle = (bypass[1] + bypass[3]) / 2
    band_y = (lower[0] + lower[1]) / 2
    foot = ring_y1 + RING_WIDTH / 2
    side = ring_x1 + RING_WIDTH / 2
    canvas.bypass_loop = [
        (cg_gate, (cg_bars[0][1] + cg_bars[0][3]) / 2), (cg_gate, vdd_y), (bypass_x, vdd_y),
        (bypass_x, damper_high.center().y), (bypass_x, damper_low.center().y), (bypass_x, island_y),
        (bypass_x, middle), (column - COLUMN_WIDTH / 2, middle), (column - COLUMN_WIDTH / 2, foot),
        (side, foot), (side, band_y), ((vss_strap[0] + vss_strap[2]) / 2, band_y)]
    return canvas


def write_gain_cell(gain, path):
    """Write one gain cell to a GDS file."""
    layout = new_layout()
    gain_cell(layout, gain)
    layout.write(str(path))
