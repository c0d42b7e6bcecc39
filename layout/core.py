# NUNOK analog core layout: IHP SG13G2 PCells (library SG13_dev) placed one at a time, wires drawn here.
# Run from the project's root:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py
# Writes build/gds/CELL.gds for each cell and doc/layout_CELL.png (-rd png=0 skips the pictures,
# -rd only=CELL draws one cell).
#
# Conventions (um): every MOS is one finger, placed turned by 90 degrees, so its W runs along x and
# its L along y, with a source/drain strip at its bottom and top and its gate contacted on its
# right (or, in a row of one gate, under one poly band contacted at the row's left). Metal1
# vertical stubs and tap strips, Metal2 horizontal tracks, Metal3 vertical trunks at the cell's
# left edge, where the ports are labelled; resistors upright, joined by Metal1 at their heads.
# Tap strips are drawn here (Activ, pSD, Cont, Metal1): with the kit's ptap1 PCell beside an NMOS
# whose source it ties, Magic read that NMOS's W as 1.595 um for 2 um (ptap1's Substrate marker,
# 40/0), so signoff's LVS failed; n-well taps are drawn the same way (ntap1 needs 1 um, NBL.a).

import os

import pya

# layers and rules
ACTIV, POLY, CONT, M1, M2, M3, M4, M5, TM1 = (1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
TV1 = (125, 0)
PSD, NWELL = (14, 0), (31, 0)
MIM = (36, 0)
VIAS = {1: ((19, 0), M1, M2), 2: ((29, 0), M2, M3), 3: ((49, 0), M3, M4), 4: ((66, 0), M4, M5)}
METALS = [M1, M2, M3, M4, M5]
CUT, ENC = 0.19, 0.05          # via size; metal enclosure on every side (endcap rule)
TRACK = 0.6                    # pitch of Metal2 tracks and Metal3 trunks (0.3 wide, 0.3 apart)
WIRE = 0.3                     # Metal2/Metal3 wire width
GAP = 0.9                      # Activ to Activ in a row of turned MOS: gate contact (0.48) + poly space + end cap
TAP_H = 0.36                   # tap strip Activ height (contact 0.16 + 2 x 0.1)
TAP_GAP = 0.55                 # tap Activ to a device's Activ (pSD of a ptap keeps 0.45 from N+ Activ)
M5_WIDE = 0.24                 # Metal5 beside a MIM's bottom plate, a line wider than 0.39 um over more than 1.0 um (M5.e)


def um(x):
    """Round to the 5 nm grid."""
    return round(x / 0.005) * 0.005


class Drawing:
    """One cell being drawn, with the nets' lines collected for the trunks at its left edge."""

    def __init__(self, name):
        self.name = name
        self.ly = pya.Layout()
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell(name)
        self.lines = {}    # net: [(layer, y, x1, x2)] horizontal lines that reach a trunk
        self.trunk_x = {}  # net: x of its Metal3 trunk
        self.tracks = []   # (net, y, x of its first via, x of its last, local) for each row's Metal2 line

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.ly.layer(*layer)).insert(pya.DBox(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))

    def label(self, metal, text, x, y):
        self.top.shapes(self.ly.layer(metal[0], 25)).insert(pya.DText(text, um(x), um(y)))

    def hwire(self, layer, x1, x2, y, w=WIRE):
        self.box(layer, x1, y - w / 2, x2, y + w / 2)

    def vwire(self, layer, x, y1, y2, w=WIRE):
        self.box(layer, x - w / 2, y1, x + w / 2, y2)

    def via(self, level, x, y):
        """A via cut with its pads on the metals below and above."""
        cut, low, high = VIAS[level]
        h = CUT / 2
        self.box(cut, x - h, y - h, x + h, y + h)
        for metal in (low, high):
            self.box(metal, x - h - ENC, y - h - ENC, x + h + ENC, y + h + ENC)

    def stack(self, x, y, low, high):
        """Vias from metal index low (1 = Metal1) up to high; the metals between get pads of 0.145 um2 (Mn.d)."""
        for level in range(low, high):
            self.via(level, x, y)
            if level > low:
                self.box(METALS[level - 1], x - 0.25, y - 0.145, x + 0.25, y + 0.145)

    def variant(self, name, **params):
        """One PCell variant of SG13_dev (parameters as strings, '2u')."""
        cell = self.ly.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"no PCell {name} in SG13_dev")
        return cell

    def place(self, cell, trans):
        """Place a variant; returns the instance's shapes in um."""
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        return Shapes(self.ly, cell, trans)

    def line(self, net, layer, y, x1, x2, w=None):
        """A horizontal line of net at y that runs left to its trunk (w: its width, default the layer's)."""
        self.lines.setdefault(net, []).append((layer, y, min(x1, x2), max(x1, x2), w))

    def trunks(self, order, x_right, ports=()):
        """Metal3 trunks left of x_right, one a net in order (None: a free slot); every collected line runs
        left to its trunk."""
        for n, net in enumerate(order):
            if net:
                self.trunk_x[net] = um(x_right - 0.6 - TRACK * (len(order) - 1 - n))
        for net, lines in self.lines.items():
            x = self.trunk_x[net]
            ys = []
            for layer, y, x1, x2, w in lines:
                level = METALS.index(layer) + 1
                w = w or (0.3 if layer == M1 else WIRE)
                self.hwire(layer, x - 0.25, x2, y, w)
                if level <= 3:
                    self.stack(x, y, level, 3)
                else:
                    self.stack(x, y, 3, level)
                ys.append(y)
            lo, hi = min(ys) - 0.2, max(ys) + 0.2
            if hi - lo < 1.0:
                lo, hi = (lo + hi) / 2 - 0.5, (lo + hi) / 2 + 0.5
            self.vwire(M3, x, lo, hi)
            if net in ports:
                self.label(M3, net, x, (min(ys) + max(ys)) / 2)

    def write(self, path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.ly.write(path)


class Shapes:
    """A placed PCell's shapes: boxes(layer) lists the merged polygons' boxes in um, left to right, bottom to top."""

    def __init__(self, ly, cell, trans):
        self.ly, self.cell, self.trans = ly, cell, trans

    def boxes(self, layer):
        region = pya.Region(self.cell.begin_shapes_rec(self.ly.layer(*layer))).merged()
        found = [(self.trans * box.to_dtype(self.ly.dbu)) for box in (poly.bbox() for poly in region.each())]
        return sorted(found, key=lambda b: (b.left, b.bottom))

    def bbox(self, layer):
        box = pya.DBox()
        for one in self.boxes(layer):
            box += one
        return box


# devices
class Mos:
    """A turned MOS: act (Activ box), s (bottom Metal1 strip), d (top strip), gate (poly over Activ, y range)."""

    def __init__(self, d, model, w, l, x, y):
        self.model, self.w, self.l = model, w, l
        cell = d.variant(model, w=f"{w:g}u", l=f"{l:g}u", ng="1")
        act0 = Shapes(d.ly, cell, pya.DTrans()).bbox(ACTIV)
        # turned by 90 degrees: (px, py) -> (-py, px); then Activ's lower left goes to (x, y)
        trans = pya.DTrans(pya.DTrans.R90, pya.DVector(x + act0.top, y - act0.left))
        self.shapes = d.place(cell, trans)
        self.act = self.shapes.bbox(ACTIV)
        strips = self.shapes.boxes(M1)
        self.s, self.d = strips[0], strips[-1]
        if self.s.bottom > self.d.bottom:
            self.s, self.d = self.d, self.s
        poly = self.shapes.bbox(POLY)
        self.gate = (poly.bottom, poly.top)
        self.cx = um((self.act.left + self.act.right) / 2)


def mos_frame(d, model, w, l):
    """A turned MOS's Activ height, its gate's middle and its top strip's middle above the Activ's bottom,
    measured from the PCell (the variant that Mos then places): for a row's lines before it is drawn."""
    shapes = Shapes(d.ly, d.variant(model, w=f"{w:g}u", l=f"{l:g}u", ng="1"), pya.DTrans(pya.DTrans.R90, pya.DVector()))
    act, poly, top = shapes.bbox(ACTIV), shapes.bbox(POLY), shapes.boxes(M1)[-1]
    return um(act.height()), um((poly.bottom + poly.top) / 2 - act.bottom), um((top.bottom + top.top) / 2 - act.bottom)


def gate_pad(d, m, tie=None, left=False):
    """Poly carried right of the Activ to a column of contacts under a Metal1 pad; returns the pad box.
    tie = 'bot' or 'top' joins the gate to the bottom or top strip (diodes), 'both' to both (dummies).
    left = True carries it left of the Activ instead (the limiter's upper finger)."""
    g1, g2 = m.gate
    x0, sx = (m.act.left, -1) if left else (m.act.right, 1)

    def at(a):
        return x0 + sx * a

    lo, hi = g1, g2
    if g2 - g1 < 0.30:
        mid = (g1 + g2) / 2
        lo, hi = mid - 0.15, mid + 0.15
        d.box(POLY, at(0), g1, at(0.48), g2)                # the gate's own width next to the Activ
        d.box(POLY, at(0.12), lo, at(0.48), hi)             # widened 0.12 away from it
    else:
        d.box(POLY, at(0), g1, at(0.48), g2)
    n = max(1, min(4, int((hi - lo - 0.14 + 0.18) / 0.34)))
    span = n * 0.16 + (n - 1) * 0.18
    c0 = (lo + hi) / 2 - span / 2
    for k in range(n):
        y = c0 + k * 0.34
        d.box(CONT, at(0.25), y, at(0.41), y + 0.16)
    px1, px2 = sorted((um(at(0.185)), um(at(0.475))))
    pad = pya.DBox(px1, um(c0 - 0.05), px2, um(c0 + span + 0.05))
    if tie in ("bot", "both"):
        pad = pya.DBox(pad.left, m.s.bottom, pad.right, pad.top)
        if left:
            d.box(M1, pad.left, m.s.bottom, m.s.left + 0.1, m.s.top)
        else:
            d.box(M1, m.s.right - 0.1, m.s.bottom, pad.right, m.s.top)
    if tie in ("top", "both"):
        pad = pya.DBox(pad.left, pad.bottom, pad.right, m.d.top)
        if left:
            d.box(M1, pad.left, m.d.bottom, m.d.left + 0.1, m.d.top)
        else:
            d.box(M1, m.d.right - 0.1, m.d.bottom, pad.right, m.d.top)
    d.box(M1, pad.left, pad.bottom, pad.right, pad.top)
    return pad


def tap(d, kind, x1, x2, y, net=None, line=M1):
    """A tap strip (Activ, implant, contacts every 0.5 um, Metal1) with its Activ from y to y + TAP_H.
    kind 'p' ties the substrate, 'n' an n-well (the caller draws the well). net: its line (on Metal1, or on
    Metal2 over the strip with vias every 2 um) joins that trunk."""
    d.box(ACTIV, x1, y, x2, y + TAP_H)
    if kind == "p":
        d.box(PSD, x1 - 0.1, y - 0.1, x2 + 0.1, y + TAP_H + 0.1)
    n = int((x2 - x1 - 0.2 - 0.16) / 0.5) + 1
    for k in range(n):
        cx = x1 + 0.1 + k * 0.5
        d.box(CONT, cx, y + 0.1, cx + 0.16, y + 0.26)
    d.box(M1, x1, y + 0.05, x2, y + 0.31)
    if net:
        d.line(net, line, um(y + 0.18), x1, x2)
        if line == M2:
            d.hwire(M2, x1, x2, y + 0.18)
            for k in range(int((x2 - x1 - 0.4) / 2.0) + 1):
                d.via(1, x1 + 0.2 + k * 2.0, y + 0.18)
    return pya.DBox(x1, y + 0.05, x2, y + 0.31)


def resistor(d, model, w, l, x, y):
    """A straight rhigh or rsil segment, body upright from (x, y); returns its lower and upper Metal1 heads."""
    shapes = d.place(d.variant(model, w=f"{w:g}u", l=f"{l:g}u", b="0"), pya.DTrans(pya.DVector(x, y)))
    heads = shapes.boxes(M1)
    return heads[0], heads[-1]


# rows of matched devices
class Unit:
    """One finger: model, W, L, the nets of its bottom strip, gate and top strip; tie for dummies and diodes."""

    def __init__(self, name, model, w, l, bot, gate, top, tie=None, gate_m3=False):
        self.name, self.model, self.w, self.l = name, model, w, l
        self.bot, self.gate, self.top, self.tie = bot, gate, top, tie
        self.gate_m3 = gate_m3    # gate to its track by Metal3 right of the pad, clear of the unit's strips


SHARED_GAP = 0.21   # Activ to Activ under one poly band (Act.b)


def mos_row(d, units, x0, y0, well_net, gate_lines=None, above=(), below=(), tap_above=True, tap_below=True,
            act_top=None, tap_hi=None, tap_left=None, tap_line=M1, shared=None, local=(), strip_line=None):
    """A row of turned MOS with Activ bottoms at y0, from x0 rightwards, between two tap strips.
    A strip on well_net joins the tap strip on its side (where there is none, the unit's tie must hold
    it: a dummy tied 'both'); any other strip goes to the Metal2 track of its net: above (nets from
    the row upwards) for top strips, below (from the row downwards) for bottom strips; None leaves a
    slot free. A gate joins its Metal2 line across the row (gate_lines {net: y}), or else the track of
    its net above the row by a Metal1 stub from its pad.
    shared = NET: the units on that gate (not the dummies) stand 0.21 um apart under one poly band,
    contacted left of the first of them; a strip on NET reaches the band's Metal2 line by a stub over
    its own channel (a diode).
    tap_below = "given": the strip below is a neighbouring row's, drawn already; tap_above or tap_below =
    "drawn": the caller draws that strip (at tap_hi, or where the tracks below end) across several rows.
    act_top and tap_hi put the tracks and the upper tap where a neighbouring row has them; tap_left
    starts the taps at a neighbouring row's end (their implant then has no notch); tap_line is the
    layer of the taps' lines to the trunks. local: nets whose track lines run only between their own
    vias and go to no trunk (the caller joins them). strip_line = (NET, y): NET's Metal2 line runs at y, over
    the top strips, where its top strips take their vias with no stub. Returns (devices, x_end, upper tap's Activ y, Activ top)."""
    gate_lines = gate_lines or {}
    kind = "n" if units[0].model == "pmos" else "p"
    devs, x, band = [], x0, []
    for u in units:
        u.shared = shared is not None and u.gate == shared and u.tie != "both"
        if devs:
            prev = devs[-1]
            if u.shared and prev.unit.shared:
                x = prev.act.right + SHARED_GAP
            elif u.shared:
                x = prev.act.right + 1.3      # the band's contact lies between
            elif prev.unit.shared:
                x = prev.act.right + 0.6      # past the band's end cap
            else:
                x = prev.act.right + GAP
        elif u.shared:
            x = x0 + 0.6
        m = Mos(d, u.model, u.w, u.l, x, y0)
        m.unit = u
        m.pad = None if u.shared else gate_pad(d, m, u.tie)
        if u.shared:
            band.append(m)
        devs.append(m)
    if band:
        # the band's contact: poly carried 0.6 left of its first Activ, a column of contacts, a pad
        first = band[0]
        g1, g2 = first.gate
        d.box(POLY, first.act.left - 0.6, g1, first.act.left, g2)
        n = max(1, min(4, int((g2 - g1 - 0.14 + 0.18) / 0.34)))
        span = n * 0.16 + (n - 1) * 0.18
        c0 = (g1 + g2) / 2 - span / 2
        for k in range(n):
            d.box(CONT, first.act.left - 0.5, c0 + k * 0.34, first.act.left - 0.34, c0 + k * 0.34 + 0.16)
        band_pad = pya.DBox(um(first.act.left - 0.565), um(c0 - 0.05), um(first.act.left - 0.275), um(c0 + span + 0.05))
        if band_pad.width() * band_pad.height() < 0.09:       # one contact (a short gate): widened for M1.d
            band_pad = pya.DBox(um(first.act.left - 0.665), band_pad.bottom, band_pad.right, band_pad.top)
        d.box(M1, band_pad.left, band_pad.bottom, band_pad.right, band_pad.top)
        gy = gate_lines[shared]
        d.via(1, um(band_pad.center().x), gy)
    last = devs[-1]
    x_end = last.pad.right if last.pad else last.act.right + 0.18
    act_top = act_top or max(m.act.top for m in devs)
    # a slot may be a tuple of nets that share one track (local nets of disjoint spans)
    up = {net: um(act_top + 0.6 + TRACK * k) for k, slot in enumerate(above) if slot
          for net in (slot if isinstance(slot, tuple) else (slot,))}
    if strip_line:
        up[strip_line[0]] = um(strip_line[1])
    down = {net: um(y0 - 0.6 - TRACK * k) for k, slot in enumerate(below) if slot
            for net in (slot if isinstance(slot, tuple) else (slot,))}
    tap_lo = um(y0 - TAP_GAP - TAP_H - TRACK * len(below))
    if tap_above and tap_hi is None:
        tap_hi = um(act_top + 0.6 + TRACK * len(above) + 0.1)
    tap_x1 = x0 - 0.3 if tap_left is None else tap_left
    if tap_below and tap_below not in ("given", "drawn"):
        tap(d, kind, tap_x1, x_end + 0.3, tap_lo, well_net, tap_line)
    if tap_above and tap_above != "drawn":
        tap(d, kind, tap_x1, x_end + 0.3, tap_hi, well_net, tap_line)
    used = {}                                   # (net, y): the rightmost via on that line
    first = {}                                  # (net, y): the leftmost, for local nets

    def mark(key, x):
        used[key] = max(used.get(key, x), x)
        first[key] = min(first.get(key, x), x)

    if band:
        mark((shared, gate_lines[shared]), band_pad.center().x)
    for m in devs:
        u = m.unit
        sw = min(0.3, m.s.width())
        for side, net in (("bot", u.bot), ("top", u.top)):
            strip = m.s if side == "bot" else m.d
            inner, outer = (strip.top, strip.bottom) if side == "bot" else (strip.bottom, strip.top)
            tracks, tap_y, has_tap = (down, tap_lo + 0.2, tap_below) if side == "bot" else (up, tap_hi and tap_hi + 0.2, tap_above)
            if net == well_net:
                # to the tap on its side, or held by the dummy's tie
                if has_tap:
                    d.box(M1, m.cx - sw / 2, inner, m.cx + sw / 2, tap_y)
                elif u.tie != "both":
                    raise ValueError(f"{u.name}: no tap on its {side} side")
            elif u.shared and net == shared:
                # a diode in the band: over its own channel to the band's line
                gy = gate_lines[shared]
                d.box(M1, m.cx - 0.15, outer, m.cx + 0.15, gy + (0.145 if side == "bot" else -0.145))
                d.via(1, m.cx, gy)
                mark((shared, gy), m.cx)
            elif u.tie in (side, "both") and net == u.gate and u.gate in gate_lines:
                pass                              # tied to its gate, which has its line
            else:
                ty = tracks[net]
                d.box(M1, m.cx - sw / 2, inner, m.cx + sw / 2, ty + (-0.145 if side == "bot" else 0.145))
                d.via(1, m.cx, ty)
                mark((net, ty), m.cx)
        # gate: on its line (tied or not), or else up to its track unless tied
        if m.pad is not None and (u.gate in gate_lines or u.tie is None):
            gx = um((m.pad.left + m.pad.right) / 2)
            if u.gate in gate_lines:
                gy = gate_lines[u.gate]
                if not (m.pad.bottom + 0.145 <= gy <= m.pad.top - 0.145 or abs(gy - m.pad.center().y) < 0.01):
                    raise ValueError(f"{u.name}: gate line at {gy} misses its pad {m.pad}")
            elif u.gate_m3:
                gy, py, xm = up[u.gate], um(m.pad.center().y), um(m.pad.right + 0.45)
                d.box(M1, m.pad.left, py - 0.145, xm + 0.145, py + 0.145)
                d.stack(xm, py, 1, 3)
                d.vwire(M3, xm, py - 0.145, gy + 0.145)
                d.via(2, xm, gy)
                mark((u.gate, gy), xm)
                continue
            else:
                gy = up[u.gate]
                d.box(M1, m.pad.left, m.pad.bottom, m.pad.right, gy + 0.145)
            mark((u.gate, gy), gx)
            d.via(1, gx, gy)
    # each line from the row's start (and on to its trunk) to its last via
    for (net, y), x_last in sorted(used.items()):
        d.tracks.append((net, y, first[(net, y)], x_last, net in local))
        if net in local:
            d.hwire(M2, first[(net, y)] - 0.25, x_last + 0.25, y)
            continue
        d.hwire(M2, x0 - 0.2, x_last + 0.25, y)
        d.line(net, M2, y, x0, x_last + 0.25)
    if kind == "n":
        # one pSD over the row: the PCells' own would leave notches between the devices
        d.box(PSD, devs[0].act.left - 0.3, y0 - 0.18, devs[-1].act.right + 0.3, act_top + 0.18)
    return devs, x_end, tap_hi, act_top


def nwell(d, x1, y1, x2, y2):
    d.box(NWELL, x1, y1, x2, y2)


# nunok_preamp
def preamp():
    d = Drawing("nunok_preamp")
    # Sizes from cells/nunok_preamp.spice (W, L in um), one finger a unit:
    W_MIR, L_MIR = 2.0, 2.0      # XMPB, XMPR: 1 finger; XMPT: 12 fingers (tail 12x)
    W_PAIR, L_PAIR = 4.0, 2.5    # XMP1, XMP2: w=8u each, drawn as 2 parallel fingers of 4u (ABBA)
    W_SINK, L_SINK = 0.5, 8.0    # XMN3, XMN4: 21 fingers each; XMNR: 4 fingers
    W_DIO, L_DIO = 0.5, 4.0      # XMN1, XMN2: 1 finger each
    # Sinks and reference in two rows of 23 under one poly band each, common centroid of XMN3 (A)
    # and XMN4 (B) exact in x and y and a checkerboard but for XMNR (R), found by enumeration
    # (R's centroid: same x, 0.27 row higher); a dummy at each row's end.
    SINK_ROWS = ["ABABABABABABABRABABABAB", "BABABABARRBABRABABABABA"]
    PAIR = "DABBAD"                           # ABBA with a dummy at each end
    MIRROR_ROWS = ["DTTTBTTTD", "DTTTRTTTD"]  # 12 tail fingers around the bias diode and the sink reference
    # Every finger of XMN3 and XMN4, XMP1 and XMP2, XMN1 and XMN2 has its source on its bottom strip and
    # its drain on its top strip, so the two halves of each matched pair have the same orientation and
    # current direction finger for finger, and a source-drain asymmetry of the PCell cancels instead of
    # showing as an offset (mirrored halves would hide one that no extraction shows).
    # Both outputs therefore leave each row at its top, and their drains alternate in the sink rows: the
    # near output's Metal2 line runs over the top strips (vias, no stubs), the far one's FREE tracks above
    # it, its Metal1 stubs passing under the near line. The outputs' capacitance sets the -3 dB frequency;
    # in Magic's extraction, stubs to tracks one free track apart coupled OUTN to OUTP by 8.3 fF (1.61 MHz
    # at tt against 1.88 MHz with the mirrored rows' 1.7 fF); this drawing couples them by 4.5 fF
    # (1.84 MHz), 3 free tracks by 4.1 fF (1.85 MHz). The near output alternates (OUTN in the diode and
    # first sink row, OUTP in the second and in the pair's) so each has 12 drains on the far track.
    # In the pair's row INP's gate line lies nearer the top strips than INN's: OUTP, near there, moves
    # with INP, so their coupling (1.2 fF) is not multiplied by the gain as INP's to OUTN (0.5 fF) is.
    FREE = 2                                  # free tracks between the near output's line and the far one's

    def outs(near, y_strip):
        """A row's strip_line and tracks above: near on its top strips, the other output FREE tracks above."""
        far = "OUTP" if near == "OUTN" else "OUTN"
        return {"strip_line": (near, y_strip), "above": [None] * FREE + [far]}

    def sink(ch):
        return {"A": Unit("XMN3", "nmos", W_SINK, L_SINK, "VSSA", "NREF", "OUTN"),
                "B": Unit("XMN4", "nmos", W_SINK, L_SINK, "VSSA", "NREF", "OUTP"),
                "R": Unit("XMNR", "nmos", W_SINK, L_SINK, "VSSA", "NREF", "NREF"),   # diode
                "D": Unit("dummy", "nmos", W_SINK, L_SINK, "VSSA", "VSSA", "VSSA", tie="both")}[ch]

    def pair(ch):
        return {"A": Unit("XMP1", "pmos", W_PAIR, L_PAIR, "TAIL", "INP", "OUTN"),
                "B": Unit("XMP2", "pmos", W_PAIR, L_PAIR, "TAIL", "INN", "OUTP"),
                "D": Unit("dummy", "pmos", W_PAIR, L_PAIR, "TAIL", "TAIL", "TAIL", tie="both")}[ch]

    def mirror(ch):
        return {"T": Unit("XMPT", "pmos", W_MIR, L_MIR, "VDDA", "IB", "TAIL"),
                "B": Unit("XMPB", "pmos", W_MIR, L_MIR, "VDDA", "IB", "IB"),             # diode
                "R": Unit("XMPR", "pmos", W_MIR, L_MIR, "VDDA", "IB", "NREF"),
                "D": Unit("dummy", "pmos", W_MIR, L_MIR, "VDDA", "VDDA", "VDDA", tie="both")}[ch]

    def next_row(tap_hi, below):
        """The Activ bottom of a row whose lower tap is the strip at tap_hi."""
        return um(tap_hi + TAP_H + TAP_GAP + TRACK * len(below))

    # the PCells' Activ height, gate middle and top strip middle above the Activ's bottom (for these:
    # L + 0.68, L / 2 + 0.34 and L + 0.53)
    sink_h, sink_g, sink_d = mos_frame(d, "nmos", W_SINK, L_SINK)
    _, pair_g, pair_d = mos_frame(d, "pmos", W_PAIR, L_PAIR)
    _, mir_g, _ = mos_frame(d, "pmos", W_MIR, L_MIR)
    x0, y = 0.0, next_row(-TAP_H - TAP_GAP, [])
    # diodes first, at the trunks' end of the lower sink row's tracks: dummy, XMN1, XMN2, dummy
    dio = [Unit("dummy", "nmos", W_DIO, L_DIO, "VSSA", "VSSA", "VSSA", tie="both"),
           Unit("XMN1", "nmos", W_DIO, L_DIO, "VSSA", "OUTN", "OUTN", tie="top"),
           Unit("XMN2", "nmos", W_DIO, L_DIO, "VSSA", "OUTP", "OUTP", tie="top"),
           Unit("dummy", "nmos", W_DIO, L_DIO, "VSSA", "VSSA", "VSSA", tie="both")]
    dio_top = um(y + sink_h)                   # the sink row's Activ top: the same tracks
    row0 = outs("OUTN", y + sink_d)
    _, dio_end, _, _ = mos_row(d, dio, x0, y, "VSSA", {}, below=[], act_top=dio_top,
                               tap_hi=um(dio_top + 0.6 + TRACK * len(row0["above"]) + 0.1), **row0)
    for r, pattern in enumerate(SINK_ROWS):
        units = [sink("D")] + [sink(ch) for ch in pattern] + [sink("D")]
        start = dio_end + 1.0 if r == 0 else x0
        _, x_end, tap_hi, act_top = mos_row(d, units, start, y, "VSSA", {"NREF": um(y + sink_g)},
                                            below=[], shared="NREF", **outs("OUTN" if r == 0 else "OUTP", y + sink_d),
                                            tap_left=dio_end + 0.3 if r == 0 else None,
                                            tap_below=True if r == 0 else "given")
        y = next_row(tap_hi, [])
    # input pair in its own n-well (body on TAIL), 1 um clear of the substrate tap
    well_lo = um(tap_hi + TAP_H + 1.0)
    y = next_row(well_lo + 0.4, [])
    mid = y + pair_g
    _, x_end, tap_hi, _ = mos_row(d, [pair(ch) for ch in PAIR], x0, y, "TAIL",
                                  {"INP": um(mid + 0.4), "INN": um(mid - 0.4)}, below=[], **outs("OUTP", y + pair_d))
    well_hi = um(tap_hi + TAP_H + 0.4)
    nwell(d, x0 - 0.7, well_lo, x_end + 0.7, well_hi)
    # tail and bias mirrors in the VDDA n-well, 2 um from the pair's (NW.b1 asks 1.8)
    well_lo = um(well_hi + 2.0)
    y = next_row(well_lo + 0.4, [])
    for pattern in MIRROR_ROWS:
        _, x_end, tap_hi, _ = mos_row(d, [mirror(ch) for ch in pattern], x0, y, "VDDA",
                                      {"IB": um(y + mir_g)}, ["TAIL", "NREF"], shared="IB")
        y = next_row(tap_hi, [])
    nwell(d, x0 - 0.7, well_lo, x_end + 0.7, tap_hi + TAP_H + 0.4)
    d.trunks(["VDDA", "IB", "NREF", "TAIL", "INP", "INN", "VSSA", None, "OUTN", None, None, "OUTP"], x0 - 0.6,
             ports=["INP", "INN", "OUTP", "OUTN", "IB", "VDDA", "VSSA"])
    d.write(os.path.join("build", "gds", "nunok_preamp.gds"))
    return d


# nunok_threshold
def threshold():
    d = Drawing("nunok_threshold")
    # Sizes from cells/nunok_threshold.spice (um):
    W_R = 0.5                    # rhigh width of R_s and R_f
    L_RS, N_RS = 31.25, 4        # XRS: l=125u as 4 straight segments in series
    L_RF, N_RF = 47.0, 36        # XRF: l=1692u as 36 straight segments in series
    W_RW, L_RW = 0.5, 2.0        # XRW: the rsil strap from IB to SIG, drawn as it is
    C_SIDE = 18.4                # XCF: cap_cmim 18.4 x 18.4 (0.5 pF)
    P_RES = 1.5                  # segment pitch (SalBlock space 0.42 between segments)
    W_SW, L_SW = 0.15, 0.13      # XMSW: the SETTLE switch, minimum NMOS
    W_INV, L_INV = 0.3, 2.0      # XMIP, XMIN: the EN inverter
    W_CL, L_CL = 0.15, 0.5       # XMCT, XMCU: the EN-low clamp, THR to ENV and ENV to VSSA
    ABOVE = ["ENB", "ENV", "EN", "SETTLE"]   # Metal2 tracks over the MOS rows
    # SETTLE reaches XMSW's gate by Metal3 right of it, clear of its ENV and THR stubs: a Metal1 stub
    # beside XMSW's ENV stub (1 fF) dipped ENV by 8 mV when SETTLE fell, and a Metal2 line level with
    # its gate coupled 0.6 fF into THR; either left THR about 1 mV off ENV's rest 100 ns later
    # (0.0 to -0.5 mV on the schematic)

    # EN inverter's PMOS in its own n-well, then the NMOS: inverter, EN-low clamp pair, SETTLE switch
    y0 = 0.0
    pmos_units = [Unit("XMIP", "pmos", W_INV, L_INV, "VDDA", "EN", "ENB")]
    _, p_end, _, act_top = mos_row(d, pmos_units, 0.0, y0, "VDDA", {}, ABOVE, [None], tap_above=False)
    nwell(d, -0.7, y0 - TAP_GAP - TAP_H - TRACK - 0.4, p_end + 0.7, act_top + 0.4)
    nmos_units = [Unit("XMIN", "nmos", W_INV, L_INV, "VSSA", "EN", "ENB"),
                  Unit("XMCU", "nmos", W_CL, L_CL, "VSSA", "ENB", "ENV"),
                  Unit("XMCT", "nmos", W_CL, L_CL, "THR", "ENB", "ENV"),
                  Unit("XMSW", "nmos", W_SW, L_SW, "THR", "SETTLE", "ENV", gate_m3=True)]
    # the substrate tap's line runs on Metal2, over the PMOS's n-well tap line (Metal1) at its height
    _, n_end, tap_hi, _ = mos_row(d, nmos_units, p_end + 2.0, y0, "VSSA", {}, ABOVE, ["THR"],
                                  act_top=act_top, tap_line=M2)
    y_vssa = um(y0 - TAP_GAP - TAP_H - TRACK + 0.18)   # that Metal2 line

    # C_f right of the MOS rows: bottom plate (Metal5) to VSSA by a tab down to the tap's line,
    # top plate (TopMetal1) to THR by a tab up to THR's track above it
    x_c = um(n_end + 3.5)
    y_c = um(y_vssa + 1.5)
    cf = mim(d, C_SIDE, x_c, y_c)
    d.box(M5, x_c + 1.0, y_vssa - 0.3, x_c + 3.0, y_c)
    d.stack(x_c + 2.0, y_vssa, 2, 5)
    d.line("VSSA", M2, y_vssa, n_end, x_c + 2.25)
    y_thr = um(cf.metal5.top + 0.6 + 0.8)            # THR's track: its Metal5 island 0.6 clear of the bottom plate
    d.box(TM1, x_c + 1.6, y_c + C_SIDE - 1.0, x_c + 3.4, y_thr + 1.0)
    d.box(M5, x_c + 1.5, y_thr - 0.8, x_c + 5.0, y_thr + 0.8)
    d.box(TV1, x_c + 2.29, y_thr - 0.21, x_c + 2.71, y_thr + 0.21)   # TopVia1
    d.stack(x_c + 4.3, y_thr, 2, 5)

    # resistor tracks, THR on top, at the cap's tab
    # (a free slot between THR and ENV: their coupling bypasses R_f)
    tracks = {"THR": y_thr, "ENV": um(y_thr - 2 * TRACK), "SIG": um(y_thr - 3 * TRACK), "IB": um(y_thr - 4 * TRACK)}
    y_r = um(y_thr + 3.5)                            # the segments' bodies start here
    # left to right: the rsil strap, R_s (s3 s2 s1 s0), R_f (f0 ... f35)
    x_r = 0.5
    lo, hi = resistor(d, "rsil", W_RW, L_RW, x_r, y_r - 2.48)   # its top head level with s3's bottom head
    heads = []
    for k in range(N_RS):
        heads.append(("s", resistor(d, "rhigh", W_R, L_RS, x_r + P_RES * (N_RS - k), y_r)))
    for k in range(N_RF):
        heads.append(("f", resistor(d, "rhigh", W_R, L_RF, x_r + P_RES * (N_RS + 1 + k), y_r)))
    s_heads = [h for kind, h in heads if kind == "s"]   # s0 first (rightmost of R_s)
    f_heads = [h for kind, h in heads if kind == "f"]

    def bridge(a, b):
        d.box(M1, min(a.left, b.left), a.bottom, max(a.right, b.right), a.top)

    # R_s from s0's bottom (ENV) to s3's bottom (SIG): tops 0-1 and 2-3, bottoms 1-2
    for k in range(N_RS - 1):
        bridge(s_heads[k][k % 2 == 0], s_heads[k + 1][k % 2 == 0])
    # R_f from f0's bottom (ENV) to f35's bottom (THR): tops 0-1, 2-3, ...; bottoms 1-2, 3-4, ...
    for k in range(N_RF - 1):
        bridge(f_heads[k][k % 2 == 0], f_heads[k + 1][k % 2 == 0])
    bridge(s_heads[0][0], f_heads[0][0])                # ENV joins both at the bottom
    bridge(hi, s_heads[-1][0])                           # the strap's top meets s3's bottom: SIG

    def down(head, net):
        x = um((head.left + head.right) / 2)
        d.box(M1, x - 0.15, tracks[net] - 0.145, x + 0.15, head.top)
        d.via(1, x, tracks[net])
        d.line(net, M2, tracks[net], x - 0.3, x + 0.25)
        d.hwire(M2, x - 0.3, x + 0.25, tracks[net])

    down(lo, "IB")
    down(s_heads[-1][0], "SIG")
    down(s_heads[0][0], "ENV")
    down(f_heads[-1][0], "THR")
    d.line("THR", M2, y_thr, f_heads[-1][0].left, x_c + 4.55)
    # a substrate tap along the resistors' top (the MOS rows' taps are below them)
    tap(d, "p", 0.0, f_heads[-1][0].right + 0.5, um(y_r + L_RF + 1.2), "VSSA")

    d.trunks(["VDDA", "EN", "SETTLE", "ENB", "IB", "SIG", "ENV", None, "THR", "VSSA"], -0.6,
             ports=["ENV", "SIG", "THR", "IB", "SETTLE", "EN", "VDDA", "VSSA"])
    d.write(os.path.join("build", "gds", "nunok_threshold.gds"))
    return d


# nunok_detector
def tap_v(d, x, y1, y2):
    """An upright substrate tap strip (Activ x to x + TAP_H, pSD, contacts every 0.5 um, Metal1) from y1 to y2;
    its contacts stay 0.5 um clear of its ends, where horizontal strips may meet it."""
    d.box(ACTIV, x, y1, x + TAP_H, y2)
    d.box(PSD, x - 0.1, y1 - 0.1, x + TAP_H + 0.1, y2 + 0.1)
    for k in range(int((y2 - y1 - 1.16) / 0.5) + 1):
        cy = y1 + 0.5 + k * 0.5
        d.box(CONT, x + 0.1, cy, x + 0.26, cy + 0.16)
    d.box(M1, x, y1 - 0.1, x + TAP_H, y2 + 0.1)           # into the horizontal strips' Metal1


class Cap:
    """A cap_cmim as its PCell draws it (square, or w along x by l along y), measured from the variant's own
    shapes: inset_x and inset_y, how far its
    TopMetal1 top plate's edges lie inside its MIM's (negative: beyond it); margin, how far its Metal5 bottom
    plate reaches beyond its MIM. place(x, y) puts the MIM's lower left at (x, y); then box (the MIM), plate
    (TopMetal1) and metal5 are the placed shapes' boxes, and left, right, bottom, top the MIM's edges."""

    def __init__(self, d, side, l=None):
        self.d, self.side = d, side
        self.cell = d.variant("cmim", w=f"{side:g}u", l=f"{(l or side):g}u")
        own = Shapes(d.ly, self.cell, pya.DTrans())
        self.mim0, plate, metal5 = own.bbox(MIM), own.bbox(TM1), own.bbox(M5)
        # the PCell's plate inset differs between x and y on an oblong MIM (16.4 x 8.2: 0.01 along x, 0.32
        # along y), so each axis is measured; the drawing assumes each the same on both sides
        self.inset_x = um(plate.left - self.mim0.left)
        self.inset_y = um(plate.bottom - self.mim0.bottom)
        self.margin = um(self.mim0.left - metal5.left)
        assert abs(self.mim0.right - plate.right - self.inset_x) < 0.003 and abs(self.mim0.top - plate.top - self.inset_y) < 0.003
        assert abs(metal5.top - self.mim0.top - self.margin) < 0.003 and abs(self.mim0.bottom - metal5.bottom - self.margin) < 0.003

    def place(self, x, y):
        shapes = self.d.place(self.cell, pya.DTrans(pya.DVector(x - self.mim0.left, y - self.mim0.bottom)))
        self.box, self.plate, self.metal5 = shapes.bbox(MIM), shapes.bbox(TM1), shapes.bbox(M5)
        self.left, self.right, self.bottom, self.top = self.box.left, self.box.right, self.box.bottom, self.box.top
        return self


def mim(d, side, x, y, l=None):
    """A cap_cmim (side x side, or side along x by l along y) placed with its MIM's lower left at (x, y);
    returns its Cap."""
    return Cap(d, side, l).place(x, y)


def top_via(d, x, y, stack_x, low):
    """A TopVia1 at (x, y) under a 1.64 um TopMetal1 pad, on a Metal5 island that reaches vias down to metal
    index low at (stack_x, y): where a cap_cmim's top plate, by a TopMetal1 tab to this pad, meets the wiring."""
    d.box(TV1, x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    d.box(TM1, x - 0.82, y - 0.82, x + 0.82, y + 0.82)
    d.box(M5, min(x - 0.31, stack_x - 0.25), y - 0.31, max(x + 0.31, stack_x + 0.25), y + 0.31)
    d.stack(stack_x, y, low, 5)


def chain(d, x_rep, y0, w, l, n_main, pads):
    """The rectifier's junctions: a replica column (its gates contacted on its left, towards the trunks) and
    n_main columns right of it, each four turned w/l NMOS stacked on shared diffusion (the upper strip of
    one is the lower strip of the next). Each level's gates in the main columns are one poly band across
    them (the first level's from the replica on), contacted on the right of the columns in pads, a set of
    (column, level) with the replica as column 0. Returns the columns (lists of Mos, bottom first; m.pad
    is a contact's Metal1 pad or None), the five strips' centre y and the four gates' centre y."""
    cols = []
    for c in range(n_main + 1):
        x = x_rep + c * (w + GAP)
        col = []
        for k in range(4):
            y = y0 if not col else y0 + k * (col[0].d.bottom - col[0].s.bottom)
            m = Mos(d, "nmos", w, l, x, y)
            m.pad = gate_pad(d, m, None, left=(c == 0)) if c == 0 or (c, k) in pads else None
            col.append(m)
        cols.append(col)
    for k in range(4):
        g1, g2 = cols[1][k].gate
        d.box(POLY, cols[0 if k == 0 else 1][k].act.left, g1, cols[-1][k].act.right, g2)
    first = cols[0]
    strips = [um((s.bottom + s.top) / 2) for s in [first[0].s] + [m.d for m in first]]
    gates = [um((m.gate[0] + m.gate[1]) / 2) for m in first]
    return cols, strips, gates


def seg_row(d, segments, y0, above, below, well, tap_below=True, taps_x=None, shield=None):
    """One row of devices in segments [(x0, units, shared, local)], each drawn by mos_row at the same Activ
    bottom, with the same tracks (above, below) and tap strips, which are drawn here once across the row.
    A slot of several local nets (a tuple in above or below) holds one net a segment. shield = NET: a
    Metal2 line of NET (to its trunk) along the taps in each free slot (None) of above. Returns the
    segments' devices, the upper tap's Activ y and the row's x extent."""
    act_top = um(y0 + max(mos_frame(d, u.model, u.w, u.l)[0] for _, units, _, _ in segments for u in units))
    tap_hi = um(act_top + 0.6 + TRACK * len(above) + 0.1)
    tap_lo = um(y0 - TAP_GAP - TAP_H - TRACK * len(below))
    out, x1, x2 = [], None, None
    for x0, units, shared, local in segments:
        gl = {}
        if shared:
            lw = next(u for u in units if u.gate == shared)
            gl[shared] = um(y0 + mos_frame(d, lw.model, lw.w, lw.l)[1])
        devs, x_end, _, _ = mos_row(d, units, x0, y0, well, gl, above, below, tap_above="drawn",
                                    tap_below="drawn" if tap_below else "given", act_top=act_top,
                                    tap_hi=tap_hi, shared=shared, local=local)
        out.append(devs)
        x1 = x0 if x1 is None else min(x1, x0)
        x2 = x_end if x2 is None else max(x2, x_end)
    kind = "n" if segments[0][1][0].model == "pmos" else "p"
    tx1, tx2 = taps_x or (x1 - 0.3, x2 + 0.3)
    if tap_below:
        tap(d, kind, tx1, tx2, tap_lo, well)
    tap(d, kind, tx1, tx2, tap_hi, well)
    if shield:
        for k, slot in enumerate(above):
            if slot is None:
                y = um(act_top + 0.6 + TRACK * k)
                d.hwire(M2, tx1 + 0.1, tx2, y)
                d.line(shield, M2, y, tx1 + 0.3, tx2)
    return out, tap_hi, (x1, x2)


def next_y0(tap_hi, below):
    """The Activ bottom of a row whose lower tap is the strip at tap_hi."""
    return um(tap_hi + TAP_H + TAP_GAP + TRACK * len(below))


def detector():
    d = Drawing("nunok_detector")
    # Sizes from cells/nunok_detector.spice (um), one finger a unit (m = k drawn as k fingers, merged back by
    # scripts/merge_fingers.py); the other devices' sizes stand in their rows below.
    W_D, L_D = 2.0, 0.5          # the chains' unit: XD1..XD4 (7 each), XR1..XR4, XK1 (23), XK2..XK7 (2 each), XC2..4, XBG1
    W_Y, L_Y = 1.0, 1.5          # the followers XYG2..4 (2 each) and the level diodes XN2..4 (4 each)
    W_L, L_L = 40.0, 0.13        # XML1, XML2
    CC_W, CC_L = 16.4, 8.2       # XCC1, XCC2: cap_cmim 16.4 (along x) by 8.2, one over the other beside XCG2
    CT_SIDE = 17.38              # XCTUNE
    # Floor plan. Bottom: the limiter between two substrate taps; over it the junctions, the replica column at
    # the left (its gates contacted towards the trunks) beside the main chain's 7 columns; over them a band
    # of three Metal2 lines (ENV, V1, G3). Over the band, the rows of the six V_C nodes' devices in slices,
    # one a node (H2, G2, G4, H4, G3, H3 from the left; G2's and G4's over the columns where A1 and A2 rise):
    # keeps with their switches, the copy stacks' diodes and copies; followers, transmission gates' NMOS and
    # the sinks' switches; the sinks; then in the n-well the feeds and transmission gates' PMOS, the replica
    # chain's band (R1..R3, H2..H4) and the bias and switch PMOS row; over the n-well the G1 keep row and the
    # VREF mirror and logic row. One follower and sink a level, in its G slice: its source S reaches the
    # H slice beside it.
    # The MIMs lie over the rows in three rows: XCG2, XCC1 over XCC2, XCG4 and XCTUNE at the bottom (XCG2
    # and XCC1 on one Metal5 plate, A1; XCC2 and XCG4 on another, A2), then the replica chain's MIMs, XCG3
    # and XCH1, then XCH4, XCG1, XCTOP and XCK.
    # A1, A2, G2 and G4 have no trunk: each is one Metal3 riser from its junctions up through its slice's
    # rows to its MIM (with the 8.2u square coupling caps the drawing measured 80.0, 62.8, 61.7 mV of
    # -30 dBm step at tt, ss_cold, ff_hot, and 67.1, 54.0, 53.8 mV with the gates' Metal1 lines beside the
    # strips and risers twice as long; with XCC1 and XCC2 16.4 x 8.2 it measures 105.1, 83.4, 83.0); the
    # slices' own nodes (keep, follower source, sink switch, copy stack) are risers within their slice.
    # XCG2 and XCG4 have their bottom plates on A1 and A2: the cell lists their top plates (first) on G2
    # and G4, and LVS compares a MIM's plates in that order.
    ORDER = ["VDDA", "EN", "ENB", "SB", "SETTLE", "NS", "YD", "NSA", "BGA", "BG", "IB", "K1", "CL",
             "VTOP", "R1", "R2", "R3", "VREF", "G1", "H2", "H3", "H4", "V1", "G3", "ENV", "VSSA"]
    x0 = 0.0
    SW = 13.0                    # a slice's width (12.5 held the H slices' NKA row before its keep switch came in)
    x_rep = 11.0                 # the replica column; the G2 slice starts 2.0 right of it

    # limiter: XML1 (VSSA | gate RFIN | RFIN) under XML2 (RFIN | gate VSSA | VSSA) on one RFIN diffusion,
    # between the bottom tap and the tap under the junctions
    y_ring = 0.0
    x_lim, y_lim = 14.0, y_ring + TAP_H + TAP_GAP
    ml1 = Mos(d, "nmos", W_L, L_L, x_lim, y_lim)
    ml2 = Mos(d, "nmos", W_L, L_L, x_lim, y_lim + ml1.d.bottom - ml1.s.bottom)
    gate_pad(d, ml1, "top")
    gate_pad(d, ml2, "top", left=True)
    y_div = um(ml2.act.top + TAP_GAP)
    y_rf = um((ml1.d.bottom + ml1.d.top) / 2)
    d.stack(x_lim + 0.3, y_rf, 1, 3)
    d.box(M3, x_lim + 0.05, y_rf - 0.3, x_lim + 0.55, y_rf + 0.3)
    d.label(M3, "RFIN", x_lim + 0.3, y_rf)
    for y in (y_ring, y_div):
        tap(d, "p", x0, x_lim + W_L + 20.0, y)             # on under XCTUNE, whose bottom plate joins it
        d.line("VSSA", M1, um(y + 0.18), x0, x0 + 0.3)
    for k in range(11):
        x = um(x_lim + 0.6 + k * 3.85)
        d.box(M1, x - 0.15, y_ring + 0.31, x + 0.15, ml1.s.top)
        d.box(M1, x - 0.15, ml2.d.bottom, x + 0.15, y_div + 0.05)

    # junctions
    yb = um(y_div + TAP_H + TAP_GAP)
    cols, sy, gy = chain(d, x_rep, yb, W_D, L_D, 7, {(2, 1), (4, 2), (6, 3)})
    rep, main = cols[0], cols[1:]
    x_exit = um(rep[0].act.left - 0.7)
    strip_box = [rep[0].s] + [m.d for m in rep]
    # strips: VTOP across both chains; the replica's R1, R2, R3, VREF and the main chain's A1, V1, A2, ENV
    for k, s in enumerate(strip_box):
        x2 = main[-1][0].act.right if k == 0 else rep[0].act.right
        d.box(M1, x_exit, s.bottom, x2, s.top)
        if k:
            d.box(M1, main[0][0].act.left, s.bottom, main[-1][0].act.right, s.top)
    for k, net in enumerate(["VTOP", "R1", "R2", "R3", "VREF"]):
        d.line(net, M1, sy[k], x_exit - 1.0, x_exit, 0.16)
    # gates: one poly band a level (G1's from the replica on, G2..G4 across the main chain's columns), so no
    # Metal1 line runs beside the strips; G1 and the replica's H2..H4 leave at the replica's pads on its left
    for k, net in enumerate(["G1", "H2", "H3", "H4"]):
        d.box(M1, x_exit, gy[k] - 0.08, rep[k].pad.right, gy[k] + 0.08)
        d.line(net, M1, gy[k], x_exit - 1.0, x_exit, 0.16)
    # the main chain's nodes leave upwards by Metal3 risers: A1 and G2 at the second column, V1 and G3 at the
    # fourth, A2 and G4 at the sixth, ENV at the seventh
    def pad_x(m):
        return um((m.pad.left + m.pad.right) / 2)
    riser = {"A1": (main[1][0].cx, sy[1]), "G2": (pad_x(main[1][1]), gy[1]),
             "V1": (main[3][0].cx, sy[2]), "G3": (pad_x(main[3][2]), gy[2]),
             "A2": (main[5][0].cx, sy[3]), "G4": (pad_x(main[5][3]), gy[3]),
             "ENV": (main[6][0].cx, sy[4])}
    for net, (x, y) in riser.items():
        d.stack(x, y, 1, 3)
        if net in ("G2", "G3", "G4"):
            d.box(M1, x - 0.145, y - 0.16, x + 0.145, y + 0.16)      # the gate's pad to M1.d's area
    CHAIN_SLICE = {"A1": 1, "G2": 1, "A2": 2, "G4": 2}      # the slices these risers go on through
    spans, rx = {}, {}                                          # each riser's y range and x, by (net, slice)
    for net, (x, y) in riser.items():
        key = (net, CHAIN_SLICE.get(net, "chain"))
        spans[key], rx[key] = [y, y], x

    def reach(key, y):
        spans.setdefault(key, [y, y])
        spans[key][0] = min(spans[key][0], y)
        spans[key][1] = max(spans[key][1], y)

    # the band: Metal2 lines over the junctions to the trunks, which the slices' risers of these nets reach;
    # the replica's nodes' band lies between the PMOS rows (below), so the carrier-driven risers cross 3 lines
    BAND = ["ENV", "V1", "G3"]
    BAND2 = ["R1", "R2", "R3", "H2", "H3", "H4"]
    y_band = {net: um(main[0][3].act.top + 0.6 + TRACK * k) for k, net in enumerate(BAND)}
    band_x = {net: x_exit for net in BAND + BAND2}
    for net in ("ENV", "V1", "G3"):
        reach((net, "chain"), y_band[net])
        band_x[net] = max(band_x[net], rx[(net, "chain")])

    # slices: one a V_C node (X), its drain node (D), its copy stack's nodes (U, P) and its own nodes
    # (keep K, follower source S, sink Z); G slices also hold the copy and the SETTLE tie (R: the replica's node)
    SL = [dict(X="H2", D="R1", U="U2", P="P2", K="K5", S="SG2"),
          dict(X="G2", D="A1", U="U2", P="P2", K="K2", S="SG2", Z="ZG2", R="R1"),
          dict(X="G4", D="A2", U="U4", P="P4", K="K4", S="SG4", Z="ZG4", R="R3"),
          dict(X="H4", D="R3", U="U4", P="P4", K="K7", S="SG4"),
          dict(X="G3", D="V1", U="U3", P="P3", K="K3", S="SG3", Z="ZG3", R="R2"),
          dict(X="H3", D="R2", U="U3", P="P3", K="K6", S="SG3")]
    for k, s in enumerate(SL):
        s["x"] = um(x0 + k * SW)

    def slot(key):
        return tuple(dict.fromkeys(s[key] for s in SL if key in s))

    LOCAL = set(slot("X") + slot("D") + slot("U") + slot("P") + slot("K") + slot("S") + slot("Z") + slot("R"))

    def U(name, model, w, l, bot, gate, top, tie=None):
        return Unit(name, model, w, l, bot, gate, top, tie)

    # row NKA: keeps (2 units, X -> K, gate X) and their switches (D -> K, gate EN), copy stacks' level
    # diodes (4 units of 1u/1.5u, U -> P) in the H slices, the copy (D -> P) and the SETTLE tie (R -> D) in
    # the G slices; D's, X's and R's lines below, nearest the junctions. SETTLE's line first over the row,
    # EN's between it and the nodes' lines, and the tie drawn R -> D so that its gate stub runs up beside
    # D's strip, not R's: beside R's line and strip (as drawn first) SETTLE's fall pulled the replica
    # chain's R and H nodes, which sit on their MIMs with little capacitance to VSSA, by 18-20 mV
    above = ["SETTLE", "EN", slot("K"), slot("P"), slot("D")]
    below = [slot("D"), slot("X"), slot("R")]
    y0 = next_y0(y_band[BAND[-1]] + 0.6, below)
    segs = []
    for s in SL:
        keep = [U("XKS", "nmos", 0.3, 0.13, s["D"], "EN", s["K"])]
        keep += [U("XK", "nmos", W_D, L_D, s["X"], s["X"], s["K"], tie="bot") for _ in range(2)]
        if "R" in s:
            units = [U("XTR", "nmos", 0.15, 0.13, s["R"], "SETTLE", s["D"]),
                     U("XC", "nmos", W_D, L_D, s["D"], s["P"], s["P"], tie="top")] + keep
            segs.append((s["x"], units, None, LOCAL))
        else:
            units = [U("XN", "nmos", W_Y, L_Y, s["U"], s["U"], s["P"], tie="bot") for _ in range(4)] + keep
            segs.append((s["x"], units, s["U"], LOCAL))
    _, tap_hi, (_, x_row) = seg_row(d, segs, y0, above, below, "VSSA")
    # row NKB: in the G slices the follower (2 units, YD -> S, gate U; YD: VDDA through XYE) and the sink's
    # switch (Z -> VSSA); in every slice the transmission gate's NMOS S -> X (gate SETTLE)
    # (SETTLE first, away from the V_C nodes' lines; the transmission gate drawn X -> S, so that its gate
    # stub runs beside S, not beside the V_C node)
    above = ["SETTLE", "YD", slot("U"), slot("S")]
    below = [slot("S"), slot("Z"), slot("X")]
    y0 = next_y0(tap_hi, below)
    segs = []
    for s in SL:
        units = [U("XW", "nmos", 0.3, 0.13, s["X"], "SETTLE", s["S"])]
        if "Z" in s:
            units = [U("XY", "nmos", W_Y, L_Y, s["S"], s["U"], "YD") for _ in range(2)] + units
            units.append(U("XQ", "nmos", 1.0, 0.5, s["Z"], "SETTLE", "VSSA"))
        segs.append((s["x"], units, None, LOCAL))
    # (its upper tap across the whole row: the NS diode over it reaches past the last slice's one unit)
    _, tap_hi, _ = seg_row(d, segs, y0, above, below, "VSSA", tap_below=False, taps_x=(x0 - 0.3, x_row + 0.3))
    # row NZ: the sinks, 9 units of 0.3u/4u a level under one NS band each in the G slices (Z -> S, S on
    # top, towards the PMOS); the NS diode (2 units) at the last slice's end
    above = [slot("S")]
    below = [slot("Z")]
    y0 = next_y0(tap_hi, below)
    segs = []
    for k, s in enumerate(SL):
        units = [U("XZ", "nmos", 0.3, 4.0, s["Z"], "NS", s["S"]) for _ in range(9)] if "Z" in s else []
        if k == len(SL) - 1:
            units += [U("XNSD", "nmos", 0.3, 4.0, "VSSA", "NS", "NS") for _ in range(2)]
        if units:
            segs.append((s["x"], units, "NS", LOCAL))
    _, tap_hi, _ = seg_row(d, segs, y0, above, below, "VSSA", tap_below=False)
    # PMOS rows in one n-well, 1 um clear of the substrate tap. Row P2: each node's feed (0.3u/7.2u from IB)
    # and transmission gate's PMOS (X -> S, gate SB); the copy stacks' feeds (0.3u/1.2u) in the G slices
    well_lo = um(tap_hi + TAP_H + 1.0)
    # (X below, towards the NMOS rows). IB, SB and S with a VDDA shield line between each two: SB swings
    # rail to rail when SETTLE falls and S moves then too; with IB beside SB (12.3 fF along the row) the
    # charge SETTLE's fall put on IB_DET read as a 5 % step of its 100 ns mean on the startup bench
    # (5.36 us for the bias at tt, 1.70 us with the schematic detector)
    above = ["IB", None, "SB", None, slot("S")]
    below = [slot("X"), slot("U")]
    y0 = next_y0(well_lo + 0.4, below)
    segs = []
    for s in SL:
        units = [U("XF", "pmos", 0.3, 7.2, s["X"], "IB", "VDDA"),
                 U("XV", "pmos", 0.5, 0.13, s["X"], "SB", s["S"])]
        if "R" in s:
            units.append(U("XFU", "pmos", 0.3, 1.2, s["U"], "IB", "VDDA"))
        segs.append((s["x"], units, None, LOCAL))
    _, tap_hi, _ = seg_row(d, segs, y0, above, below, "VDDA", taps_x=(x0 - 0.3, x_row + 0.3), shield="VDDA")
    # the replica's nodes' band over it, under row P1
    for k, net in enumerate(BAND2):
        y_band[net] = um(tap_hi + TAP_H + 0.6 + TRACK * k)
    tap_hi = um(y_band[BAND2[-1]] + 0.6)
    # row P1: the IB mirror under one poly band (XMPJ, the top source's 7 units about XMP0, G1's feed, a dummy
    # at each end), then the switches and inverters' PMOS, the sink line's feed and switch, the followers'
    # drain switch
    above = ["VTOP", "BG", "G1", "IB", "ENB", "EN", "SB", "SETTLE", "NSA", "NS", "BGA", "YD"]
    below = ["BGA", "NSA"]
    y0 = next_y0(tap_hi, below)
    mirror = {"T": U("XMPT", "pmos", 1.0, 2.0, "VDDA", "IB", "VTOP"),
              "P": U("XMP0", "pmos", 1.0, 2.0, "VDDA", "IB", "IB"),
              "J": U("XMPJ", "pmos", 1.0, 2.0, "BGA", "IB", "BG"),
              "F": U("XFG1", "pmos", 1.0, 2.0, "VDDA", "IB", "G1"),
              "D": U("dummy", "pmos", 1.0, 2.0, "VDDA", "VDDA", "VDDA", tie="both")}
    logic = [U("XMIP", "pmos", 0.5, 0.13, "VDDA", "EN", "ENB"),
             U("XMPOFF", "pmos", 0.5, 0.13, "VDDA", "EN", "IB"),
             U("XSIP", "pmos", 0.3, 0.5, "VDDA", "SETTLE", "SB"),
             U("XNSF", "pmos", 0.3, 0.6, "VDDA", "IB", "NSA"),
             U("XNSS", "pmos", 0.5, 0.13, "NSA", "SB", "NS"),
             U("XMPJS", "pmos", 0.5, 0.13, "VDDA", "SB", "BGA"),
             U("XYE", "pmos", 2.0, 0.13, "VDDA", "ENB", "YD")]
    band = [mirror[ch] for ch in "DJTTTPTTTTFD"]
    x_logic = um(x0 + 0.6 + len(band) * (1.0 + SHARED_GAP) + 2.0)
    p1, tap_hi, _ = seg_row(d, [(x0, band, "IB", ()), (x_logic, logic, None, ())], y0, above, below,
                           "VDDA", taps_x=(x0 - 0.3, x_row + 0.3))
    nwell(d, x0 - 1.0, well_lo, x_row + 1.0, tap_hi + TAP_H + 0.4)
    # over the n-well, 1 um clear of it: row NX, G1's keep replica, 23 units under one G1 band (K1 -> G1, a
    # diode), its switch (VTOP -> K1, gate EN) and the start-up follower XBG1
    above = ["K1", "BG", "VDDA", "EN"]
    below = ["VTOP", "G1", "K1"]
    y0 = next_y0(um(tap_hi + TAP_H + 0.4 + 1.0), below)
    units = [U("XK1", "nmos", W_D, L_D, "K1", "G1", "G1") for _ in range(23)]
    units += [U("XKS1", "nmos", 0.3, 0.13, "VTOP", "EN", "K1"),
              U("XBG1", "nmos", W_D, L_D, "G1", "BG", "VDDA")]
    _, tap_hi, _ = seg_row(d, [(x0, units, "G1", ())], y0, above, below, "VSSA",
                           taps_x=(x0 - 0.3, x_row + 0.3))
    # row NV: the VREF diode, ENV sink (6) and booster comparator (2) under one VREF band with a dummy at each
    # end, then the clamps, the EN and SETTLE inverters' NMOS, the sink line's reset and XMBC
    above = ["ENV", "BG", "CL", "ENB", "EN", "SETTLE", "SB", "NS"]
    below = ["CL"]
    y0 = next_y0(tap_hi, below)
    sink = {"R": U("XMR", "nmos", 2.0, 2.0, "VSSA", "VREF", "VREF"),
            "S": U("XMS", "nmos", 2.0, 2.0, "VSSA", "VREF", "ENV"),
            "B": U("XMNB", "nmos", 2.0, 2.0, "VSSA", "VREF", "BG"),
            "D": U("dummy", "nmos", 2.0, 2.0, "VSSA", "VSSA", "VSSA", tie="both")}
    band = [sink[ch] for ch in "DBSSSRSSSBD"]
    logic = [U("XMBC", "nmos", 0.15, 2.0, "VSSA", "ENB", "BG"),
             U("XMCL", "nmos", 0.15, 3.75, "CL", "ENV", "ENV", tie="top"),
             U("XMCM", "nmos", 0.15, 3.75, "VSSA", "ENV", "CL"),
             U("XMCE", "nmos", 0.5, 0.5, "VSSA", "ENB", "ENV"),
             U("XMIN", "nmos", 0.5, 0.13, "VSSA", "EN", "ENB"),
             U("XSIN", "nmos", 0.15, 0.5, "VSSA", "SETTLE", "SB"),
             U("XNSO", "nmos", 0.3, 0.13, "VSSA", "SB", "NS")]
    _, tap_hi, _ = seg_row(d, [(x0, band + logic, "VREF", ())], y0, above, below, "VSSA", tap_below=False,
                           taps_x=(x0 - 0.3, x_row + 0.3))
    y_rows_top = um(tap_hi + TAP_H + 0.4)

    # risers of the slices' nodes: each node's lines (from the rows' tracks) run on to its riser in its own
    # slice (U, P and S: in the G slice of their level's pair); A1, G2, A2 and G4 rise from the junctions
    pair = {0: 1, 1: 1, 2: 2, 3: 2, 4: 4, 5: 4}
    lines = {}
    for net, y, xa, xb, local in d.tracks:
        if net in LOCAL:
            k = min(len(SL) - 1, int((xa - x0) / SW))
            if net in slot("U") + slot("P") + slot("S"):
                k = pair[k]
            lines.setdefault((net, k), []).append((y, xa, xb))

    def free_x(k):
        """A riser's x in slice k, 0.69 clear of the risers already placed, 1.3 of the carrier-driven ones'."""
        for n in range(40):
            x = um(SL[k]["x"] + 0.6 + 0.7 * n)
            if x > SL[k]["x"] + SW - 0.9:
                break
            if all(abs(x - xo) >= (1.3 if ko[0] in ("A1", "G2", "A2", "G4") else 0.69) for ko, xo in rx.items()):
                return x
        raise ValueError(f"no riser room in slice {SL[k]['X']}")

    for key in sorted(lines, key=lambda kk: (kk[1], kk[0])):
        if key not in rx:
            rx[key] = free_x(key[1])
    for key, lst in lines.items():
        net, x = key[0], rx[key]
        for y, xa, xb in lst:
            d.hwire(M2, min(xa, x) - 0.25, max(xb, x) + 0.25, y)
            d.via(2, x, y)
            reach(key, y)
        if net in y_band:
            d.via(2, x, y_band[net])
            reach(key, y_band[net])
            band_x[net] = max(band_x[net], x)
    for net in ("ENV", "V1", "G3"):
        d.via(2, rx[(net, "chain")], y_band[net])
    for net in BAND + BAND2:
        d.line(net, M2, y_band[net], x_exit, band_x[net] + 0.25)

    # MIMs. Row A: XCG2 | XCC1 over XCC2 | XCG4 | XCTUNE
    y_a = um(y_rf + 0.31 + M5_WIDE + 0.6)
    cg2 = mim(d, 18.26, 2.0, y_a)
    # TopMetal1 plates 1.64 apart at least (TM1.b); XCC1's and XCC2's plates reach nearly to their MIMs' sides
    cc1 = Cap(d, CC_W, CC_L)
    cc1.place(um(max(cg2.right + 1.1, cg2.plate.right + 1.7 - cc1.inset_x)), um(y_a + 18.26 - CC_L))
    cc2 = mim(d, CC_W, um(cc1.left + 0.7), y_a, l=CC_L)
    cg4 = Cap(d, 18.26)
    cg4.place(um(max(cc2.right + 1.1, cc2.plate.right + 1.7 - cg4.inset_x)), y_a)
    ct = mim(d, CT_SIDE, um(cg4.right + 1.8), y_a)
    assert cc1.bottom - cc2.top >= 1.79
    # the Metal5 bottom plates: XCG2's and XCC1's (A1), XCC2's and XCG4's (A2), joined over the gaps that
    # the TopMetal1 spacing leaves between their margins
    d.box(M5, cg2.metal5.right - 0.1, cc1.metal5.bottom, cc1.metal5.left + 0.1, cc1.metal5.top)
    d.box(M5, cc2.metal5.right - 0.1, cc2.metal5.bottom, cg4.metal5.left + 0.1, cc2.metal5.top)
    # RFIN: XCC1's and XCC2's plates joined, XCC2's down to the limiter's RFIN strip; XCTUNE, right of the
    # limiter's end, down to Metal3 and along it to a stack on the strip's right end
    d.box(TM1, cc1.plate.left + 0.1, cc2.plate.top - 1.0, cc2.plate.right - 0.1, cc1.plate.bottom + 1.0)
    x_tv = um(cc2.left + 4.0)
    top_via(d, x_tv, y_rf, x_tv + 0.8, 1)
    d.box(TM1, x_tv - 0.82, y_rf, x_tv + 0.82, y_a + 1.0)
    # (the tab inside XCTUNE's plate, whose inset the PCell sets by its size: 0.5 um at 17.38 um)
    x_tt, x_s = um(max(ct.left + 1.2, ct.plate.left + 0.9)), um(x_lim + W_L - 0.6)
    top_via(d, x_tt, y_rf, x_tt + 0.8, 3)
    d.box(TM1, x_tt - 0.82, y_rf, x_tt + 0.82, ct.plate.bottom + 1.0)
    d.stack(x_s, y_rf, 1, 3)
    d.hwire(M3, x_s - 0.25, x_tt + 0.8 + 0.25, y_rf)
    # XCTUNE's bottom plate to the tap under the junctions
    for k in range(4):
        d.stack(um(ct.left + 3.0 + 2.0 * k), um(y_div + 0.18), 1, 5)
    # A1 and A2: their risers up to the plates
    # (A2's under XCC2, the lower of the two, clear of XCC1's plate, which is A1)
    for key, y in ((("A1", 1), spans[("A1", 1)][1]), (("A2", 2), cc2.bottom + 4.0)):
        assert spans[key][0] <= y <= spans[key][1]
        d.stack(rx[key], um(y), 3, 5)
    # G2's and G4's top plates: a TopMetal1 tab up from the plate to a TopVia1 over the row's Metal5, its riser
    y_isl = um(cg2.metal5.top + M5_WIDE + 0.31)
    for key, c, xt in ((("G2", 1), cg2, um(rx[("G2", 1)] - 0.6)), (("G4", 2), cg4, um(cg4.plate.left + 1.0))):
        top_via(d, xt, y_isl, rx[key], 3)
        d.box(TM1, xt - 0.82, c.plate.top - 1.0, xt + 0.82, y_isl)
        reach(key, y_isl)

    # Rows B and C, each MIM 0.7 higher than its left neighbour so that each one's Metal4 lines to the trunks
    # pass the others' vias: a bottom plate by a Via4 inside it, a top plate by a tab up to a TopVia1 over the
    # gap above its row
    def mim_row(specs, y, gap=2.2):
        x = 2.0
        placed = []
        y_top = 0.0
        for k, (side, top_net, bot_net) in enumerate(specs):
            c = mim(d, side, x, um(y + 0.7 * k))
            yb4 = um(c.bottom + 0.5)
            d.stack(um(c.left + 0.5), yb4, 4, 5)
            d.line(bot_net, M4, yb4, x0, um(c.left + 0.75))
            yt = um(max(c.metal5.top + M5_WIDE + 0.31, y_top + 0.7))
            y_top = yt
            xt = um(c.right - 2.0)
            top_via(d, xt, yt, um(xt - 0.8), 4)
            d.box(TM1, xt - 0.82, c.plate.top - 1.0, xt + 0.82, yt)
            d.line(top_net, M4, yt, x0, um(xt - 0.55))
            placed.append(c)
            x = um(c.right + gap)
        return placed

    y_b = um(y_isl + 0.82 + 1.64 - 0.31 + 0.1)
    row_b = mim_row([(18.64, "H2", "R1"), (18.26, "G3", "V1"), (18.64, "H3", "R2"), (6.0, "V1", "VSSA")], y_b)
    y_c = um(max(c.metal5.top for c in row_b) + M5_WIDE + 0.62 + 0.82 + 1.64 - 0.31 + 0.1)
    mim_row([(18.64, "H4", "R3"), (14.1, "G1", "VTOP"), (28.0, "VTOP", "VSSA"), (12.0, "IB", "ENB")], y_c)

    # the risers
    for key, (lo, hi) in spans.items():
        mid = (lo + hi) / 2
        lo, hi = min(lo - 0.145, mid - 0.3), max(hi + 0.145, mid + 0.3)    # M3.d: 0.144 um2 at least
        d.vwire(M3, rx[key], lo, hi, 0.2 if key[0] in ("A1", "G2", "A2", "G4") else WIRE)   # the least width there
    for key in (("A1", 1), ("A2", 2), ("G2", 1), ("G4", 2)):
        d.label(M3, key[0], rx[key], spans[key][0] + 0.5)

    d.trunks(ORDER, x0 - 0.6, ports=["ENV", "IB", "VDDA", "VSSA", "EN", "SETTLE"])
    for net in ("VTOP", "VREF", "V1", "R1", "R2", "R3", "G1", "G3", "H2", "H3", "H4"):
        ys = [y for _, y, *_ in d.lines[net]]
        d.label(M3, net, d.trunk_x[net], (min(ys) + max(ys)) / 2)
    d.write(os.path.join("build", "gds", "nunok_detector.gds"))
    return d


def picture(name):
    """doc/layout_NAME.png from the written GDS, in the kit's layer colours."""
    tech = next(p for p in os.environ.get("KLAYOUT_PATH", "").split(":") if os.path.isfile(os.path.join(p, "tech", "sg13g2.lyp")))
    view = pya.LayoutView()
    view.load_layout(os.path.join("build", "gds", f"{name}.gds"))
    view.load_layer_props(os.path.join(tech, "tech", "sg13g2.lyp"))
    view.max_hier()
    shown = {1, 5, 6, 8, 10, 14, 19, 29, 30, 31, 36, 49, 50, 66, 67, 125, 126, 128}
    it = view.begin_layers()
    while not it.at_end():
        props = it.current()
        props.visible = props.source_layer in shown and props.source_datatype in (0, 25)
        view.set_layer_properties(it, props)
        it.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    view.save_image(os.path.join("doc", f"layout_{name}.png"), 900, 900)


def main():
    only = globals().get("only")
    cells = {"nunok_preamp": preamp, "nunok_threshold": threshold, "nunok_detector": detector}
    for name, draw in cells.items():
        if only and name != only:
            continue
        draw()
        if globals().get("png", "1") != "0":
            picture(name)


main()
