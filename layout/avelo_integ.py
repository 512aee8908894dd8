# avelo_integ layout: two avelo_gm and one avelo_cmfb on IHP SG13G2, drawn with the kit's PCells.
# Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/avelo_integ.py
import os
import pya

OUT = os.environ.get("AVELO_GDS", "build/layout/avelo_integ.gds")

ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001

# LAYERS (GDS layer, datatype)
ACTIV, POLY, CONT, NWELL, TGO = ly.layer(1, 0), ly.layer(5, 0), ly.layer(6, 0), ly.layer(31, 0), ly.layer(44, 0)
MET = {1: ly.layer(8, 0), 2: ly.layer(10, 0), 3: ly.layer(30, 0), 4: ly.layer(50, 0), 5: ly.layer(67, 0)}
PIN = {1: ly.layer(8, 2), 2: ly.layer(10, 2), 3: ly.layer(30, 2), 4: ly.layer(50, 2), 5: ly.layer(67, 2)}
TEXT = {3: ly.layer(30, 25)}                           # net names that are not ports
VIA = {1: ly.layer(19, 0), 2: ly.layer(29, 0), 3: ly.layer(49, 0), 4: ly.layer(66, 0)}
WIDTH = {1: 0.16, 2: 0.2, 3: 0.2, 4: 0.3, 5: 0.4}     # wire widths, um

# HELPERS
def box(cell, layer, x0, y0, x1, y1):
    cell.shapes(layer).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

def wire(cell, m, x0, y0, x1, y1, w=None):
    """straight wire on metal m from (x0, y0) to (x1, y1), half a width past each end"""
    h = (w or WIDTH[m]) / 2
    box(cell, MET[m], min(x0, x1) - h, min(y0, y1) - h, max(x0, x1) + h, max(y0, y1) + h)

