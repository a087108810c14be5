# Input stage layout
import os
import re

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIBRARY = "SG13_dev"

# Placement plan, one string per row from the bottom up. A word is one unit of an instance, and the
# instance's fingers are shared equally among its units. "dummy" is one shorted finger tied to the
# bulk of its neighbour, and "|" places a tap between two groups.
PLANS = {
    "chop_in": ["xm1 xm3 xm2 xm4"],
    "chop_fb": ["xn1 xn3 xn2 xn4",
                "xp1 xp3 xp2 xp4"],
    "dda_in": ["xms31 xms33 xms34 xms32 | xms35 xms37 xms38 xms36",
               "xmp1 xmp2 xmp2 xmp1 | xmpc1 xmpc2 xmpc2 xmpc1",
               "dummy xmn1 xmn2 xmn2 xmn1 dummy | xmnc1 xmnc2 xmnc2 xmnc1",
               "xmbc1 xmbc2 dummy xmb1 xmb2 xmb2 xmb1 dummy | dummy xma1 xma2 xma2 xma1 dummy",
               "dummy xma2 xma1 xma1 xma2 dummy | dummy xmb2 xmb1 xmb1 xmb2 dummy xmbc2 xmbc1",
               "xmtac xmtbc | xmtbc xmtac",
               "xmta xmtb | xmtb xmta"],
}

# Tracks under a row, from the bottom up, where the default order will not do. The phase lines run
# between two ground tracks, so that they couple into nothing but their own switches.
GATE_TRACKS = {("dda_in", 0): ["vss", "d1b", "d2b", "vss"]}

# Nets that are drawn side by side with equal surroundings, and the net that shields them
# db1 and db2 are not twins: their swing reverses at every chopping edge, and a shield between them keeps
# their coupling, which that swing would count twice, out of the charge that pair B must move (K1).
TWINS = [("c1", "c2"), ("e1", "e2"), ("m1", "m2"), ("f1", "f2"), ("dio", "out1"), ("ga1", "ga2"), ("gb1", "gb2"),
         ("sa", "sb"), ("ta", "tb"), ("d1b", "d2b"), ("p1", "p2"), ("p1b", "p2b"), ("inp", "inn"),
         ("tap", "vref")]
TWIN = {net: pair for pair in TWINS for net in pair}
SHIELD = "vss"
# Nets whose tracks start at their own first stub rather than at the left end of the channel and keep an
# empty track on each side, to keep their capacitance low: the pair B drains, which pair B must recharge
# at every chopping edge (design review K1)
SHORT_TRACKS = ("db1", "db2")
SUPPLIES = ("vss", "vdd")
PHASES = ("d1b", "d2b")

# Layers (GDS layer, datatype)
ACTIV, GATPOLY, CONT, METAL1, PSD = (1, 0), (5, 0), (6, 0), (8, 0), (14, 0)
VIA1, METAL2, VIA2, METAL3 = (19, 0), (10, 0), (29, 0), (30, 0)
NWELL, THICKOX = (31, 0), (44, 0)
LABEL = 25

# Dimensions in nm
PITCH = 600            # Metal2 tracks and Metal3 columns
TRACK = 300            # their width
PAD = 290              # Metal1 under a via
UNIT_GAP = 600         # Activ to Activ inside one well or in the substrate
WELL_GAP = 3200        # Activ to Activ across wells of different nets
WELL_ENCLOSURE = 620
TAP_WIDTH = 360
TAP_MIN_HEIGHT = 1000
RING_MARGIN = 1600
RING_WIDTH = 600


def nm(value):
    return int(round(value * 1000))


