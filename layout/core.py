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

    def line(self, net, layer, y, x1, x2):
        self.lines.setdefault(net, []).append((layer, y, min(x1, x2), max(x1, x2)))

    def trunks(self, order, x_right, ports=()):
        """Metal3 trunks left of x_right, one a net in order (None: a free slot); every collected line runs
        left to its trunk."""
        for n, net in enumerate(order):
            if net:
                self.trunk_x[net] = um(x_right - 0.6 - TRACK * (len(order) - 1 - n))
        for net, lines in self.lines.items():
            x = self.trunk_x[net]
            ys = []
            for layer, y, x1, x2 in lines:
                level = METALS.index(layer) + 1
                w = 0.3 if layer == M1 else WIRE
                self.hwire(layer, x - 0.25, x2, y, w)
                self.stack(x, y, level, 3)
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
    tap_below = "given": the strip below is a neighbouring row's, drawn already.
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
        d.box(M1, band_pad.left, band_pad.bottom, band_pad.right, band_pad.top)
        gy = gate_lines[shared]
        d.via(1, um(band_pad.center().x), gy)
    last = devs[-1]
    x_end = last.pad.right if last.pad else last.act.right + 0.18
    act_top = act_top or max(m.act.top for m in devs)
    up = {net: um(act_top + 0.6 + TRACK * k) for k, net in enumerate(above) if net}
    if strip_line:
        up[strip_line[0]] = um(strip_line[1])
    down = {net: um(y0 - 0.6 - TRACK * k) for k, net in enumerate(below) if net}
    tap_lo = um(y0 - TAP_GAP - TAP_H - TRACK * len(below))
    if tap_above and tap_hi is None:
        tap_hi = um(act_top + 0.6 + TRACK * len(above) + 0.1)
    tap_x1 = x0 - 0.3 if tap_left is None else tap_left
    if tap_below and tap_below != "given":
        tap(d, kind, tap_x1, x_end + 0.3, tap_lo, well_net, tap_line)
    if tap_above:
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
    W_CL, L_CL = 0.15, 0.5       # XMCT, XMCU: the EN-low clamp stack on THR
    ABOVE = ["ENB", "CT", "ENV", "EN", "SETTLE"]   # Metal2 tracks over the MOS rows
    # SETTLE reaches XMSW's gate by Metal3 right of it, clear of its ENV and THR stubs: a Metal1 stub
    # beside XMSW's ENV stub (1 fF) dipped ENV by 8 mV when SETTLE fell, and a Metal2 line level with
    # its gate coupled 0.6 fF into THR; either left THR about 1 mV off ENV's rest 100 ns later
    # (0.0 to -0.5 mV on the schematic)

    # EN inverter's PMOS in its own n-well, then the NMOS: inverter, clamp stack, SETTLE switch
    y0 = 0.0
    pmos_units = [Unit("XMIP", "pmos", W_INV, L_INV, "VDDA", "EN", "ENB")]
    _, p_end, _, act_top = mos_row(d, pmos_units, 0.0, y0, "VDDA", {}, ABOVE, [None], tap_above=False)
    nwell(d, -0.7, y0 - TAP_GAP - TAP_H - TRACK - 0.4, p_end + 0.7, act_top + 0.4)
    nmos_units = [Unit("XMIN", "nmos", W_INV, L_INV, "VSSA", "EN", "ENB"),
                  Unit("XMCU", "nmos", W_CL, L_CL, "VSSA", "ENB", "CT"),
                  Unit("XMCT", "nmos", W_CL, L_CL, "THR", "ENB", "CT"),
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

    d.trunks(["VDDA", "EN", "SETTLE", "ENB", "CT", "IB", "SIG", "ENV", None, "THR", "VSSA"], -0.6,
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
    """A square cap_cmim as its PCell draws it, measured from the variant's own shapes: inset, how far its
    TopMetal1 top plate's edge lies inside its MIM's (negative: beyond it); margin, how far its Metal5 bottom
    plate reaches beyond its MIM. place(x, y) puts the MIM's lower left at (x, y); then box (the MIM), plate
    (TopMetal1) and metal5 are the placed shapes' boxes, and left, right, bottom, top the MIM's edges."""

    def __init__(self, d, side):
        self.d, self.side = d, side
        self.cell = d.variant("cmim", w=f"{side:g}u", l=f"{side:g}u")
        own = Shapes(d.ly, self.cell, pya.DTrans())
        self.mim0, plate, metal5 = own.bbox(MIM), own.bbox(TM1), own.bbox(M5)
        self.inset = um(plate.left - self.mim0.left)
        self.margin = um(self.mim0.left - metal5.left)
        # the drawing below assumes a square PCell: the same inset and margin on every side
        assert abs(plate.top - self.mim0.top + self.inset) < 0.003 and abs(metal5.top - self.mim0.top - self.margin) < 0.003

    def place(self, x, y):
        shapes = self.d.place(self.cell, pya.DTrans(pya.DVector(x - self.mim0.left, y - self.mim0.bottom)))
        self.box, self.plate, self.metal5 = shapes.bbox(MIM), shapes.bbox(TM1), shapes.bbox(M5)
        self.left, self.right, self.bottom, self.top = self.box.left, self.box.right, self.box.bottom, self.box.top
        return self


def mim(d, side, x, y):
    """A square cap_cmim placed with its MIM's lower left at (x, y); returns its Cap."""
    return Cap(d, side).place(x, y)


def top_via(d, x, y, stack_x, low):
    """A TopVia1 at (x, y) under a 1.64 um TopMetal1 pad, on a Metal5 island that reaches vias down to metal
    index low at (stack_x, y): where a cap_cmim's top plate, by a TopMetal1 tab to this pad, meets the wiring."""
    d.box(TV1, x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    d.box(TM1, x - 0.82, y - 0.82, x + 0.82, y + 0.82)
    d.box(M5, min(x - 0.31, stack_x - 0.25), y - 0.31, max(x + 0.31, stack_x + 0.25), y + 0.31)
    d.stack(stack_x, y, low, 5)


def junctions(d, x0, y0, n, w, l):
    """n columns of four turned w/l NMOS, each stacked on its neighbour's diffusion (the upper strip of
    one is the lower strip of the next) with its gate on its lower strip: four junctions in series, from
    the bottom strip to the top. The five strips run on as Metal1 bars through the columns' gaps, past the
    gate pads (0.23 clear). Returns the columns (lists of Mos, bottom first) and the five strips' centre y."""
    cols = []
    for c in range(n):
        x = x0 + c * (w + GAP)
        col = []
        for k in range(4):
            y = y0 if not col else y0 + k * (col[0].d.bottom - col[0].s.bottom)
            m = Mos(d, "nmos", w, l, x, y)
            m.pad = gate_pad(d, m, "bot")
            col.append(m)
        cols.append(col)
    first = cols[0]
    strips = [first[0].s] + [m.d for m in first]
    for strip in strips:
        d.box(M1, first[0].act.left, strip.bottom, cols[-1][0].act.right, strip.top)
    return cols, [um((s.bottom + s.top) / 2) for s in strips]


def detector():
    d = Drawing("nunok_detector")
    # Sizes from cells/nunok_detector.spice (um), one finger a unit:
    W_D, L_D = 2.0, 0.5                          # XD1..XD4 (7 units each), XR1..XR4
    W_L, L_L = 40.0, 0.13                        # XML1, XML2: one finger each
    W_J, L_J = 1.0, 4.0                          # XMR, XMS (6 units), XMNB (2 units)
    W_T, L_T = 1.0, 2.0                          # XMP0, XMPT (8 units), XMPJ
    C_TUNE, C_C, C_H, C_TOP = 18.0, 8.2, 6.0, 23.0   # sides of the square cap_cmim XCTUNE, XCC1/2, XCH1, XCTOP
    # Floor plan, left to right over the bottom: the Metal3 trunks, the replica column, and the RF region in
    # a substrate tap ring: the limiter along its bottom under a tap strip; over that the main chain's 7
    # columns (VTOP, A1, V1, A2, ENV from the bottom strip up) under XCC1 and XCC2, then XCH1 and XCTUNE.
    # XCC1's and XCC2's Metal5 bottom plates (A1, A2) come down by one via stack each onto a gate pad of
    # A1 or A2, so A1 and A2 are a shared diffusion and a Metal1 bar each under their own plate: the least
    # capacitance to ground there is (each fF at A1 or A2 costs step). V1 reaches XCH1's top plate at the
    # chain's right end; ENV and VTOP leave at its left end on Metal2, over the ring, the replica's strips
    # and on to their trunks. The RFIN plates are joined by a TopMetal1 bridge over XCH1 (TopMetal1 space
    # 1.64 from XCH1's plate). Over the ring: the NMOS rows (VREF mirror and ENV sink; EN, clamp and
    # booster-comparator devices), the PMOS rows (IB mirror, booster) and XCTOP, whose bottom plate
    # shares XCTUNE's Metal5 (VSSA).
    ORDER = ["ENV", "VSSA", "VREF", "VTOP", "VDDA", "ENB", "IB", "H", "EN"]   # ENV not beside VREF
    x0 = 0.0                                     # the replica's and the core rows' start, right of the trunks

    # replica: one column VTOP | XR1 | R1 | XR2 | R2 | XR3 | R3 | XR4 | VREF, the main chain's unit
    y_ring = 0.0
    x_rl = x0 + 3.1                              # the ring's left wall, past the replica's gate pads
    # the tap strip over the limiter, whose two fingers stand 2 L + 1.06 tall on their shared diffusion
    y_div = um(y_ring + TAP_H + TAP_GAP + 2 * L_L + 1.06 + TAP_GAP)
    yb = um(y_div + TAP_H + TAP_GAP)             # the chains' bottom
    rep, rsy = junctions(d, x0 + 0.3, yb, 1, W_D, L_D)

    # limiter: XML1 (VSSA | gate RFIN | RFIN) under XML2 (RFIN | gate VSSA | VSSA) on one RFIN diffusion
    x_lim, y_lim = x_rl + 1.4, y_ring + TAP_H + TAP_GAP
    ml1 = Mos(d, "nmos", W_L, L_L, x_lim, y_lim)
    ml2 = Mos(d, "nmos", W_L, L_L, x_lim, y_lim + ml1.d.bottom - ml1.s.bottom)
    gate_pad(d, ml1, "top")                      # RFIN, contacted at the right end
    gate_pad(d, ml2, "top", left=True)           # VSSA, contacted at the left end
    assert abs(ml2.act.top + TAP_GAP - y_div) < 0.01
    y_rf = um((ml1.d.bottom + ml1.d.top) / 2)    # RFIN's strip
    d.stack(x_lim + 0.3, y_rf, 1, 3)             # RFIN's label, at the strip's left end
    d.box(M3, x_lim + 0.05, y_rf - 0.3, x_lim + 0.55, y_rf + 0.3)
    d.label(M3, "RFIN", x_lim + 0.3, y_rf)

    # main chain: 7 columns VTOP | XD1 | A1 | XD2 | V1 | XD3 | A2 | XD4 | ENV
    cols, sy = junctions(d, x_rl + 1.0, yb, 7, W_D, L_D)
    y_vtop, y_a1, y_v1, y_a2, y_env = sy
    right = cols[-1][0].act.right
    x_v1 = um(right + 0.9)                       # V1's via stack, past the last column's gate pads
    xt = um(x_v1 + 0.8)                          # its TopVia1
    d.box(M1, right, y_v1 - 0.08, x_v1 + 0.145, y_v1 + 0.08)
    top_via(d, xt, y_v1, x_v1, 1)
    # XCC2: RFIN / A2, its top plate 1.7 clear of V1's TopMetal1 pad (1.64 the least); XCC1: RFIN / A1, the
    # two Metal5 bottom plates 0.3 apart
    cc2 = Cap(d, C_C)
    cc2.place(um(xt - 0.82 - 1.7 + cc2.inset - C_C), yb - 0.3)
    cc1 = mim(d, C_C, um(cc2.metal5.left - 0.3 - cc2.margin - C_C), yb - 0.3)
    # A1's and A2's plates down onto a gate pad of A1 (XD2, column 2) and of A2 (XD4, column 5)
    for col, k in ((cols[1], 1), (cols[4], 3)):
        pad = col[k].pad
        d.stack(um(pad.center().x), um(pad.bottom + 0.335), 1, 5)
    ch = Cap(d, C_H)                             # XCH1: V1 / VSSA, its plate reaching V1's pad and its
    ch.place(um(xt + 0.31 + 0.29 + ch.margin), yb - 1.5)   # bottom plate 0.29 clear of V1's Metal5 island
    d.box(TM1, xt, y_v1 - 0.82, ch.left + 1.0, y_v1 + 0.82)
    # XCTUNE (RFIN / VSSA), its top plate down to the limiter's RFIN strip by a TopMetal1 tab
    # its top plate 1.76 clear of XCH1's (1.64 the least), its bottom plate 0.22 clear of RFIN's Metal5 island
    ct = Cap(d, C_TUNE)
    ct.place(um(ch.plate.right + 1.76 - ct.inset), um(y_rf + 0.31 + 0.22 + ct.margin))
    x_tv = ct.left + 7.0
    top_via(d, x_tv, y_rf, x_tv + 0.8, 1)
    d.box(TM1, x_tv - 0.82, y_rf, x_tv + 0.82, ct.bottom + 1.0)
    # RFIN's plates joined over XCH1 (1.64 clear of its plate) and between XCC1 and XCC2
    d.box(TM1, cc1.left + 1.0, cc1.plate.top - 1.7, ct.left + 1.0, cc1.plate.top)

    # the ring and the strip over the limiter; XCTUNE's and XCH1's bottom plates (Metal5) to that strip
    x_rw = um(max(ct.right + 0.3, ml1.act.right + 0.48 + 0.8))
    y_top = um(ct.top + 0.3)
    for y in (y_ring, y_div, y_top):
        tap(d, "p", x_rl, x_rw + TAP_H, y)
    for x in (x_rl, x_rw):
        tap_v(d, x, y_ring + TAP_H, y_div)
        tap_v(d, x, y_div + TAP_H, y_top)
    for k in range(11):                          # the limiter's sources to the taps below and above it
        x = um(x_lim + 0.6 + k * 3.85)
        d.box(M1, x - 0.15, y_ring + 0.31, x + 0.15, ml1.s.top)
        d.box(M1, x - 0.15, ml2.d.bottom, x + 0.15, y_div + 0.05)
        if ch.left <= x <= ct.right - 0.5:      # under XCH1's and XCTUNE's Metal5: a stack to it
            d.stack(x, y_div + 0.18, 1, 5)
    d.box(M1, x_rl, ml1.s.bottom, ml1.act.left + 0.1, ml1.s.top)   # and to the left wall
    d.box(M1, x_rl, ml2.d.bottom, ml2.act.left + 0.1, ml2.d.top)
    d.line("VSSA", M1, y_ring + 0.18, x_rl, x_rl + 0.3)

    # VTOP and ENV leave the chain's left end on Metal2, over the ring wall and the replica's strips:
    # VTOP joins the replica's bottom strip; VREF comes up from the replica's top strip, over ENV's line and
    # a free track beside it
    first = cols[0][0]
    for net, y in (("VTOP", y_vtop), ("ENV", y_env)):
        d.via(1, first.cx, y)
        d.line(net, M2, y, x0, first.cx + 0.25)
    rx = rep[0][0].cx
    d.via(1, rx, y_vtop)
    y_vref = um(y_env + 2 * TRACK)
    d.box(M1, rx - 0.15, rsy[4], rx + 0.15, y_vref + 0.145)
    d.via(1, rx, y_vref)
    d.line("VREF", M2, y_vref, x0, rx + 0.25)

    # NMOS rows over the ring: the VREF mirror and ENV sink under one poly band, whose lower tap is the
    # ring's top wall; left of it, level with its top, the EN, clamp and booster-comparator devices in a short
    # row of their own, so that their stubs to the tracks stay short. BG feeds the BG -> H inverter, whose
    # gain multiplies any BG-H capacitance, and MPJ's 25 nA charges it at start-up: with 13 fF of wiring (a
    # trunk, tracks beside H and ENB, 4 um stubs in the tall row) ENV reached its rest 0.34 us later than on
    # the schematic at tt. BG now has free slots beside its tracks and no trunk: its lines run only between
    # its own devices, joined by one Metal3 riser (6 fF, 0.24 us later).
    above_n = ["ENV", None, "BG", None, "ENB", "H", "EN"]
    N_LOGIC = [Unit("XMCL", "nmos", 0.5, 1.0, "VREF", "ENV", "ENV", tie="top"),
               Unit("XMCE", "nmos", 0.5, 0.5, "VSSA", "ENB", "ENV"),
               Unit("XMIN", "nmos", 0.5, 0.13, "VSSA", "EN", "ENB"),
               Unit("XMBC", "nmos", 0.15, 2.0, "VSSA", "ENB", "BG"),
               Unit("XBIN", "nmos", 0.3, 1.0, "VSSA", "BG", "H")]
    # XMR in the middle of XMS, XMNB at the band's start (BG's line stays short), a dummy at each end
    sink = {"R": Unit("XMR", "nmos", W_J, L_J, "VSSA", "VREF", "VREF"),
            "S": Unit("XMS", "nmos", W_J, L_J, "VSSA", "VREF", "ENV"),
            "B": Unit("XMNB", "nmos", W_J, L_J, "VSSA", "VREF", "BG"),
            "D": Unit("dummy", "nmos", W_J, L_J, "VSSA", "VSSA", "VSSA", tie="both")}
    y0n = um(y_top + TAP_H + TAP_GAP)
    j_h, j_g, _ = mos_frame(d, "nmos", W_J, L_J)   # the PCell's Activ height and gate middle (L + 0.68, L / 2 + 0.34)
    act_top_n = um(y0n + j_h)
    tap_hi_n = um(act_top_n + 0.6 + TRACK * len(above_n) + 0.1)
    # the tallest Activ level with the band's: XMBC's (0.15 um wide, its PCell's Activ is L + 0.74)
    y_logic = um(act_top_n - max(mos_frame(d, u.model, u.w, u.l)[0] for u in N_LOGIC))
    n_logic, l_end, _, _ = mos_row(d, N_LOGIC, x0, y_logic, "VSSA", {}, above_n, ["VREF"],
                                   act_top=act_top_n, tap_hi=tap_hi_n, local=("BG",))
    n_band, n_end, tap_hi, _ = mos_row(d, [sink[ch] for ch in "DBBSSSRSSSD"], l_end + 1.0, y0n, "VSSA",
                                       {"VREF": um(y0n + j_g)}, above_n, [], tap_below="given",
                                       shared="VREF", act_top=act_top_n, tap_hi=tap_hi_n, tap_left=l_end + 0.3,
                                       local=("BG",))
    assert n_band[0].act.left > x_rl              # the band's sources reach the ring's top wall
    # PMOS rows in one n-well: the IB mirror under one poly band; the EN and booster devices level with it
    P_LOGIC = [Unit("XMIP", "pmos", 0.5, 0.13, "VDDA", "EN", "ENB"),
               Unit("XMPOFF", "pmos", 0.5, 0.13, "VDDA", "EN", "IB"),
               Unit("XBIP", "pmos", 0.3, 1.0, "VDDA", "BG", "H"),
               Unit("XMPBST", "pmos", 1.0, 1.0, "VDDA", "H", "VTOP")]
    # XMP0 in the middle of XMPT, XMPJ at the band's start, a dummy at each end
    mirror = {"T": Unit("XMPT", "pmos", W_T, L_T, "VDDA", "IB", "VTOP"),
              "P": Unit("XMP0", "pmos", W_T, L_T, "VDDA", "IB", "IB"),
              "J": Unit("XMPJ", "pmos", W_T, L_T, "VDDA", "IB", "BG"),
              "D": Unit("dummy", "pmos", W_T, L_T, "VDDA", "VDDA", "VDDA", tie="both")}
    well_lo = um(tap_hi + TAP_H + 1.0)
    y0p = um(well_lo + 0.4 + TAP_H + TAP_GAP)
    above_p = ["VTOP", "IB", None, "BG", None, "ENB", "H", "EN"]
    t_h, t_g, _ = mos_frame(d, "pmos", W_T, L_T)
    act_top_p = um(y0p + t_h)
    tap_hi_p = um(act_top_p + 0.6 + TRACK * len(above_p) + 0.1)
    y_logic = um(act_top_p - max(mos_frame(d, u.model, u.w, u.l)[0] for u in P_LOGIC))
    p_logic, l_end, _, _ = mos_row(d, P_LOGIC, x0, y_logic, "VDDA", {}, above_p,
                                   act_top=act_top_p, tap_hi=tap_hi_p, local=("BG",))
    p_band, p_end, tap_hi, _ = mos_row(d, [mirror[ch] for ch in "DJTTTTPTTTTD"], l_end + 1.0, y0p, "VDDA",
                                       {"IB": um(y0p + t_g)}, above_p, shared="IB",
                                       act_top=act_top_p, tap_hi=tap_hi_p, tap_left=l_end + 0.3, local=("BG",))
    nwell(d, x0 - 0.7, well_lo, p_end + 0.7, tap_hi + TAP_H + 0.4)
    # BG: from XMBC's drain to the second XMNB over the NMOS rows, from XBIP's gate to XMPJ over the PMOS
    # rows, and a Metal3 riser at XMPJ between the two
    y_bg_n = um(act_top_n + 0.6 + TRACK * above_n.index("BG"))
    y_bg_p = um(act_top_p + 0.6 + TRACK * above_p.index("BG"))
    named = {m.unit.name: m for m in n_logic + n_band + p_logic + p_band if m.unit.name != "XMNB"}
    x_nb = max(m.cx for m in n_band if m.unit.name == "XMNB")
    x_pj = named["XMPJ"].cx
    d.hwire(M2, named["XMBC"].cx - 0.25, x_nb + 0.25, y_bg_n)
    d.hwire(M2, um(named["XBIP"].pad.center().x) - 0.25, x_pj + 0.25, y_bg_p)
    d.via(2, x_pj, y_bg_n)
    d.via(2, x_pj, y_bg_p)
    d.vwire(M3, x_pj, y_bg_n - 0.145, y_bg_p + 0.145)

    # XCTOP (VTOP / VSSA) right of the rows, over XCTUNE: its top plate to VTOP's track (carried on from
    # the PMOS rows), its bottom plate on XCTUNE's Metal5 (TopMetal1 plates 1.74 apart)
    y_vt = um(act_top_p + 0.6)
    x_c = um(max(n_end, p_end) + 3.5)
    cp = Cap(d, C_TOP)                           # its top plate 1.74 over XCTUNE's (1.64 the least)
    cp.place(x_c, um(ct.plate.top + 1.74 - cp.inset))
    d.box(M5, max(cp.metal5.left, ct.metal5.left), ct.top, min(cp.metal5.right, ct.metal5.right), cp.bottom)   # bottom plates joined
    top_via(d, x_c - 1.2, y_vt, x_c - 2.0, 2)
    d.box(TM1, x_c - 1.2, y_vt - 0.82, x_c + 1.0, y_vt + 0.82)
    d.hwire(M2, x0, x_c - 2.0 + 0.25, y_vt)

    d.trunks(ORDER, x0 - 0.6, ports=["ENV", "IB", "VDDA", "VSSA", "EN"])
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