def via(cell, x, y, m0, m1, mid=(0.74, 0.2)):
    """via stack from metal m0 up to metal m1 at (x, y): end landings 0.2 x 0.3, middle ones
    of size mid (0.144 um2 at least, Mn.d)"""
    for m in range(m0, m1):
        box(cell, VIA[m], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for m in range(m0, m1 + 1):
        hx, hy = (0.105 if m == 1 else 0.1), 0.15
        if m0 < m < m1:
            hx, hy = mid[0] / 2, mid[1] / 2
        box(cell, MET[m], x - hx, y - hy, x + hx, y + hy)

def label(cell, m, x, y, name):
    """port label on the pin layer of metal m"""
    box(cell, PIN[m], x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    cell.shapes(PIN[m]).insert(pya.DText(name, x, y))

_pcells = {}
def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in _pcells:
        _pcells[key] = ly.create_cell(name, "SG13_dev", params)
        assert _pcells[key], f"no PCell {name} in SG13_dev: set KLAYOUT_PATH to the kit's klayout folder"
    return _pcells[key]

class Dev:
    """one MOS PCell, Activ's lower left at (x, y), fingers along x, gate contacts above.
    nets: the net of each source/drain strip, left to right; the first net gets a metal2 bar
    low over the fingers, the second a bar high (bars swaps them). dummy: strips and gate
    shorted in metal1."""
    def __init__(self, cell, kind, w, l, ng, x, y, nets, gate, xc=0.0, bars=None, dummy=False):
        self.cell, self.w, self.l, self.ng, self.x, self.y, self.gate, self.xc = cell, w / ng, l, ng, x, y, gate, xc
        cell.insert(pya.DCellInstArray(pcell(kind, w=f"{w:g}u", l=f"{l:g}u", ng=str(ng)).cell_index(),
                                       pya.DTrans(pya.DVector(x, y))))
        pitch = l + 0.38
        self.strips = [x + 0.15 + i * pitch for i in range(ng + 1)]        # source/drain metal1 centres
        self.gates = [x + 0.34 + l / 2 + i * pitch for i in range(ng)]     # gate centres
        self.x1 = x + ng * pitch + 0.30                                    # Activ's right edge
        self.nets = nets
        # gate bar in poly above the fingers, one contact on each finger, a metal1 line over them
        yb = y + self.w + 0.18
        box(cell, POLY, x + 0.34, yb, self.x1 - 0.34, yb + 0.32)
        for g in self.gates:
            box(cell, CONT, g - 0.08, yb + 0.08, g + 0.08, yb + 0.24)
        self.yg = yb + 0.16
        box(cell, MET[1], x + 0.34, yb + 0.03, self.x1 - 0.34, yb + 0.29)
        if self.w < 1:
            self.ylo = self.yhi = y + self.w / 2
        else:
            self.ylo, self.yhi = y + 0.2, y + self.w - 0.2
        self.ybar = {}
        if dummy:
            box(cell, MET[1], self.strips[0] - 0.08, min(y + self.w, self.ylo + 0.15), self.strips[-1] + 0.08, yb + 0.29)
            xf = max(self.strips, key=lambda v: (abs(v - xc), -v))
            via(cell, xf, self.ylo, 1, 2)
            box(cell, MET[2], xf - 0.37, self.ylo - 0.1, xf + 0.37, self.ylo + 0.1)
            self.nets, self.ybar = [nets[0]] * len(nets), {nets[0]: self.ylo}
            return
        order = list(dict.fromkeys(nets))
        for k, n in enumerate(order):
            yb2 = (self.ylo, self.yhi)[k] if not bars else (self.ylo if bars[n] == "lo" else self.yhi)
            self.ybar[n] = yb2
            xs = [self.strips[i] for i, m in enumerate(nets) if m == n]
            for xv in xs:
                via(cell, xv, yb2, 1, 2)
            if len(xs) > 1:
                wire(cell, 2, xs[0], yb2, xs[-1], yb2)
            else:
                box(cell, MET[2], xs[0] - 0.37, yb2 - 0.1, xs[0] + 0.37, yb2 + 0.1)
    def pin(self, net, i=None):
        """(x, y) on metal2 of a strip net: its strip farthest from the centre, or strip i"""
        xs = [self.strips[k] for k, m in enumerate(self.nets) if m == net]
        xv = xs[i] if i is not None else max(xs, key=lambda v: (abs(v - self.xc), -v))
        return xv, self.ybar[net]
    def gpin(self, i=None):
        """(x, y) on metal2 over the gate line: the gate farthest from the centre, or gate i"""
        g = self.gates[i] if i is not None else max(self.gates, key=lambda v: abs(v - self.xc))
        via(self.cell, g, self.yg, 1, 2)
        box(self.cell, MET[2], g - 0.37, self.yg - 0.1, g + 0.37, self.yg + 0.1)
        return g, self.yg

def stub(cell, pt, y, top=None):
    """metal3 from a metal2 point up (or down) to a track at y, via2 at both ends; top: run on to it"""
    x, y0 = pt
    via(cell, x, y0, 2, 3)
    via(cell, x, y, 2, 3)
    wire(cell, 3, x, y0, x, top if top is not None else y)
    return x

def track(cell, y, xs):
    """metal2 track at y spanning the x list"""
    wire(cell, 2, min(xs), y, max(xs), y)

def column(cell, x, ys):
    """metal3 column at x joining metal2 tracks at the ys, a via2 on each"""
    for y in ys:
        via(cell, x, y, 2, 3)
    wire(cell, 3, x, min(ys), x, max(ys))

def tap(cell, kind, x, y, length):
    """ntap1 or ptap1, 1 um high (NBL.a), from (x, y) along x"""
    cell.insert(pya.DCellInstArray(pcell(kind, w=f"{length:g}u", l="1u").cell_index(), pya.DTrans(pya.DVector(x, y))))

def land(cell, x, y):
    """metal3 landing for a via3 from a lane above"""
    box(cell, MET[3], x - 0.1, y - 0.15, x + 0.1, y + 0.15)

# SLICE TILE: avelo_gm_slice, 22 devices, P half left and N half right, mirrored
# signal lanes: each differential pair side by side between two avss shield lanes, so both sides
# have the same neighbours, in a band just above the input pair where the tile has only mirrored
# metal below; the PMOS rows sit above the band
LANE_PITCH = 1.5
BAND = [round(14.0 + k * LANE_PITCH, 2) for k in range(10)]   # S xp xn S yp yn S zn zp S
RISE = round(BAND[-1] + 1.3 - 17.3, 2)                        # the PMOS rows' shift above the band
TW, TH = 43.0, round(31.6 + RISE, 2)
XC = TW / 2
Y_PTAP, Y_N1, Y_N2, Y_ISL = 0.4, 2.2, 6.9, 13.14
Y_P1, Y_P2, Y_NTAP = (round(y + RISE, 2) for y in (17.3, 25.1, 29.4))
def chan(yrow, w, n):
    """metal2 tracks of the channel above a row of height w"""
    return [yrow + w + 1.14 + 0.5 * k for k in range(n)]
C1, C2, C3, C4, C5 = chan(Y_N1, 1, 5), chan(Y_N2, 1, 8), chan(Y_ISL, 0.6, 5), chan(Y_P1, 2, 9), chan(Y_P2, 1, 4)
# the lanes of each port (A then B): p is xp of gm_a and yn of gm_b, n is yp of gm_a and xn of gm_b
SIGNAL_LANES = {"p": [BAND[1], BAND[5]], "n": [BAND[4], BAND[2]], "zn": [BAND[7]], "zp": [BAND[8]]}
# shield lanes fed from the risers: avss in the band; avdd around and between the two gm's PMOS
# gate lanes in C4, which must follow avdd
SHIELD_Y = [BAND[0], BAND[3], BAND[6], BAND[9]]
AVDD_SHIELD_Y = [C4[2], C4[5], C4[8]]
EN_B_Y = round(C4[8] + 0.6, 2)                    # en_b's lane above them, then slice 1's avss2
HALF = {-1: dict(f="fp", s="sp", z="zn", a="ap", i="p"), 1: dict(f="fn", s="sn", z="zp", a="an", i="n")}

def place(cell, kind, w, l, ng, inner, y, side, nets, gate, dummy, bars=None):
    """a device on one side of the centre line, its inner Activ edge at distance inner; nets outer to inner"""
    width = ng * (l + 0.38) + 0.30
    order = list(dict.fromkeys(nets))
    bars = bars or dict(zip(order, ("lo", "hi")))
    x = XC - inner - width if side < 0 else XC + inner
    return Dev(cell, kind, w, l, ng, x, y, nets if side < 0 else nets[::-1], gate, XC, bars, dummy)

def slice_tile(name, dummy=False, gm="a"):
    t = ly.create_cell(name)
    X = lambda dx: XC + dx
    ports = {}
    # WELLS AND TAPS
    box(t, TGO, 0, 0, TW, TH)
    box(t, NWELL, 0, Y_P1 - 0.62, TW, Y_NTAP + 1.62)              # avdd well
    box(t, NWELL, X(-6.0), Y_ISL - 0.62, X(6.0), Y_ISL + 1.62)    # input pair well, on cs
    tap(t, "ptap1", X(-20), Y_PTAP, 40)
    tap(t, "ntap1", X(-20), Y_NTAP, 40)
    tap(t, "ntap1", X(-0.6), Y_ISL, 1.2)
    # DEVICES (w, l, ng as in avelo_gm_slice)
    d = {}
    for s in (-1, 1):
        h = HALF[s]
        d["MF1", s] = place(t, "nmosHV", 1, 4, 1, 11.36, Y_N1, s, [h["s"], h["f"]], "vgn", dummy)
        d["MF2", s] = place(t, "nmosHV", 1, 4, 1, 5.88, Y_N1, s, [h["s"], h["f"]], "vgn", dummy)
        d["MCC", s] = place(t, "nmosHV", 1, 4, 1, 0.4, Y_N1, s, [h["s"], h["f"]], "vcm_ctl", dummy)
        d["MW", s] = place(t, "nmosHV", 3, 0.5, 3, 0.4, Y_N2, s, [h["s"], "avss", h["s"], "avss"], "en", dummy)
        d["MC", s] = place(t, "nmosHV", 1, 1, 1, 4.14, Y_N2, s, [h["z"], h["f"]], "vbnc", dummy)
        d["MI", s] = place(t, "pmosHV", 0.6, 3.6, 1, 1.1, Y_ISL, s, [h["f"], "cs"], h["i"], dummy)
        d["MS", s] = place(t, "pmosHV", 1, 16, 1, 0.4, Y_P2, s, [h["a"], "avdd"], "gs", dummy)
        d["MK", s] = place(t, "pmosHV", 1, 2, 1, 17.88, Y_P2, s, [h["z"], h["a"]], "vbpc", dummy,
                           bars={h["z"]: "hi", h["a"]: "lo"})
        # pair sources to the well tap, in metal1
        box(t, MET[1], d["MI", s].strips[1 if s < 0 else 0], Y_ISL + 0.1, X(s * 0.4), Y_ISL + 0.6)
    mt = Dev(t, "pmosHV", 18, 2, 9, X(-10.86), Y_P1, ["avdd", "cs"] * 5, "gt", XC, dummy=dummy)
    mgt = place(t, "pmosHV", 1, 0.5, 1, 13.64, Y_P1, -1, ["vpt", "gt"], "en_b", dummy)
    mgtu = place(t, "pmosHV", 1, 0.5, 1, 11.66, Y_P1, -1, ["gt", "avdd"], "en", dummy, bars={"gt": "hi", "avdd": "lo"})
    mgsu = place(t, "pmosHV", 1, 0.5, 1, 11.66, Y_P1, 1, ["gs", "avdd"], "en", dummy, bars={"gs": "hi", "avdd": "lo"})
    mgs = place(t, "pmosHV", 1, 0.5, 1, 13.64, Y_P1, 1, ["vps", "gs"], "en_b", dummy)
    mcsu = place(t, "pmosHV", 1, 0.5, 1, 16.6, Y_P1, 1, ["avdd", "cs"], "en", dummy, bars={"cs": "hi", "avdd": "lo"})
    if dummy:
        # DUMMY: every device shorted, to avss (NMOS) or avdd (PMOS and the pair's well)
        for (k, s), v in d.items():
            stub(t, v.pin(v.nets[0]), {"MF1": C1, "MF2": C1, "MCC": C1, "MW": C2, "MC": C2, "MI": C3}.get(k, C5)[0])
        for v in (mt, mgt, mgtu, mgsu, mgs, mcsu):
            stub(t, v.pin(v.nets[0]), C4[0])
        for y in (C1[0], C2[0], C3[0], C4[0], C5[0]):
            track(t, y, [X(-21), X(21)])
        via(t, X(0), Y_PTAP + 0.5, 1, 3)
        column(t, X(0), [C1[0], C2[0]])
        wire(t, 3, X(0), Y_PTAP + 0.5, X(0), C2[4])
        via(t, X(0), Y_ISL + 0.5, 1, 3)
        column(t, X(0), [Y_ISL + 0.5, C3[0]])
        column(t, X(-7), [C3[0], C4[0]])
        column(t, X(-5), [C4[0], C5[0]])
        via(t, X(-5), Y_NTAP + 0.5, 1, 3)
        wire(t, 3, X(-5), C5[0], X(-5), Y_NTAP + 0.5)
        return t, {"avss": [(X(0), C2[4])], "avdd": [(X(-5), C5[1])]}
    # WIRING, side by side
    xs = {k: [] for k in ("vgn", "vcm_ctl", "avss", "en", "vbnc", "avdd5", "gs5", "vbpc")}
    for s in (-1, 1):
        h = HALF[s]
        mf1, mf2, mcc, mw, mc, mi, ms, mk = (d[k, s] for k in ("MF1", "MF2", "MCC", "MW", "MC", "MI", "MS", "MK"))
        # C1: sinks' sources and drains, their gates
        track(t, C1[0], [stub(t, v.pin(h["s"]), C1[0]) for v in (mf1, mf2, mcc)] + [X(s * 7.6)])
        track(t, C1[1], [stub(t, v.pin(h["f"]), C1[1]) for v in (mf1, mf2, mcc)] + [X(s * 7)])
        xs["vgn"] += [stub(t, mf1.gpin(), C1[2], C1[4] if s < 0 else None), stub(t, mf2.gpin(), C1[2])]
        xs["vcm_ctl"].append(stub(t, mcc.gpin(), C1[4]))
        column(t, X(s * 7.6), [C1[0], C2[0]])                    # sp, sn
        column(t, X(s * 7), [C1[1], C2[1], C3[0]])               # fp, fn
        # C2: switch, cascode
        track(t, C2[0], [stub(t, mw.pin(h["s"]), C2[0]), X(s * 7.6)])
        track(t, C2[1], [stub(t, mc.pin(h["f"]), C2[1]), X(s * 7)])
        yz = C2[2]
        track(t, yz, [stub(t, mc.pin(h["z"]), yz), X(s * 16)])
        column(t, X(s * 16), [yz, C5[0]])                        # zn, zp
        land(t, X(s * 16), SIGNAL_LANES[h["z"]][0])
        xs["avss"].append(stub(t, mw.pin("avss"), C2[4]))
        xs["en"].append(stub(t, mw.gpin(), C2[5]))
        xs["vbnc"].append(stub(t, mc.gpin(), C2[7]))
        # C3: input pair
        track(t, C3[0], [stub(t, mi.pin(h["f"]), C3[0]), X(s * 7)])
        gx, gy = mi.gpin()
        ya, yb = SIGNAL_LANES[h["i"]]
        yl = ya if gm == "a" else yb                            # up to its own gm's lane only
        via(t, gx, gy, 2, 3)
        wire(t, 3, gx, gy, gx, yl)
        land(t, gx, yl)
        ports[h["i"]] = [(gx, ya), (gx, yb)]
        # C5: PMOS sources and cascodes
        wire(t, 2, mk.pin(h["a"])[0], mk.ylo, ms.pin(h["a"])[0], ms.ylo)
        track(t, C5[0], [stub(t, mk.pin(h["z"]), C5[0]), X(s * 16)])
        xs["avdd5"].append(stub(t, ms.pin("avdd"), C5[1]))
        xs["gs5"].append(stub(t, ms.gpin(), C5[2]))
        xs["vbpc"].append(stub(t, mk.gpin(), C5[3]))
        if s < 0:
            # the two gm's bias lanes on either side of a lane between them, so each has the same
            # neighbours: vgn A, vcm_ctl, vgn B here; avdd, vps A, vpt A, avdd, vpt B, vps B, avdd
            # in C4
            ports.update(vgn=[(xs["vgn"][0], C1[2]), (xs["vgn"][0], C1[4])], vcm_ctl=[(xs["vcm_ctl"][0], C1[3])],
                         vbnc=[(xs["vbnc"][0], C2[7])], vbpc=[(xs["vbpc"][0], C5[3])])
    track(t, C1[2], xs["vgn"])
    track(t, C1[4], xs["vcm_ctl"])
    track(t, C2[4], xs["avss"] + [X(0)])
    track(t, C2[5], xs["en"] + [X(-0.62)])
    track(t, C2[7], xs["vbnc"])
    track(t, C5[1], xs["avdd5"] + [X(-5)])
    track(t, C5[2], xs["gs5"] + [X(0)])
    track(t, C5[3], xs["vbpc"])
    # C4: tail and its switches
    x, y = mt.pin("avdd", 1)
    via(t, x, y, 2, 3)                                           # tail source: its one via
    via(t, x, C4[1], 2, 3)
    wire(t, 3, x, y, x, C4[1])
    wire(t, 2, mgt.pin("gt")[0], mgt.yhi, mgtu.pin("gt")[0], mgtu.yhi)
    wire(t, 2, mgs.pin("gs")[0], mgs.yhi, mgsu.pin("gs")[0], mgsu.yhi)
    track(t, C4[0], [stub(t, (X(-13.24), mgt.yhi), C4[0]), stub(t, mt.gpin(0), C4[0])])           # gt
    track(t, C4[0], [stub(t, (X(13.24), mgs.yhi), C4[0]), X(0)])                                 # gs
    track(t, C4[1], [x, stub(t, mgtu.pin("avdd"), C4[1]), stub(t, mgsu.pin("avdd"), C4[1]),
                     stub(t, mcsu.pin("avdd"), C4[1]), X(-5)])
    track(t, C4[2], [stub(t, mgtu.gpin(), C4[2]), stub(t, mgsu.gpin(), C4[2]), stub(t, mcsu.gpin(), C4[2]), X(-0.62)])
    track(t, C4[4], [stub(t, mt.pin("cs"), C4[4]), stub(t, mcsu.pin("cs"), C4[4])])   # cs to its pull-up
    xb = stub(t, mgt.gpin(), C4[3], round(EN_B_Y + 0.6, 2))
    track(t, C4[3], [xb, stub(t, mgs.gpin(), C4[3])])
    for v, net, y0, y1 in ((mgt, "vpt", C4[4], C4[6]), (mgs, "vps", C4[3], C4[7])):
        gx, gy = v.pin(net)
        via(t, gx, gy, 2, 3)
        wire(t, 3, gx, gy, gx, y1)
        ports[net] = [(gx, y0), (gx, y1)]
    # COLUMNS through the rows
    via(t, X(0), Y_PTAP + 0.5, 1, 3)
    via(t, X(0), C2[4], 2, 3)
    wire(t, 3, X(0), Y_PTAP + 0.5, X(0), C2[4])                 # avss
    via(t, X(0), Y_ISL + 0.5, 1, 3)
    via(t, X(0), mt.yhi, 2, 3)
    wire(t, 3, X(0), Y_ISL + 0.5, X(0), mt.yhi)                 # cs: pair's well and sources to the tail
    column(t, X(0), [C4[0], C5[2]])                              # gs
    column(t, X(-0.62), [C2[5], C4[2]])                          # en
    column(t, X(-5), [C4[1], C5[1]])                             # avdd
    via(t, X(-5), Y_NTAP + 0.5, 1, 3)
    wire(t, 3, X(-5), C5[1], X(-5), Y_NTAP + 0.5)
    ports.update(zn=[(X(-16), SIGNAL_LANES["zn"][0])], zp=[(X(16), SIGNAL_LANES["zp"][0])], avss=[(X(0), C2[4])],
                 avdd=[(X(-5), C5[1])], en=[(X(-0.62), C2[5]), (X(-0.62), C2[6])], en_b=[(xb, EN_B_Y), (xb, round(EN_B_Y + 0.6, 2))])
    return t, ports

# the point of the cs column (pair's well, sources and tail) where its name is written
CS_AT = (XC, Y_ISL + 0.5)

# one tile for each gm: they differ only in the lane that each input gate column reaches
TILES = {gm: slice_tile(f"avelo_gm_slice_{gm}", gm=gm) for gm in "ab"}
TILE_PORTS = TILES["a"][1]
DUMMY, DUMMY_PORTS = slice_tile("avelo_gm_dummy", dummy=True)

# ROWS for the bias devices and the CMFB: devices left to right, each terminal stubbed up to
# its net's metal2 track in the channel above the row
def row(cell, x, y, devs, tracks, gap=1.0):
    """devs: (kind, w, l, ng, nets, gate) or ("ntap1", length, net); tracks bottom first, nets
    that share one (apart along x) named together as "a b"; returns the tracks' y,
    the x of every stub on each track, and the right end"""
    hmax = max(v[1] / v[3] if len(v) == 6 else 1.0 for v in devs)
    ty = {n: y + hmax + 1.14 + 0.5 * k for k, group in enumerate(tracks) for n in group.split()}
    xs = {n: [] for n in ty}
    for v in devs:
        if v[0] == "gap":
            x += v[1]
            continue
        if v[0] == "ntap1":
            tap(cell, "ntap1", x, y, v[1])
            via(cell, x + v[1] / 2, y + 0.5, 1, 2)
            box(cell, MET[2], x + v[1] / 2 - 0.37, y + 0.4, x + v[1] / 2 + 0.37, y + 0.6)
            xs[v[2]].append(stub(cell, (x + v[1] / 2, y + 0.5), ty[v[2]]))
            x += v[1] + gap
            continue
        kind, w, l, ng, nets, gate = v
        d = Dev(cell, kind, w, l, ng, x, y, nets, gate, xc=x + (ng * (l + 0.38) + 0.3) / 2)
        for n in dict.fromkeys(nets):
            xs[n].append(stub(cell, d.pin(n), ty[n]))
        xs[gate].append(stub(cell, d.gpin(), ty[gate]))
        x = d.x1 + gap
    return ty, xs, x - gap

def tracks(cell, ty, xs, extra={}):
    """draw each row track from its first to its last stub, and on to the columns in extra"""
    for n, y in ty.items():
        track(cell, y, xs[n] + extra.get(n, []))

# GM BIAS: the 11 shared devices of one avelo_gm (sizes as in avelo_gm)
BW, BH = 68.0, 20.5
def gm_bias(name):
    b = ly.create_cell(name)
    box(b, TGO, 0, 0, BW, BH)
    box(b, NWELL, 0, 9.2 - 0.62, BW, 18.3 + 1.62)
    tap(b, "ptap1", 1, 0.4, 66)
    tap(b, "ntap1", 1, 18.3, 66)
    tn, xn, _ = row(b, 1, 2.2, [
        ("nmosHV", 2, 0.5, 2, ["avss", "sd", "avss"], "avdd"),                  # MWD
        ("nmosHV", 1, 4, 1, ["sd", "xd"], "vgn"),                               # MND1
        ("nmosHV", 1, 4, 1, ["sd", "xd"], "vgn"),                               # MND2
        ("nmosHV", 2, 1, 2, ["xd", "vgn", "xd"], "vbnc"),                       # MNDK
        ("nmosHV", 4, 1, 4, ["x3", "vps", "x3", "vps", "x3"], "vbnc"),          # MN3K
        ("nmosHV", 4.8, 4, 4, ["x3", "s3", "x3", "s3", "x3"], "vgn"),           # MN3
        ("nmosHV", 4.8, 0.5, 4, ["avss", "s3", "avss", "s3", "avss"], "avdd"),  # MW3
    ], ["avss", "sd", "xd", "x3", "s3", "vgn", "vbnc", "vps", "avdd"])
    t1, x1, _ = row(b, 1, 9.2, [
        ("pmosHV", 20, 2, 10, ["avdd", "ibias"] * 5 + ["avdd"], "ibias"),       # MPD
        ("pmosHV", 10, 2, 5, ["avdd", "xb"] * 3, "ibias"),                      # MPB
        ("pmosHV", 2, 2, 2, ["xb", "vgn", "xb"], "vbpc"),                       # MPBK
    ], ["avdd", "ibias", "xb", "vgn", "vbpc"])
    t2, x2, _ = row(b, 1, 15.0, [
        ("pmosHV", 4, 16, 4, ["avdd", "vps", "avdd", "vps", "avdd"], "vps"),    # MPSD
    ], ["avdd", "vps"])
    tracks(b, tn, xn, {"avss": [3.56], "vgn": [50], "vps": [51], "avdd": [52], "vbnc": [53]})
    tracks(b, t1, x1, {"vgn": [50], "avdd": [52], "vbpc": [54], "ibias": [55]})
    tracks(b, t2, x2, {"vps": [51], "avdd": [52]})
    # COLUMNS at the right end; the port columns run up 2 um for the metal5 above
    via(b, 3.56, 0.9, 1, 3)
    column(b, 3.56, [0.9, tn["avss"]])
    column(b, 50, [tn["vgn"], t1["vgn"]])
    column(b, 51, [tn["vps"], t2["vps"]])
    column(b, 52, [tn["avdd"], t1["avdd"], t2["avdd"]])
    via(b, 52, 18.8, 1, 3)
    wire(b, 3, 52, t2["avdd"], 52, 18.8)
    for x, y in ((53, tn["vbnc"]), (54, t1["vbpc"]), (55, t1["ibias"])):
        via(b, x, y, 2, 3)
        wire(b, 3, x, y, x, y + 2)
    ports = {"avss": (3.56, tn["avss"]), "avdd": (52, t2["avdd"]), "vgn": (50, t1["vgn"]), "vps": (51, t2["vps"]),
             "vbnc": (53, tn["vbnc"] + 1), "vbpc": (54, t1["vbpc"] + 1), "ibias": (55, t1["ibias"] + 1)}
    return b, ports

BIAS, BIAS_PORTS = gm_bias("avelo_gm_bias")

# ARRAY: rows of twelve tiles, a dummy at each end, every other tile mirrored; metal4 lanes
# over each row carry the tiles' ports, each tile dropping a via3 on the lanes of its gm
LANES = {}
for net, pts in TILE_PORTS.items():
    names = {"en": ["en", "avdd2"], "en_b": ["en_b", "avss2"]}.get(net, [net] if len(pts) == 1 else [net + "_a", net + "_b"])
    LANES.update({n: y for n, (x, y) in zip(names, pts)})
LANES.update({f"shield{k}": y for k, y in enumerate(SHIELD_Y)})
LANES.update({f"avdd_shield{k}": y for k, y in enumerate(AVDD_SHIELD_Y)})

SLICE_NO = {"a": 1, "b": 1}                   # slices 2 to 10 of each gm, numbered as they are placed

def array_row(top, y0, tiles):
    """tiles: None for a dummy, else (gm, first); the first slice has en at avdd and en_b at avss"""
    for k, kind in enumerate(tiles):
        cell, pts = (DUMMY, DUMMY_PORTS) if kind is None else TILES[kind[0]]
        tr = pya.DTrans(pya.DTrans.M90, pya.DVector((k + 1) * TW, y0)) if k % 2 else pya.DTrans(pya.DVector(k * TW, y0))
        top.insert(pya.DCellInstArray(cell.cell_index(), tr))
        if kind is not None and not kind[1]:
            # the well net by name, as in the schematic, so a nodeset reaches it in the extraction
            SLICE_NO[kind[0]] += 1
            q = tr * pya.DPoint(*CS_AT)
            top.shapes(TEXT[3]).insert(pya.DText(f"xgm_{kind[0]}_xs{SLICE_NO[kind[0]]}_cs", q.x, q.y))
        for net, p in pts.items():
            i = 0 if len(p) == 1 else (int(kind[1]) if net in ("en", "en_b") else "ab".index(kind[0]))
            q = tr * pya.DPoint(*p[i])
            via(top, q.x, q.y, 3, 4)
    for y in LANES.values():
        wire(top, 4, 0, y0 + y, len(tiles) * TW, y0 + y, 0.26)

def riser(top, x, y, y1, rows, lanes, name=None, stack=True):
    """metal5 from a block's port at (x, y) up to y1, a via4 on each named lane of each row"""
    if stack:
        via(top, x, y, 3, 5)
    wire(top, 5, x, y, x, y1)
    for y0 in rows:
        for n in lanes:
            via(top, x, y0 + LANES[n], 4, 5)
    if name:
        label(top, 5, x, y1, name)

# CMFB: avelo_cmfb in three rows. Loads mirrored about the centre (X D Y D X): the output diode
# beside the mirror, the signal diode at the ends; the two input pairs MA1 MA2 MB2 MB1, sensing
# devices at the ends and reference devices in the middle on one centroid, each pair in a well on
# its tail; tails A and B interleaved around the reference, the CM sources at the ends. A device
# more goes into its row's list, with its nets in the row's tracks.
CW, CH = 176.0, 21.3
N1 = ("nmosHV", 1, 4, 1)
MX, MY, MD = N1 + (["avss", "nx"], "nx"), N1 + (["avss", "vcm_ctl"], "nx"), N1 + (["avss", "vcm_ctl"], "vcm_ctl")
P2 = ("pmosHV", 2, 4, 1)
TA, TB, MR = P2 + (["avdd", "ta"], "ibias"), P2 + (["avdd", "tb"], "ibias"), P2 + (["avdd", "ibias"], "ibias")
MS = ("pmosHV", 2.1, 4, 1, ["avdd", "vcm_ctl"], "ibias")
P3 = ("pmosHV", 3, 4, 1)
XP = 68.86                                    # the pairs' row, centred over the loads between the
                                              # gaps of the tails' row where the z ports rise
CMFB_ROWS = [
    # x, y, devices, tracks (bottom first)
    (1.0, 2.2, [MX] * 4 + [MD] * 9 + [MY] * 3 + [MD] * 9 + [MX] * 4, ["avss", "nx", "vcm_ctl"]),
    (XP, 6.0, [("ntap1", 1.0, "ta"), P3 + (["ta", "nx"], "zp"), P3 + (["vcm_ctl", "ta"], "vcm"),   # MA1 MA2
               ("gap", 2.2),
               P3 + (["tb", "vcm_ctl"], "vcm"), P3 + (["nx", "tb"], "zn"), ("ntap1", 1.0, "tb")],   # MB2 MB1
     ["zp zn", "ta", "tb", "nx", "vcm_ctl", "vcm"]),
    (32.2, 13.8, [MS] * 3 + [TA, TB, TA, TB, TB, MR, MR, TA, TA, TB, TA, TB] + [MS] * 3,
     ["avdd", "ibias", "ta", "tb", "vcm_ctl"]),
]
CMFB_WELLS = [(XP, XP + 12.36), (XP + 15.56, XP + 27.92)]  # input pair wells: Activ's x ranges
# zp and zn rise from short tracks at the two ends of the pairs' row, mirrored about its centre
CMFB_COLS = {"avss": 165.5, "nx": 166, "vcm_ctl": 167, "ta": 168, "tb": 169, "avdd": 170, "ibias": 171,
             "vcm": 173, "zp": XP - 3.08, "zn": XP + 31.0}

def cmfb(name):
    c = ly.create_cell(name)
    box(c, TGO, 0, 0, CW, CH)
    box(c, NWELL, 0, 13.8 - 0.62, CW, 19.1 + 1.62)
    for x0, x1 in CMFB_WELLS:
        box(c, NWELL, x0 - 0.62, 6.0 - 0.62, x1 + 0.62, 9.0 + 0.62)
    tap(c, "ptap1", 1, 0.4, CW - 2)
    tap(c, "ntap1", 1, 19.1, CW - 2)
    ty = {}
    for x, y, devs, nets in CMFB_ROWS:
        t, xs, _ = row(c, x, y, devs, nets)
        tracks(c, t, xs, {n: [CMFB_COLS[n]] for n in t})
        for n, yt in t.items():
            ty.setdefault(n, []).append(yt)
    for n, x in CMFB_COLS.items():
        ys = ty.get(n, [])
        if n == "avss":
            ys = [0.9] + ys
            via(c, x, 0.9, 1, 3)
        if n == "avdd":
            ys = ys + [19.6]
            via(c, x, 19.6, 1, 3)
        if len(ys) == 1:
            ys = ys + [ys[0] + 2]                                    # port column, for the metal5 above
            via(c, x, ys[0], 2, 3)
            wire(c, 3, x, ys[0], x, ys[1])
        else:
            column(c, x, ys)
    one = lambda n: len(ty[n]) == 1 and n not in ("avss", "avdd")
    return c, {n: (x, ty[n][0] + one(n)) for n, x in CMFB_COLS.items() if n not in ("nx", "ta", "tb")}

CMFB, CMFB_PORTS = cmfb("avelo_cmfb")

# TOP: two rows of ten slices, A and B in a checkerboard, slice 1 of each gm side by side at the
# centre; gm_a's bias below the left end, gm_b's below the right end (mirrored), the CMFB between.
# Every net between blocks rises in metal5 over the array to its lanes; ports labelled at the top.
top = ly.create_cell("avelo_integ")
ROW1 = [None] + [("a" if k % 2 else "b", k in (5, 6)) for k in range(1, 11)] + [None]
ROW2 = [None] + [("b" if k % 2 else "a", False) for k in range(1, 11)] + [None]
ROWS_Y = [0.0, TH]
array_row(top, ROWS_Y[0], ROW1)
array_row(top, ROWS_Y[1], ROW2)
XR = 12 * TW                                  # the array's right end
YT = 2 * TH + 1.0                             # top edge, where the ports are labelled
YB, YC = -BH - 1.0, -CH - 1.0
XCM = XR / 2 - CW / 2
top.insert(pya.DCellInstArray(BIAS.cell_index(), pya.DTrans(pya.DVector(0, YB))))
top.insert(pya.DCellInstArray(BIAS.cell_index(), pya.DTrans(pya.DTrans.M90, pya.DVector(XR, YB))))
top.insert(pya.DCellInstArray(CMFB.cell_index(), pya.DTrans(pya.DVector(XCM, YC))))
SUPPLY = {"avss": ["avss", "avss2"] + [f"shield{k}" for k in range(len(SHIELD_Y))],
          "avdd": ["avdd", "avdd2"] + [f"avdd_shield{k}" for k in range(len(AVDD_SHIELD_Y))]}
for gm, xof in (("a", lambda x: x), ("b", lambda x: XR - x)):
    for n, lanes in (("vgn", [f"vgn_{gm}"]), ("vps", [f"vps_{gm}"]), ("ibias", [f"vpt_{gm}"]), ("vbnc", ["vbnc"]),
                     ("vbpc", ["vbpc"]), ("avss", SUPPLY["avss"]), ("avdd", SUPPLY["avdd"])):
        x, y = BIAS_PORTS[n]
        name = f"ibias_{gm}" if n == "ibias" else (n if gm == "a" and n not in ("vgn", "vps") else None)
        riser(top, xof(x), YB + y, YT, ROWS_Y, lanes, name)
for n, lanes, name in (("avss", SUPPLY["avss"], None), ("avdd", SUPPLY["avdd"], None), ("zp", ["zp"], "zp"),
                       ("zn", ["zn"], "zn"), ("vcm_ctl", [], "cmo"), ("vcm", [], "vcm"), ("ibias", [], "ibias_c")):
    x, y = CMFB_PORTS[n]
    riser(top, XCM + x, YC + y, YT, ROWS_Y, lanes, name)
# ports met only on the lanes: gm_a p = xp, n = yp; gm_b p = yn, n = xn; cmi = both gm's vcm_ctl
for k, (lane, name) in enumerate((("p_a", "xp"), ("n_b", "xn"), ("en", "en"), ("en_b", "en_b"),
                                  ("vcm_ctl", "cmi"), ("n_a", "yp"), ("p_b", "yn"))):
    riser(top, XR / 2 - 20 + 2 * k, LANES[lane] - 0.5, YT, ROWS_Y, [lane], name, stack=False)

os.makedirs(os.path.dirname(OUT), exist_ok=True)
ly.write(OUT)

# PICTURE for the docs, on request (AVELO_PNG=docs/avelo_integ_layout.png): wells, diffusion, poly, metals
if os.environ.get("AVELO_PNG"):
    lv = pya.LayoutView()
    lv.load_layout(OUT, True)
    lv.max_hier()
    for k, v in (("background-color", "#ffffff"), ("grid-visible", "false"), ("text-visible", "false")):
        lv.set_config(k, v)
    lv.load_layer_props(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    shown = {(1, 0), (5, 0), (31, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0)}
    it = lv.begin_layers()
    while not it.at_end():
        it.current().visible = (it.current().source_layer, it.current().source_datatype) in shown
        it.next()
    lv.zoom_fit()
    lv.save_image(os.environ["AVELO_PNG"], 1800, 330)
