#!/usr/bin/env python3
"""Gulf column layout"""
import os
import sys
from dataclasses import dataclass, field

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path[:0] = [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev PCells

# Layers (sg13g2.lyp)
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)
PIN, TEXT = 2, 25

# Kit rules (SG13G2 layout rules)
CONT_SIZE = 0.16               # Cnt.a
CONT_ENCLOSURE = 0.07          # Cnt.c (Activ), Cnt.d (GatPoly)
CONT_TO_ACTIV = 0.14           # Cnt.e, a gate contact off the channel
METAL1_WIDTH = 0.16            # M1.a
METAL1_ENDCAP = 0.05           # M1.c1
VIA_SIZE = 0.19                # V1.a, Vn.a
VIA1_SIDE = 0.01               # V1.c
VIA_ENDCAP = 0.05              # V1.c1, Vn.c1
METAL_WIDTH = 0.20             # Mn.a
METAL_AREA = 0.144             # Mn.d
ACTIV_SPACE = 0.21             # Act.b
NWELL_OVER_PACTIV = 0.31       # NW.c
NWELL_TO_NACTIV = 0.31         # NW.d
PSD_OVER_TAP = 0.03            # pSD.c1

# Floor-plan pitches derived from the rules
TRACK_PITCH = 0.42             # Mn.a + Mn.b (0.41), on the 10 nm grid: one Metal2 track
LANE_PITCH = 0.42              # the same for a Metal3 lane
VIA1_PAD = (VIA_SIZE + 2 * VIA1_SIDE, VIA_SIZE + 2 * VIA_ENDCAP)
METAL2_PAD = 0.40              # square landing for a stacked via, over Mn.d
GATE_CONTACT_RISE = 0.23       # gate contact above the S/D Metal1: its pad clears M1.b diagonally
ROW_GAP = 0.60                 # first Activ above the highest bottom track, clears the bitline pads
WELL_GAP = NWELL_OVER_PACTIV + NWELL_TO_NACTIV + 0.09   # PMOS to NMOS Activ, NW.c + NW.d
TAP_WIDTH = 0.30               # one contact column, Cnt.a + 2 Cnt.c
TAP_HEIGHT = 0.64              # two contacts
SUPPLY_WIDTH = 0.60            # VDD and VSS lanes on Metal3
COLUMN_LEFT = 2.4              # supply lanes and port ends left of the devices
VSS_LANE, VDD_LANE = 0.6, 1.6
CAP_SIDE = 4.4                 # INI's cmim, w = l
CAP_PLATE = 0.6                # the PCell's Metal5 bottom plate past its MIM
TOPVIA1_SIZE = 0.42            # TV1.a
TOPVIA1_PAD = 0.62             # Metal5 landing of a TopVia1
TOPMETAL1_WIDTH = 1.64         # TM1.a
TOPMETAL1_OVER_VIA = 0.42      # TopMetal1 past a TopVia1
PLATE_TO_PAD = 0.30            # bottom plate to the INI landing, over Mn.b
RESISTOR_WIDTH = 0.5           # XRI, rhigh w
RESISTOR_LENGTH = 15.5         # XRI, rhigh l, straight (b = 0)
RESISTOR_X = 1.1               # body centre in the left margin, under the supply lanes

PORTS = {"PRE_B", "WEN", "D", "SAE", "VREF", "Q"} | {f"{line}{row}" for line in ("WWL", "RWL") for row in range(16)}
BITLINES = ("WBL", "WBLB", "RBL")


@dataclass
class Mos:
    kind: str                  # nmos or pmos
    w: float
    l: float
    gate: str
    nets: list                 # S/D columns left to right, ng + 1 of them
    ng: int = 1
    abut: bool = False         # shares its first column with the last one placed


@dataclass
class Tap:
    kind: str                  # ptap (VSS) or ntap (VDD)


@dataclass
class Track:
    y: float
    xs: list = field(default_factory=list)


def um(value):
    return int(round(value * 1000))


def snap(value):
    return round(value / 0.005) * 0.005