def microns(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([unpm]?)", text.strip().lower())
    if not match:
        raise ValueError(f"cannot read the size {text}")
    return float(match.group(1)) * {"u": 1, "n": 1e-3, "p": 1e-6, "m": 1e3, "": 1e6}[match.group(2)]


def natural(net):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", net)]


class Device:
    def __init__(self, name, nets, model, sizes):
        self.name = name
        self.drain, self.gate, self.source, self.bulk = nets
        self.l = microns(sizes["l"])
        self.ng = int(sizes.get("ng", "1"))
        self.finger = microns(sizes["w"]) / self.ng
        self.pmos = model == "sg13_hv_pmos"


def read_schematic(cell):
    path = os.path.join(ROOT, "cells", f"{cell}.spice")
    ports, devices = None, {}
    for line in open(path):
        words = re.split(r"\s[;$]", line)[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == cell:
            ports = words[2:]
        elif words[0].lower().startswith("x") and ports is not None:
            sizes = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            if len(words) < 6 or words[5] not in ("sg13_hv_nmos", "sg13_hv_pmos") or not {"w", "l"} <= set(sizes):
                raise ValueError(f"{path}: cannot read {words[0]}")
            devices[words[0]] = Device(words[0], words[1:5], words[5], sizes)
    if ports is None or not devices:
        raise ValueError(f"{path} holds no subcircuit {cell}")
    return ports, devices


class Segment:
    """One PCell: its stripe nets from the left, and the gate net of each finger (None for a dummy)."""

    def __init__(self, device, start):
        self.device = device
        self.stripes = [start]
        self.gates = []


def chain(words, devices, fingers):
    """Split a group of units into PCells that share diffusion wherever the stripe nets allow."""
    units = [devices.get(word) for word in words]
    segments = []
    for index, device in enumerate(units):
        following = units[index + 1] if index + 1 < len(units) else None
        if device is None:
            template = following or units[index - 1]
            count, ends, gate = 1, (template.bulk, template.bulk), None
        else:
            template = device
            count, ends, gate = fingers[words[index]], (device.source, device.drain), device.gate
        last = segments[-1] if segments else None
        if last and (last.device.l, last.device.finger, last.device.pmos) == (template.l, template.finger, template.pmos) \
                and last.stripes[-1] in ends:
            start = last.stripes[-1]
        else:
            # End an odd unit on a net that the next unit can share
            wanted = {following.source, following.drain} if following else set()
            start = ends[1] if count % 2 and ends[0] in wanted and ends[1] not in wanted else ends[0]
            last = Segment(template, start)
            segments.append(last)
        other = ends[1] if start == ends[0] else ends[0]
        for finger in range(count):
            last.stripes.append(other if finger % 2 == 0 else start)
            last.gates.append(gate)
    return segments


def blocks(nets):
    """Twins together, supplies first, then by name."""
    groups = []
    for net in sorted(nets, key=lambda net: (net not in SUPPLIES, natural(net))):
        if not any(net in group for group in groups):
            twin = TWIN.get(net, ())
            groups.append(sorted(set(twin) & set(nets), key=twin.index) if net in twin and set(twin) <= set(nets) else [net])
    return groups


def stack(groups):
    """Groups in a line, with a shield at both ends and between every two."""
    line = [SHIELD]
    for group in groups:
        line += group if group == [SHIELD] else group + [SHIELD]
    return [net for number, net in enumerate(line) if not (net == SHIELD and number and line[number - 1] == SHIELD)]


class Builder:
    def __init__(self, cell):
        self.name = cell
        self.ports, self.devices = read_schematic(cell)
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(cell)
        self.pins = {}     # (channel, way, net): [(x, end of the Metal1)]
        self.wells = {}    # net: Region

    def box(self, layer, left, bottom, right, top):
        self.top.shapes(self.layout.layer(*layer)).insert(pya.Box(left, bottom, right, top))

    def insert(self, layer, shapes):
        self.top.shapes(self.layout.layer(*layer)).insert(shapes)

    def build(self):
        plan = PLANS[self.name]
        fingers = self.fingers(plan)
        rows = [self.row(text, fingers) for text in plan]

        # Stack rows and channels from the bottom up
        self.channels, y = [], 0
        lower = []
        for index, (placed, width, height) in enumerate(rows + [(None, 0, 0)]):
            upper = GATE_TRACKS.get((self.name, index)) or stack(blocks(
                {gate for kind, value, _, _ in placed or [] if kind == "segment" for gate in value.gates if gate}))
            tracks = [(net, "up") for net in lower] + [(net, "down") for net in upper]
            tracks = [track for number, track in enumerate(tracks)
                      if not (track[0] == SHIELD and number and tracks[number - 1][0] == SHIELD)]
            tracks = [spaced for track in tracks
                      for spaced in ([(None, None), track, (None, None)] if track[0] in SHORT_TRACKS else [track])]
            self.channels.append((y, tracks))
            height_below = 600 + len(tracks) * PITCH + 1000
            y += max(height_below, WELL_GAP + 400) if 0 < index < len(rows) else height_below
            if placed is None:
                break
            self.draw_row(index, placed, -width // 2, y, height)
            lower = stack(blocks({net for kind, value, _, _ in placed for net in (value.stripes if kind == "segment" else [value])}))
            y += height
        self.route()
        self.finish()
        return self.layout

    # Share each instance's fingers among its units
    def fingers(self, plan):
        words = [word for text in plan for word in text.split() if word not in ("dummy", "|")]
        fingers = {}
        for word in set(words):
            if word not in self.devices:
                raise ValueError(f"the plan of {self.name} places {word}, which is not in the schematic")
            device, count = self.devices[word], words.count(word)
            if device.ng % count:
                raise ValueError(f"{word} has ng={device.ng}, which does not split into {count} units")
            fingers[word] = device.ng // count
        missing = set(self.devices) - set(words)
        if missing:
            raise ValueError(f"the plan of {self.name} does not place {sorted(missing)}")
        return fingers

    # Make the PCells of one row and set them out from the left, with taps
    def row(self, text, fingers):
        items, previous = [], None
        for words in (group.split() for group in text.split("|")):
            bulk = next(self.devices[word].bulk for word in words if word != "dummy")
            if previous not in (None, bulk):
                items.append(("gap", WELL_GAP))
            if previous != bulk:
                items.append(("tap", bulk))
            items += [("segment", segment) for segment in chain(words, self.devices, fingers)]
            items.append(("tap", bulk))
            previous = bulk
        placed, x = [], 0
        height = max(nm(self.devices[word].finger) for word in text.split() if word in self.devices)
        for kind, value in items:
            if kind == "gap":
                x += value - UNIT_GAP
                continue
            x += UNIT_GAP if placed else 0
            if kind == "tap":
                placed.append((kind, value, x, None))
                x += TAP_WIDTH
                continue
            device = value.device
            cell = self.layout.create_cell("pmosHV" if device.pmos else "nmosHV", LIBRARY, {
                "w": f"{round(device.finger * len(value.gates), 3):g}u", "l": f"{device.l:g}u", "ng": str(len(value.gates))})
            placed.append((kind, value, x, cell))
            x += cell.bbox_per_layer(self.layout.layer(*ACTIV)).width()
        return placed, x, max(height, TAP_MIN_HEIGHT)

    # Draw devices, taps and gate contacts, and note where Metal1 leaves for the channels
    def draw_row(self, index, placed, left, base, height):
        for kind, value, x, cell in placed:
            x += left
            if kind == "tap":
                self.tap(index, value, x, base, height)
                continue
            device = value.device
            self.top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(x, base)))
            stripes, gates = self.centres(cell, METAL1), self.centres(cell, GATPOLY)
            if (len(stripes), len(gates)) != (len(value.stripes), len(value.gates)):
                raise ValueError(f"the PCell for {device.name} has {len(gates)} gates, not {len(value.gates)}")
            top = base + nm(device.finger)
            for centre, net in zip(stripes, value.stripes):
                self.pin(index + 1, "up", net, x + centre, top)

            # Contact each gate below its Activ
            half = nm(device.l) // 2
            for number, (centre, gate) in enumerate(zip(gates, value.gates)):
                middle = x + centre
                self.box(GATPOLY, middle - half, base - 640, middle + half, base - 170)
                self.box(CONT, middle - 80, base - 570, middle + 80, base - 410)
                self.box(METAL1, middle - 130, base - 620, middle + 130, base - 360)
                if gate:
                    self.pin(index, "down", gate, middle, base - 620)
                    continue

                # Tie a dummy gate to its outer stripe
                outer = x + (stripes[0] if number == 0 else stripes[-1])
                self.box(METAL1, min(outer, middle) - 80, base - 620, max(outer, middle) + 80, base - 360)
                self.box(METAL1, outer - 80, base - 620, outer + 80, base + 100)
            if device.pmos:
                self.well(device.bulk, pya.Box(x, base, x + cell.bbox_per_layer(self.layout.layer(*ACTIV)).width(), top))

    def centres(self, cell, layer):
        return sorted({shape.bbox().center().x for shape in cell.shapes(self.layout.layer(*layer)).each()})

    def tap(self, index, net, x, base, height):
        self.box(ACTIV, x, base, x + TAP_WIDTH, base + height)
        if any(device.pmos and device.bulk == net for device in self.devices.values()):
            self.well(net, pya.Box(x, base, x + TAP_WIDTH, base + height))
        else:
            self.box(PSD, x - 100, base - 100, x + TAP_WIDTH + 100, base + height + 100)
        middle = x + TAP_WIDTH // 2
        count = (height - 300) // 340 + 1
        start = base + (height - (count - 1) * 340 - 160) // 2
        for number in range(count):
            self.box(CONT, middle - 80, start + number * 340, middle + 80, start + number * 340 + 160)
        self.box(METAL1, middle - 80, start - 50, middle + 80, base + height)
        self.pin(index + 1, "up", net, middle, base + height)

    def pin(self, channel, way, net, x, end):
        self.pins.setdefault((channel, way, net), []).append((x, end))

    def well(self, net, box):
        self.wells.setdefault(net, pya.Region()).insert(box.enlarged(WELL_ENCLOSURE, WELL_ENCLOSURE))

    # Place the tracks in each channel and the Metal3 columns beside the rows
    def route(self):
        self.tracks = []  # (net, y, left end, way, stubs)
        self.right = max(x for stubs in self.pins.values() for x, _ in stubs)
        if self.wells:
            self.right = max(self.right, max(region.bbox().right for region in self.wells.values()))
        needs = {}
        for channel, (floor, tracks) in enumerate(self.channels):
            left = min(x for (number, _, _), stubs in self.pins.items() if number == channel for x, _ in stubs)
            for number, (net, way) in enumerate(tracks):
                y = floor + 600 + PITCH // 2 + number * PITCH
                if net is None:  # an empty track beside a net of SHORT_TRACKS
                    continue
                stubs = self.pins.pop((channel, way, net), None)
                if stubs is None:  # the one track that both halves of a channel share
                    stubs = next((self.pins.pop(key) for key in list(self.pins) if key[0] == channel and key[2] == net), [])
                start = min(x for x, _ in stubs) if net in SHORT_TRACKS and stubs else left
                self.tracks.append((net, y, start - 200, way, stubs))
                needs[net] = needs.get(net, 0) + 1
        if self.pins:
            raise ValueError(f"{self.name}: no track takes {sorted(self.pins)}")
        nets = {net for net, count in needs.items() if count > 1 or net in self.ports} | {SHIELD}
        phases = [net for net in PHASES if net in nets]
        line = stack(([phases] if phases else []) + blocks(nets - set(phases) - {SHIELD}))
        start = self.right + 1000
        self.columns, place = [], 0
        for net in line:
            place += net in SHORT_TRACKS  # an empty column on each side of a net of SHORT_TRACKS
            self.columns.append((net, start + place * PITCH))
            place += 1 + (net in SHORT_TRACKS)
        first = {}
        for net, x in self.columns:
            first.setdefault(net, x)
        for net, y, left, way, stubs in self.tracks:
            ends = [x for x, _ in stubs] + [first.get(net, left)]
            self.box(METAL2, left, y - TRACK // 2, max(ends) + 200, y + TRACK // 2)
            for x, end in stubs:
                self.box(METAL1, x - 80, min(end, y), x + 80, max(end, y))
                self.via1(x, y)
            if net in first:
                self.via2(first[net], y)

    def via1(self, x, y):
        self.box(METAL1, x - PAD // 2, y - PAD // 2, x + PAD // 2, y + PAD // 2)
        self.box(VIA1, x - 95, y - 95, x + 95, y + 95)

    def via2(self, x, y):
        self.box(VIA2, x - 95, y - 95, x + 95, y + 95)

    # Close the cell: wells, implant, ring, thick oxide, columns and labels
    def finish(self):
        for region in self.wells.values():
            self.insert(NWELL, region.merged().sized(400).merged().sized(-400))

        # Join the pSD of neighbouring PMOS, whose gap would be below the minimum space
        implant = pya.Region(self.top.begin_shapes_rec(self.layout.layer(*PSD)))
        self.insert(PSD, implant.sized(160).merged().sized(-160) - implant)

        content = self.top.bbox()
        content.right = max(content.right, self.columns[-1][1] + 1000)
        ring = content.enlarged(RING_MARGIN, RING_MARGIN)
        outer = ring.enlarged(RING_WIDTH, RING_WIDTH)
        for layer, grow in ((ACTIV, 0), (PSD, 100), (METAL1, -120)):
            self.insert(layer, pya.Region(outer.enlarged(grow, grow)) - pya.Region(ring.enlarged(-grow, -grow)))
        half = RING_WIDTH // 2
        for start, stop, across, horizontal in ((outer.left + 400, outer.right - 400, outer.bottom + half, True),
                                                (outer.left + 400, outer.right - 400, ring.top + half, True),
                                                (ring.bottom + 400, ring.top - 400, outer.left + half, False),
                                                (ring.bottom + 400, ring.top - 400, ring.right + half, False)):
            for along in range(start, stop - 160, 500):
                x, y = (along, across - 80) if horizontal else (across - 80, along)
                self.box(CONT, x, y, x + 160, y + 160)
        self.box(THICKOX, outer.left - 500, outer.bottom - 500, outer.right + 500, outer.top + 500)

        # Run each column over its tracks, and every shield column from ring to ring
        labelled = set()
        for net, x in self.columns:
            ys = [y for name, y, _, _, _ in self.tracks if name == net]
            low, high = min(ys), max(max(ys), min(ys) + 600)
            if net == SHIELD:
                low, high = outer.bottom + half, ring.top + half
                for y in (low, high):
                    self.via1(x, y)
                    self.box(METAL2, x - 200, y - 200, x + 200, y + 200)
                    self.via2(x, y)
            self.box(METAL3, x - TRACK // 2, low - 150, x + TRACK // 2, high + 150)
            if net in self.ports and net not in labelled:
                self.top.shapes(self.layout.layer(METAL3[0], LABEL)).insert(pya.Text(net, x, high))
                labelled.add(net)
        if set(self.ports) - labelled:
            raise ValueError(f"{self.name}: the ports {sorted(set(self.ports) - labelled)} reach no column")


def picture(path, image):
    view = pya.LayoutView()
    view.load_layout(path, True)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    width = 900
    view.save_image(image, width, int(width * box.height() / box.width()))


def main():
    os.makedirs(os.path.join(ROOT, "build", "gds"), exist_ok=True)
    for cell in PLANS:
        print(f"layout: drawing {cell}")
        layout = Builder(cell).build()
        options = pya.SaveLayoutOptions()
        options.write_context_info = False
        path = os.path.join(ROOT, "build", "gds", f"{cell}.gds")
        layout.write(path, options)
        box = layout.top_cell().dbbox()
        print(f"layout: wrote build/gds/{cell}.gds, {box.width():.2f} x {box.height():.2f} um")
        picture(path, os.path.join(ROOT, "doc", f"{cell}.png"))
        print(f"layout: wrote doc/{cell}.png")


main()