class Floor:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("gulf_column")
        self.cells = {}
        self.lanes = {"VSS": VSS_LANE, "VDD": VDD_LANE}
        self.lane_ends = {}
        self.y = 0.0
        self.block_nets = {}
        self.labelled = set()

    # drawing primitives
    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))

    def centred(self, layer, x, y, width, height):
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def label(self, level, name, x, y):
        layer = METAL[level]
        self.top.shapes(self.layout.layer(layer[0], TEXT)).insert(db.Text(name, db.Trans(db.Vector(um(x), um(y)))))
        self.labelled.add(name)

    def via1(self, x, y):
        self.centred(METAL[1], x, y, *VIA1_PAD)
        self.centred(VIA[1], x, y, VIA_SIZE, VIA_SIZE)

    def via2(self, x, y):
        self.centred(VIA[2], x, y, VIA_SIZE, VIA_SIZE)

    def stack(self, x, y, upto):
        """Metal1 pad up to a Metal(upto) landing, vias stacked at one point."""
        self.via1(x, y)
        self.box(METAL[1], x - VIA1_PAD[0] / 2, y - 0.3, x + VIA1_PAD[0] / 2, y + VIA1_PAD[1] / 2)
        for level in range(2, upto):
            self.centred(METAL[level], x, y, METAL2_PAD, METAL2_PAD)
            self.centred(VIA[level], x, y, VIA_SIZE, VIA_SIZE)

    def via_up(self, x, y, upto):
        """Vias from a Metal3 lane up to Metal(upto) at one point."""
        for level in range(3, upto):
            self.centred(VIA[level], x, y, VIA_SIZE, VIA_SIZE)
            if level + 1 < upto:
                self.centred(METAL[level + 1], x, y, METAL2_PAD, METAL2_PAD)

    # devices
    def pcell(self, kind, **params):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(kind, "SG13_dev", {name: str(value) for name, value in params.items()})
        return self.cells[key]

    def mos_shape(self, mos):
        """Columns (x, Metal1 bottom, top), gate fingers (x, poly top, l), Activ and Metal1 tops of one PCell."""
        cell = self.pcell(mos.kind, w=f"{mos.w}u", l=f"{mos.l}u", ng=mos.ng)
        index = lambda layer: self.layout.layer(*layer)
        boxes = lambda layer: [shape.dbbox() for shape in cell.each_shape(index(layer)) if shape.is_box()]
        columns = sorted({round(b.center().x, 3) for b in boxes(CONT)})
        metal1 = boxes(METAL[1])
        strips = [(x, min(b.bottom for b in metal1 if b.left <= x <= b.right),
                   max(b.top for b in metal1 if b.left <= x <= b.right)) for x in columns]
        fingers = sorted({(round(b.center().x, 3), b.top, round(b.width(), 3)) for b in boxes(GATPOLY)})
        activ = cell.dbbox_per_layer(index(ACTIV))
        return cell, strips, fingers, activ

    # one row of devices between a bottom channel (S/D nets) and a top channel (gate nets)
    def place(self, slots):
        """Left Activ edge of every slot, kept apart by the well and Activ rules."""
        x = COLUMN_LEFT + 0.3
        placed, previous, last_width = [], None, 0.0
        for slot in slots:
            kind = slot.kind
            if previous is not None:
                if isinstance(slot, Mos) and slot.abut:
                    x -= 0.30 + ACTIV_SPACE
                elif (previous in ("pmos", "ntap")) != (kind in ("pmos", "ntap")):
                    x += WELL_GAP - ACTIV_SPACE
                elif "tap" in previous or "tap" in kind:
                    x += 0.45 - ACTIV_SPACE
            placed.append(x)
            if isinstance(slot, Mos):
                _, _, _, activ = self.mos_shape(slot)
                last_width = activ.width()
            else:
                last_width = TAP_WIDTH
            x += last_width + ACTIV_SPACE
            previous = kind
        return placed, x - ACTIV_SPACE

    def row(self, slots, below, above):
        xs, _ = self.place(slots)
        bottom = {net: Track(self.y + index * TRACK_PITCH) for index, net in enumerate(below)}
        base = self.y + max(len(below) - 1, 0) * TRACK_PITCH + ROW_GAP
        gate_top = base
        pending = []
        for x, slot in zip(xs, slots):
            if isinstance(slot, Tap):
                pending.append((x, slot, None))
                continue
            cell, strips, fingers, activ = self.mos_shape(slot)
            m1_top = max(top for _, _, top in strips)
            contact = snap(base + max(m1_top + GATE_CONTACT_RISE, activ.top + CONT_TO_ACTIV))
            gate_top = max(gate_top, contact + CONT_SIZE + METAL1_ENDCAP)
            pending.append((x, slot, (cell, strips, fingers, activ, contact)))
        first_top = snap(gate_top + 0.25)
        top = {net: Track(first_top + index * TRACK_PITCH) for index, net in enumerate(above)}
        wells = []
        for x, slot, shape in pending:
            if isinstance(slot, Tap):
                self.tap(slot.kind, x, base, bottom)
                if slot.kind == "ntap":
                    wells.append((x, base, x + TAP_WIDTH, base + TAP_HEIGHT))
                continue
            cell, strips, fingers, activ, contact = shape
            self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, base))))
            if slot.kind == "pmos":
                wells.append((x, base, x + activ.width(), base + activ.top))
            for (cx, low, high), net in zip(strips, slot.nets):
                self.column(x + cx, base + low, base + high, net, bottom)
            for cx, poly_top, length in fingers:
                self.gate(x + cx, base + poly_top, length, contact, slot.gate, top)
        if wells:
            self.box(NWELL, min(w[0] for w in wells) - NWELL_OVER_PACTIV, base - NWELL_OVER_PACTIV,
                     max(w[2] for w in wells) + NWELL_OVER_PACTIV, max(w[3] for w in wells) + NWELL_OVER_PACTIV)
        for net, track in list(bottom.items()) + list(top.items()):
            self.block_nets.setdefault(net, []).append(track)
        # one spare track, so that the pads of this row's gates and the next row's S/D keep M1.b
        self.y = first_top + (len(above) + 1) * TRACK_PITCH

    def tap(self, kind, x, base, bottom):
        cx = x + TAP_WIDTH / 2
        self.box(ACTIV, x, base, x + TAP_WIDTH, base + TAP_HEIGHT)
        for y in (base + CONT_ENCLOSURE, base + TAP_HEIGHT - CONT_ENCLOSURE - CONT_SIZE):
            self.box(CONT, cx - CONT_SIZE / 2, y, cx + CONT_SIZE / 2, y + CONT_SIZE)
        self.box(METAL[1], cx - METAL1_WIDTH / 2, base + CONT_ENCLOSURE - METAL1_ENDCAP,
                 cx + METAL1_WIDTH / 2, base + TAP_HEIGHT - CONT_ENCLOSURE + METAL1_ENDCAP)
        if kind == "ptap":
            self.box(PSD, x - PSD_OVER_TAP - 0.005, base - PSD_OVER_TAP, x + TAP_WIDTH + PSD_OVER_TAP + 0.005, base + TAP_HEIGHT + PSD_OVER_TAP)
        self.column(cx, base + CONT_ENCLOSURE - METAL1_ENDCAP, base + TAP_HEIGHT, "VSS" if kind == "ptap" else "VDD", bottom)

    def column(self, x, low, high, net, bottom):
        """S/D Metal1 down to its net's bottom track, or up a stacked via to a bitline lane."""
        if net in bottom:
            track = bottom[net]
            self.box(METAL[1], x - METAL1_WIDTH / 2, track.y, x + METAL1_WIDTH / 2, high)
            self.via1(x, track.y)
            track.xs.append(x)
        elif net in BITLINES:
            self.stack(x, (low + high) / 2, 3)
            self.lanes.setdefault(net, x)
            assert abs(self.lanes[net] - x) < 1e-6, f"{net} column off its lane"

    def gate(self, x, poly_top, length, contact, net, top):
        pad = max(length, CONT_SIZE + 2 * CONT_ENCLOSURE)
        self.box(GATPOLY, x - length / 2, poly_top - 0.01, x + length / 2, contact)
        self.box(GATPOLY, x - pad / 2, contact - CONT_ENCLOSURE, x + pad / 2, contact + CONT_SIZE + CONT_ENCLOSURE)
        self.box(CONT, x - CONT_SIZE / 2, contact, x + CONT_SIZE / 2, contact + CONT_SIZE)
        if net in top:
            track = top[net]
            self.box(METAL[1], x - METAL1_WIDTH / 2, contact - METAL1_ENDCAP, x + METAL1_WIDTH / 2, track.y)
            self.via1(x, track.y)
            track.xs.append(x)
        else:
            self.box(METAL[1], x - METAL1_WIDTH / 2, contact - METAL1_ENDCAP, x + METAL1_WIDTH / 2, contact + CONT_SIZE + METAL1_ENDCAP)

    # the tracks of one block, joined by Metal3 jumpers and to the column lanes
    def finish(self, jumper_lanes=(), fixed=None):
        free, fixed, used = list(jumper_lanes), fixed or {}, {}
        for net, tracks in self.block_nets.items():
            if net in self.lanes:
                self.lane_ends[net] = [min([t.y for t in tracks] + self.lane_ends.get(net, [1e9])[:1]),
                                       max([t.y for t in tracks] + self.lane_ends.get(net, [-1e9])[1:])]
                for track in tracks:
                    self.via2(self.lanes[net], track.y)
                    track.xs.append(self.lanes[net])
            elif len(tracks) > 1 or net in fixed:
                lane = fixed[net] if net in fixed else free.pop(0)
                used[net] = lane
                for track in tracks:
                    self.via2(lane, track.y)
                    track.xs.append(lane)
                self.box(METAL[3], lane - METAL_WIDTH / 2, min(t.y for t in tracks) - VIA_SIZE / 2 - VIA_ENDCAP,
                         lane + METAL_WIDTH / 2, max(t.y for t in tracks) + VIA_SIZE / 2 + VIA_ENDCAP)
            if net in PORTS:
                tracks[0].xs.append(0.0)
                if net not in self.labelled:
                    self.label(2, net, 0.1, tracks[0].y)
                    self.centred((METAL[2][0], PIN), 0.1, tracks[0].y, 0.2, METAL_WIDTH)
            for track in tracks:
                left = max(min(track.xs) - VIA_SIZE / 2 - VIA_ENDCAP, 0.0)
                right = max(max(track.xs) + VIA_SIZE / 2 + VIA_ENDCAP, left + METAL_AREA / METAL_WIDTH + 0.01)
                self.box(METAL[2], left, track.y - METAL_WIDTH / 2, right, track.y + METAL_WIDTH / 2)
        self.block_tracks = self.block_nets
        self.block_nets = {}
        return used

    def supplies(self, bottom, top):
        for net, x in (("VSS", VSS_LANE), ("VDD", VDD_LANE)):
            self.box(METAL[3], x - SUPPLY_WIDTH / 2, bottom, x + SUPPLY_WIDTH / 2, top)
            self.label(3, net, x, bottom + 0.5)
            self.centred((METAL[3][0], PIN), x, bottom + 0.5, SUPPLY_WIDTH, 0.4)

    def bitlines(self):
        """Bitline lanes from their lowest track to their highest."""
        for net in BITLINES:
            x, (low, high) = self.lanes[net], self.lane_ends[net]
            self.box(METAL[3], x - METAL_WIDTH / 2, low - VIA_SIZE / 2 - VIA_ENDCAP, x + METAL_WIDTH / 2, high + VIA_SIZE / 2 + VIA_ENDCAP)

    def free_lanes(self, count, reserved=()):
        """Metal3 jumper lanes clear of the column lanes."""
        taken = list(self.lanes.values()) + list(reserved)
        x, lanes = VDD_LANE + SUPPLY_WIDTH / 2 + 0.45, []
        while len(lanes) < count:
            if all(abs(x - other) >= LANE_PITCH + 0.01 for other in taken):
                lanes.append(round(x, 3))
                taken.append(x)
            x += LANE_PITCH
        return lanes


# blocks, bottom to top
def bitcell_slots():
    """8T cell: the write pair's inverters in one well, the access and read devices beside them."""
    return [
        Tap("ntap"),
        Mos("pmos", 0.15, 0.18, "QB", ["VDD", "Q"]),
        Mos("pmos", 0.15, 0.18, "Q", ["QB", "VDD"]),
        Tap("ptap"),
        Mos("nmos", 0.3, 0.13, "QB", ["VSS", "Q"]),
        Mos("nmos", 0.3, 0.13, "Q", ["QB", "VSS"]),
        Mos("nmos", 0.3, 0.13, "WWL", ["WBL", "Q"]),
        Mos("nmos", 0.3, 0.13, "WWL", ["QB", "WBLB"]),
        Mos("nmos", 0.6, 0.15, "QB", ["VSS", "RX"]),
        Mos("nmos", 0.6, 0.15, "RWL", ["RX", "RBL"], abut=True),
    ]


def bitcell(floor, row):
    """One gulf_bitcell; its bitline columns define the bitline lanes."""
    slots = bitcell_slots()
    for slot in slots:
        if isinstance(slot, Mos):
            slot.gate = {"WWL": f"WWL{row}", "RWL": f"RWL{row}"}.get(slot.gate, slot.gate)
    floor.row(slots, ["VSS", "VDD", "Q", "QB"], [f"WWL{row}", f"RWL{row}", "Q", "QB"])
    floor.finish(floor.free_lanes(2))


def precharge(floor):
    """gulf_precharge: the three bitline pull-ups and the write-pair equaliser in one well."""
    floor.row([Tap("ntap"),
               Mos("pmos", 1.0, 0.13, "PRE_B", ["VDD", "RBL"]),
               Mos("pmos", 1.0, 0.13, "PRE_B", ["VDD", "WBL"]),
               Mos("pmos", 1.0, 0.13, "PRE_B", ["WBLB", "VDD"]),
               Mos("pmos", 0.3, 0.13, "PRE_B", ["WBL", "WBLB"])],
              ["VDD", "RBL", "WBL", "WBLB"], ["PRE_B"])
    floor.finish()


def write_driver(floor):
    """gulf_wdrv: data inverter, then one two-high NMOS stack on each write bitline."""
    floor.row([Tap("ntap"),
               Mos("pmos", 0.3, 0.13, "D", ["VDD", "DB"]),
               Tap("ptap"),
               Mos("nmos", 0.15, 0.13, "D", ["DB", "VSS"]),
               Mos("nmos", 1.0, 0.13, "DB", ["VSS", "NB"]),
               Mos("nmos", 1.0, 0.13, "WEN", ["NB", "WBL"], abut=True),
               Mos("nmos", 1.0, 0.13, "D", ["VSS", "NBB"]),
               Mos("nmos", 1.0, 0.13, "WEN", ["NBB", "WBLB"], abut=True)],
              ["VSS", "VDD", "DB", "WBL", "WBLB"], ["D", "DB", "WEN"])
    floor.finish(floor.free_lanes(1))


def sense_amplifier(floor):
    """gulf_sa, drawn from cells/gulf_sa.spice; INP is the column's RBL, INN its VREF, INI behind XRI."""
    bottom = floor.y
    half = lambda gate, nets: Mos("nmos", 1.5, 0.5, gate, nets)

    # input pair as A B B A halves between dummies, S/D mirrored in each pair of
    # halves: the centroids coincide, so linear gradients and the S/D direction
    # cancel, and both inputs see the same neighbours. The dummies' VSS gate
    # track is put between the RBL and INI tracks to shield one input from
    # the other: adjacent, they coupled 4 fF, with VSS between 1.5 fF.
    floor.row([Tap("ptap"), half("VSS", ["VSS", "VSS"]),
               half("RBL", ["TAIL", "DP"]), half("INI", ["DN", "TAIL"]),
               half("INI", ["TAIL", "DN"]), half("RBL", ["DP", "TAIL"]),
               half("VSS", ["VSS", "VSS"])],
              ["VSS", "TAIL", "DP", "DN"], ["RBL", "VSS", "INI"])

    # kick cancellers right above the pair, in its order and between dummies:
    # each input gets its charge back from a copy at the pair's own centroid,
    # so a gradient moves both cancellers alike and leaves no kick difference
    floor.row([Tap("ptap"), half("VSS", ["VSS", "VSS"]),
               half("RBL", ["KC", "KC"]), half("INI", ["KC", "KC"]),
               half("INI", ["KC", "KC"]), half("RBL", ["KC", "KC"]),
               half("VSS", ["VSS", "VSS"])],
              ["VSS", "KC"], ["RBL", "VSS", "INI"])
    inputs_top = floor.y

    # tail and the latch's NMOS
    floor.row([Tap("ptap"),
               Mos("nmos", 2.0, 0.3, "SAED", ["VSS", "TAIL"]),
               Mos("nmos", 2.0, 0.6, "ON", ["DP", "OP"]),
               Mos("nmos", 2.0, 0.6, "OP", ["ON", "DN"])],
              ["VSS", "TAIL", "DP", "DN", "OP", "ON"], ["SAED", "ON", "OP"])

    # latch PMOS and the reset devices
    floor.row([Tap("ntap"),
               Mos("pmos", 2.0, 0.2, "ON", ["VDD", "OP"]),
               Mos("pmos", 2.0, 0.2, "OP", ["ON", "VDD"]),
               Mos("pmos", 1.0, 0.13, "SAE", ["OP", "VDD"]),
               Mos("pmos", 1.0, 0.13, "SAE", ["VDD", "ON"]),
               Mos("pmos", 1.0, 0.13, "SAE", ["DP", "VDD"]),
               Mos("pmos", 1.0, 0.13, "SAE", ["VDD", "DN"]),
               Mos("pmos", 0.5, 0.13, "SAE", ["TAIL", "VDD"])],
              ["VDD", "OP", "ON", "DP", "DN", "TAIL"], ["ON", "OP", "SAE"])

    # local SAE buffer: SAEB, then the tail's SAED and the cancellers' KC
    floor.row([Tap("ptap"),
               Mos("nmos", 1.2, 0.13, "SAE", ["SAEB", "VSS"]),
               Mos("nmos", 1.5, 0.13, "SAEB", ["VSS", "SAED"]),
               Mos("nmos", 0.5, 0.13, "SAEB", ["KC", "VSS"]),
               Tap("ntap"),
               Mos("pmos", 0.3, 0.13, "SAE", ["SAEB", "VDD"]),
               Mos("pmos", 5.0, 0.13, "SAEB", ["SAED", "VDD", "SAED"], ng=2),
               Mos("pmos", 3.0, 0.13, "SAEB", ["KC", "VDD", "KC"], ng=2)],
              ["VSS", "VDD", "SAEB", "SAED", "KC"], ["SAE", "SAEB"])

    # inverters of OP and ON
    floor.row([Tap("ptap"),
               Mos("nmos", 0.3, 0.13, "OP", ["OPB", "VSS"]),
               Mos("nmos", 0.3, 0.13, "ON", ["VSS", "ONB"]),
               Tap("ntap"),
               Mos("pmos", 0.5, 0.13, "OP", ["OPB", "VDD"]),
               Mos("pmos", 0.5, 0.13, "ON", ["VDD", "ONB"])],
              ["VSS", "VDD", "OPB", "ONB"], ["OP", "ON"])

    # gated set and reset drivers, keepers and the Q buffer: NMOS, then PMOS
    floor.row([Tap("ptap"),
               Mos("nmos", 1.0, 0.13, "OPB", ["QBI", "SN"]),
               Mos("nmos", 2.0, 0.13, "SAE", ["SN", "VSS"]),
               Mos("nmos", 2.0, 0.13, "SAE", ["VSS", "RN"]),
               Mos("nmos", 1.0, 0.13, "ONB", ["RN", "QI"]),
               Mos("nmos", 0.15, 0.3, "QI", ["QBI", "VSS"]),
               Mos("nmos", 0.15, 0.3, "QBI", ["VSS", "QI"]),
               Mos("nmos", 1.5, 0.13, "QBI", ["Q", "VSS"])],
              ["VSS", "QBI", "QI", "Q", "SN", "RN"], ["OPB", "ONB", "QI", "QBI", "SAE"])
    floor.row([Tap("ntap"),
               Mos("pmos", 1.0, 0.13, "OP", ["QI", "SP"]),
               Mos("pmos", 2.0, 0.13, "SAEB", ["SP", "VDD"]),
               Mos("pmos", 2.0, 0.13, "SAEB", ["VDD", "RP"]),
               Mos("pmos", 1.0, 0.13, "ON", ["RP", "QBI"]),
               Mos("pmos", 0.15, 0.3, "QI", ["QBI", "VDD"]),
               Mos("pmos", 0.15, 0.3, "QBI", ["VDD", "QI"]),
               Mos("pmos", 3.0, 0.13, "QBI", ["Q", "VDD", "Q"], ng=2)],
              ["VDD", "QBI", "QI", "Q", "SP", "RP"], ["OP", "ON", "QI", "QBI", "SAEB"])

    # XRI up the left margin
    # Its INI head sits on the first input row's INI track, so INI stays
    # within the input rows; VREF, driven from the reference, takes the long
    # way to its pin at the top head. Poly under the supply lanes breaks no rule.
    resistor = floor.pcell("rhigh", w=f"{RESISTOR_WIDTH}u", l=f"{RESISTOR_LENGTH}u")
    heads = sorted(shape.dbbox().center().y for shape in resistor.each_shape(floor.layout.layer(*METAL[1])) if shape.is_box())
    entry = floor.block_nets["INI"][0]
    origin = entry.y - heads[0]
    floor.top.insert(db.DCellInstArray(resistor.cell_index(), db.DTrans(db.DVector(RESISTOR_X - RESISTOR_WIDTH / 2, origin))))
    floor.via1(RESISTOR_X, entry.y)
    entry.xs.append(RESISTOR_X)

    # gather the block's tracks on Metal3 lanes
    reference = round(floor.lanes["RBL"] - LANE_PITCH, 3)
    lanes = floor.finish(floor.free_lanes(16, reserved=[reference]), fixed={"INI": reference})

    # VREF pin at the top head
    top = origin + heads[-1]
    reach = RESISTOR_X + VIA_SIZE / 2 + VIA_ENDCAP
    for tracks in floor.block_tracks.values():
        for track in tracks:
            left = max(min(track.xs) - VIA_SIZE / 2 - VIA_ENDCAP, 0.0)
            assert abs(track.y - top) >= TRACK_PITCH or left >= reach + TRACK_PITCH - METAL_WIDTH, \
                f"VREF pin at {top:.2f} um meets the track at {track.y:.2f} um"
    floor.via1(RESISTOR_X, top)
    floor.box(METAL[2], 0.0, top - METAL_WIDTH / 2, reach, top + METAL_WIDTH / 2)
    floor.label(2, "VREF", 0.1, top)
    floor.centred((METAL[2][0], PIN), 0.1, top, 0.2, METAL_WIDTH)

    # INI's cmim over the input rows, beside the RBL lane
    # The cmim is INI's copy of the RBL's capacitance, and the INI lane runs
    # between it and the RBL lane: the two inputs' loads and wires lie side by
    # side into the pair, so the SA's own switching couples into RBL and INI
    # alike and the difference cancels. The bottom plate (Metal5) is strapped
    # to the VSS lane on Metal5.
    lane, middle = lanes["INI"], snap((bottom + inputs_top) / 2)
    x = snap(lane - TOPVIA1_PAD / 2 - PLATE_TO_PAD - CAP_PLATE - CAP_SIDE)
    cap = floor.pcell("cmim", w=f"{CAP_SIDE}u", l=f"{CAP_SIDE}u")
    floor.top.insert(db.DCellInstArray(cap.cell_index(), db.DTrans(db.DVector(x, middle - CAP_SIDE / 2))))

    # strap the bottom plate to VSS
    floor.via_up(VSS_LANE, middle, 5)
    floor.box(METAL[5], VSS_LANE - SUPPLY_WIDTH / 2, middle - SUPPLY_WIDTH / 2, x - CAP_PLATE + 0.2, middle + SUPPLY_WIDTH / 2)

    # take the top plate out to the INI lane
    floor.via_up(lane, middle, 5)
    floor.centred(METAL[5], lane, middle, TOPVIA1_PAD, TOPVIA1_PAD)
    floor.centred(TOPVIA1, lane, middle, TOPVIA1_SIZE, TOPVIA1_SIZE)
    floor.box(TOPMETAL1, x + CAP_SIDE / 2, middle - TOPMETAL1_WIDTH / 2,
              lane + TOPVIA1_SIZE / 2 + TOPMETAL1_OVER_VIA, middle + TOPMETAL1_WIDTH / 2)
    ys = [track.y for track in floor.block_tracks["INI"]]
    floor.box(METAL[3], lane - METAL_WIDTH / 2, min(ys + [middle]) - 0.2, lane + METAL_WIDTH / 2, max(ys + [middle]) + 0.2)


def main(path):
    floor = Floor()
    bottom = floor.y

    # take the bitline lanes from the cell's columns
    xs, _ = floor.place(bitcell_slots())
    for x, slot in zip(xs, bitcell_slots()):
        if isinstance(slot, Mos):
            _, strips, _, _ = floor.mos_shape(slot)
            for (cx, _, _), net in zip(strips, slot.nets):
                if net in BITLINES:
                    floor.lanes[net] = x + cx

    # periphery below the array, cells, precharge on top
    sense_amplifier(floor)
    write_driver(floor)
    for row in range(16):
        bitcell(floor, row)
    precharge(floor)

    # run the supply and bitline lanes over the stack
    floor.supplies(bottom - 0.5, floor.y)
    floor.bitlines()

    # write the GDS
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    floor.layout.write(path)
    print(f"wrote {path}: {floor.top.dbbox().width():.2f} x {floor.top.dbbox().height():.2f} um")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout/gulf_column.gds")
