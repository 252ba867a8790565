# Drawing helpers for the analog cells: IHP PCells placed one at a time, every wire drawn here.

import math

import pya

LAYER = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0),
    "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
}
TEXT = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25), "m4": (50, 25), "m5": (67, 25), "tm1": (126, 25)}

# track and stub geometry
TRACK_W = 0.3
TRACK_PITCH = 0.6
STUB_W = 0.26
CHANNEL_EDGE = 0.45
VIA = 0.19
HALF_VIA = VIA / 2

# capacitor geometry (cmim PCell: Metal5 plate 0.6 um around the MIM, TopMetal1 0.365 um inside)
PLATE_MARGIN = 0.6
TOP_INSET = 0.365
ISLAND = 0.8
ISLAND_DROP = 1.4
TAB_W = 1.64
TAB_BELOW_TV1 = 0.63
ROW_GAP = 3.7

# least distance between the centres of a Metal4 stub and a capacitor's Metal4 track
CLEAR = 0.545


def snap(value):
    return round(value * 200) / 200


class Mos:
    """One transistor of the schematic, drawn as one PCell (or part of one device as several)."""

    def __init__(self, name, kind, d, g, s, w, l, ng=1):
        self.name, self.kind = name, kind
        self.d, self.g, self.s = d, g, s
        self.w, self.l, self.ng = w, l, ng
        # the PCell truncates a finger's width to the 5 nm grid
        self.finger = math.floor(w / ng * 200 + 1e-6) / 200
        # a finger under 0.3 um keeps contact regions 0.3 um wide, its channel centred in them
        self.reach = max(self.finger, 0.3)
        self.x = self.y = 0.0
        # a flipped device is drawn as the mirror image of its partner on the other side
        self.flip = False

    @property
    def pitch(self):
        return self.l + 0.38

    @property
    def width(self):
        return 0.3 + self.ng * self.pitch

    def columns(self):
        """(x centre, net) of every source and drain column, left to right."""
        nets = [self.s if k % 2 == 0 else self.d for k in range(self.ng + 1)]
        if self.flip:
            nets.reverse()
        return [(self.x + 0.15 + k * self.pitch, net) for k, net in enumerate(nets)]

    def gate_centres(self):
        return [self.x + 0.34 + k * self.pitch + self.l / 2 for k in range(self.ng)]


class Cap:
    """One cap_cmim: top plate (TopMetal1) and bottom plate (Metal5) nets, MIM w x l."""

    def __init__(self, name, top, bottom, w, l=None):
        self.name, self.top, self.bottom = name, top, bottom
        # the MIM edges must fall on the 5 nm grid
        self.w = snap(w)
        self.l = snap(l if l is not None else w)
        self.x = self.y = 0.0


class Builder:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.index = {key: layout.layer(*spec) for key, spec in LAYER.items()}
        self.text = {key: layout.layer(*spec) for key, spec in TEXT.items()}

    def rect(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.index[layer]).insert(
            pya.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))

    def square(self, layer, x, y, size):
        x, y = snap(x), snap(y)
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, x, y, text):
        self.cell.shapes(self.text[layer]).insert(pya.DText(text, snap(x), snap(y)))

    def pcell(self, name, params, x, y):
        device = self.layout.create_cell(name, "SG13_dev", params)
        if device is None:
            raise RuntimeError(f"PCell {name} {params} was not created")
        self.cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(snap(x), snap(y))))
        return device

    # vias with their own enclosures: 0.05 um along the wire, 0.035 um across
    def via1(self, x, y):
        self.square("v1", x, y, VIA)
        self.rect("m1", x - 0.115, y - 0.145, x + 0.115, y + 0.145)
        self.rect("m2", x - STUB_W / 2, y - 0.145, x + STUB_W / 2, y + 0.145)

    def via2(self, x, y):
        self.square("v2", x, y, VIA)
        self.rect("m2", x - STUB_W / 2, y - 0.145, x + STUB_W / 2, y + 0.145)

    def via3(self, x, y):
        self.square("v3", x, y, VIA)
        self.rect("m4", x - STUB_W / 2, y - 0.145, x + STUB_W / 2, y + 0.145)

    def via4(self, x, y):
        self.square("v4", x, y, VIA)
        self.rect("m4", x - STUB_W / 2, y - 0.145, x + STUB_W / 2, y + 0.145)

    def vline(self, layer, x, y0, y1, width=STUB_W):
        x = snap(x)
        self.rect(layer, x - width / 2, y0, x + width / 2, y1)


class Channel:
    """Horizontal Metal3 tracks, one a net, with the x span that their connections need."""

    def __init__(self, name, nets):
        self.name = name
        self.nets = list(dict.fromkeys(nets))
        self.y0 = 0.0
        self.span = {}

    @property
    def height(self):
        return 2 * CHANNEL_EDGE + max(len(self.nets) - 1, 0) * TRACK_PITCH

    def y(self, net):
        return self.y0 + CHANNEL_EDGE + self.nets.index(net) * TRACK_PITCH

    def reach(self, net, x):
        low, high = self.span.get(net, (x, x))
        self.span[net] = (min(low, x), max(high, x))

    def draw(self, builder):
        for net, (low, high) in self.span.items():
            y = self.y(net)
            builder.rect("m3", low - 0.3, y - TRACK_W / 2, high + 0.3, y + TRACK_W / 2)


def place_row(devices, x0, gap=0.6):
    x = x0
    for device in devices:
        device.x = x
        x += device.width + gap
    return x - gap


def place_slots(slots, x0, gap=0.6):
    """Pairs (NMOS, PMOS) stacked in one slot each, so that a gate pair shares its columns."""
    x = x0
    for slot in slots:
        width = max(device.width for device in slot if device is not None)
        for device in slot:
            if device is not None:
                device.x = x
        x += width + gap
    return x - gap


class Cell:
    """A cell of one NMOS row, one PMOS row and capacitors, wired through three channels.

    From the bottom: channel B (NMOS gates), the ptap strip, the NMOS row, channel M (sources and
    drains of both rows), the PMOS row with its ntap strip, channel A (PMOS gates and capacitor
    plates), then the capacitors. We give every net one Metal3 track in each channel that it uses.
    NMOS terminals reach their tracks on Metal2 and PMOS terminals on Metal4, so the two rows never
    cross in channel M; nets in more than one channel are joined by Metal4 jumpers at the right.
    """

    def __init__(self, layout, name, nmos, pmos, caps=(), ports=(), columns=None):
        self.builder = Builder(layout, name)
        self.nmos, self.pmos, self.caps = nmos, pmos, list(caps)
        self.ports = list(ports)
        # capacitor columns: [(caps bottom to top, track nets left to right)]
        self.columns = columns if columns is not None else [([cap], [cap.bottom, cap.top]) for cap in self.caps]

    def build(self, cap_gap=1.6, cap_x0=0.0, right_margin=1.0):
        b = self.builder
        nmos, pmos = self.nmos, self.pmos

        # channel contents
        gates_n = [device.g for device in nmos]
        gates_p = [device.g for device in pmos]
        middle = [net for device in nmos + pmos for _x, net in device.columns()]
        plates = [net for _caps, nets in self.columns for net in nets]
        used = set(gates_n + gates_p + middle + plates + ["VSS", "VDDA"])
        lone = [port for port in self.ports if port not in used]
        self.channel_b = Channel("B", self.below() + ["VSS"] + gates_n + lone)
        self.channel_m = Channel("M", middle)
        self.channel_a = Channel("A", (["VDDA"] if pmos else []) + gates_p + plates)
        channels = [self.channel_b, self.channel_m, self.channel_a]

        x_devices = max([device.x + device.width for device in nmos + pmos] or [0.0])
        x_left = min([device.x for device in nmos + pmos] or [0.0])

        # vertical plan
        self.channel_b.y0 = 0.0
        tap_n = self.channel_b.y0 + self.channel_b.height + 0.3
        row_n = tap_n + 1.25
        finger_n = max([device.reach for device in nmos] or [0.3])
        for device in nmos:
            device.y = row_n
        self.channel_m.y0 = row_n + finger_n + 0.6
        row_p = self.channel_m.y0 + self.channel_m.height + 1.0
        finger_p = max([device.reach for device in pmos] or [0.3])
        for device in pmos:
            device.y = row_p
        # one pSD over the row: the PCells' own pSD rectangles would leave notches between them
        if pmos:
            b.rect("psd", x_left - 0.18, row_p - 0.3, max(d.x + d.width for d in pmos) + 0.18, row_p + finger_p + 0.3)
        tap_p = row_p + finger_p + 0.85
        well_top = tap_p + 0.4 + 0.35
        self.channel_a.y0 = well_top + 0.3
        cap_y = self.channel_a.y0 + self.channel_a.height + 2.4

        # horizontal plan: devices already placed by x; capacitors in a row from cap_x0
        x = cap_x0
        column_tracks = []
        for caps, nets in self.columns:
            width = max(cap.w for cap in caps)
            y = cap_y
            for cap in caps:
                cap.x = x + (width - cap.w) / 2
                cap.y = y
                y += cap.l + ROW_GAP
            centre = x + width / 2
            offsets = [(i - (len(nets) - 1) / 2) * TRACK_PITCH for i in range(len(nets))]
            column_tracks.append([(net, snap(centre + offset)) for net, offset in zip(nets, offsets)])
            x += width + cap_gap
        x_caps = x - cap_gap if self.columns else 0.0
        x_right = max(x_devices, x_caps) + right_margin
        tap_x = x_right
        jumper_x0 = x_right + 1.0

        # transistors: PCell, gate bar, columns to channel M, gate to channel B or A
        for device in nmos + pmos:
            self.draw_mos(device)
        for device in nmos:
            for x, net in device.columns():
                y = device.y + device.reach - 0.15
                b.via1(x, y)
                # a narrow finger's column is too small for Metal1's minimum area
                b.rect("m1", x - 0.13, y - 0.145, x + 0.13, y + 0.25)
                top = self.channel_m.y(net)
                b.vline("m2", x, y - 0.145, top + 0.145)
                b.via2(x, top)
                self.channel_m.reach(net, x)
            x, y = self.gate_via(device)
            bottom = self.channel_b.y(device.g)
            b.via1(x, y)
            b.vline("m2", x, bottom - 0.145, y + 0.145)
            b.via2(x, bottom)
            self.channel_b.reach(device.g, x)
        for device in pmos:
            for x, net in device.columns():
                y = device.y + 0.15
                b.square("v1", x, y, VIA)
                b.square("v2", x, y, VIA)
                b.square("v3", x, y, VIA)
                # the landing pads reach below the finger to meet each metal's minimum area
                b.rect("m1", x - 0.13, y - 0.25, x + 0.13, y + 0.145)
                b.rect("m2", x - STUB_W / 2, y - 0.43, x + STUB_W / 2, y + 0.145)
                b.rect("m3", x - STUB_W / 2, y - 0.43, x + STUB_W / 2, y + 0.145)
                low = self.channel_m.y(net)
                b.vline("m4", x, low - 0.145, y + 0.145)
                b.via3(x, low)
                self.channel_m.reach(net, x)
            x, y = self.gate_via(device)
            top = self.channel_a.y(device.g)
            b.via1(x, y)
            b.vline("m2", x, y - 0.145, top + 0.145)
            b.via2(x, top)
            self.channel_a.reach(device.g, x)

        # taps along the rows, each tied to its supply track by a Metal2 stub at the right end
        tap_left = x_left - 0.6
        if nmos:
            self.draw_tap(tap_left, tap_x + 0.6, tap_n, "p")
            b.via1(tap_x, tap_n + 0.2)
            bottom = self.channel_b.y("VSS")
            b.vline("m2", tap_x, bottom - 0.145, tap_n + 0.345)
            b.via2(tap_x, bottom)
            self.channel_b.reach("VSS", tap_x)
        if pmos:
            self.draw_tap(tap_left, tap_x + 0.6, tap_p, "n")
            b.rect("nwell", tap_left - 0.5, row_p - 0.55, tap_x + 0.6 + 0.5, well_top)
            b.via1(tap_x, tap_p + 0.2)
            top = self.channel_a.y("VDDA")
            b.vline("m2", tap_x, tap_p + 0.055, top + 0.145)
            b.via2(tap_x, top)
            self.channel_a.reach("VDDA", tap_x)

        # capacitors
        for (caps, nets), tracks in zip(self.columns, column_tracks):
            self.draw_column(caps, tracks)
        self.draw_below()

        # jumpers between channels
        users = {}
        for channel in channels:
            for net in channel.span:
                users.setdefault(net, []).append(channel)
        x = jumper_x0
        for net, found in users.items():
            if len(found) < 2:
                continue
            ys = [channel.y(net) for channel in found]
            b.vline("m4", x, min(ys) - 0.145, max(ys) + 0.145, TRACK_W)
            for channel in found:
                b.via3(x, channel.y(net))
                channel.reach(net, x)
            x += TRACK_PITCH

        # ports: a label on the first track of each, or a lone labelled track
        for port in self.ports:
            found = [channel for channel in channels if port in channel.span]
            if not found:
                self.channel_b.reach(port, x_left)
                self.channel_b.reach(port, x_left + 1.0)
                found = [self.channel_b]
            channel = found[0]
            b.label("m3", channel.span[port][0], channel.y(port), port)

        for channel in channels:
            channel.draw(b)
        return self

    def below(self):
        """Nets drawn under channel B that take its lowest tracks (for a subclass)."""
        return []

    def draw_below(self):
        """Drawing under channel B, before the jumpers join the channels (for a subclass)."""

    def draw_mos(self, device):
        b = self.builder
        b.pcell("nmos" if device.kind == "n" else "pmos",
                {"w": f"{device.w:g}u", "l": f"{device.l:g}u", "ng": device.ng}, device.x, device.y)
        centres = device.gate_centres()
        low, high = min(centres[0] - 0.15, device.x + 0.34), max(centres[-1] + 0.15, device.x + 0.34 + (device.ng - 1) * device.pitch + device.l)
        if device.kind == "n":
            y0, y1, yc = device.y - 0.55, device.y - 0.18 + (device.reach - device.finger) / 2, device.y - 0.40
        else:
            y0, y1, yc = device.y + device.finger + 0.18, device.y + device.reach + 0.55, device.y + device.reach + 0.40
        b.rect("poly", low, y0, high, y1)
        for x in centres:
            b.square("cont", x, yc, 0.16)
        b.rect("m1", centres[0] - 0.2, yc - 0.13, centres[-1] + 0.2, yc + 0.13)

    def gate_via(self, device):
        centres = device.gate_centres()
        middle = len(centres) // 2
        x = centres[len(centres) - 1 - middle if device.flip else middle]
        y = device.y - 0.40 if device.kind == "n" else device.y + device.reach + 0.40
        return x, y

    def draw_tap(self, x0, x1, y, kind):
        b = self.builder
        b.rect("activ", x0, y, x1, y + 0.4)
        if kind == "p":
            b.rect("psd", x0 - 0.1, y - 0.1, x1 + 0.1, y + 0.5)
        b.rect("m1", x0 + 0.02, y + 0.05, x1 - 0.02, y + 0.35)
        x = x0 + 0.12
        while x + 0.16 <= x1 - 0.12:
            b.rect("cont", x, y + 0.12, x + 0.16, y + 0.28)
            x += 0.4

    def draw_column(self, caps, tracks):
        """Units bottom to top over Metal4 tracks; a net listed twice gets a plain shield track."""
        b = self.builder
        low = self.channel_a
        primary = {}
        for net, x in sorted(tracks, key=lambda track: abs(track[1] - sum(x for _n, x in tracks) / len(tracks))):
            primary.setdefault(net, x)
        reach = {}
        for cap in caps:
            b.pcell("cmim", {"w": f"{cap.w:g}u", "l": f"{cap.l:g}u"}, cap.x, cap.y)
            # bottom plate: Via4 in the plate's margin above the MIM, onto its track
            xb = primary[cap.bottom]
            yb = cap.y + cap.l + PLATE_MARGIN / 2
            b.via4(xb, yb)
            reach[xb] = max(reach.get(xb, yb), yb)
            # top plate: a TopMetal1 tab down to an island below the plate, then Via4
            xt = primary[cap.top]
            yt = cap.y - ISLAND_DROP
            b.square("m5", xt, yt, ISLAND)
            b.square("tv1", xt, yt, 0.42)
            b.via4(xt, yt)
            b.rect("tm1", xt - TAB_W / 2, yt - TAB_BELOW_TV1, xt + TAB_W / 2, cap.y + TOP_INSET + 1.0)
            reach[xt] = max(reach.get(xt, yt), yt)
        column_top = caps[-1].y + caps[-1].l + PLATE_MARGIN / 2
        for net, x in tracks:
            if x not in reach and primary[net] == x:
                continue
            y = low.y(net)
            b.vline("m4", x, y - 0.145, reach.get(x, column_top) + 0.145, TRACK_W)
            b.via3(x, y)
            low.reach(net, x)


class Rows(Channel):
    """A channel whose rows may hold two nets, one left and one right of the cell's axis."""

    def __init__(self, name, rows):
        self.name = name
        self.rows = rows
        self.row_of = {net: k for k, row in enumerate(rows) for net in row}
        self.nets = list(self.row_of)
        self.y0 = 0.0
        self.span = {}

    @property
    def height(self):
        return 2 * CHANNEL_EDGE + max(len(self.rows) - 1, 0) * TRACK_PITCH

    def y(self, net):
        return self.y0 + CHANNEL_EDGE + self.row_of[net] * TRACK_PITCH


def shield(key):
    return key.startswith("|")


class MirrorCell(Cell):
    """The cell of Cell, drawn as its own mirror image about x = axis with p nets left, n nets right.

    The devices must already be placed in mirror image. Every track of a p net then has the n
    net's track as its image, on the same row where the two do not pass the axis, or else on two
    rows with VSS shields around them. Nets that cross between channels do so on a Metal4
    extension of one of their own device columns, the n net's at the image of the p net's, and
    only nets that are their own image use the jumpers at the right.
    """

    def __init__(self, layout, name, nmos, pmos, caps=(), ports=(), columns=None, pairs=(), axis=0.0,
                 order=None, shielded=()):
        super().__init__(layout, name, nmos, pmos, caps, ports, columns)
        self.image_of = {}
        for p, n in pairs:
            self.image_of[p], self.image_of[n] = n, p
        self.left = [p for p, _n in pairs]
        self.axis = axis
        self.order = order or {}
        self.shielded = set(shielded)
        # a cell drawn inside a level above carries no labels of its own
        self.labels = True

    def image(self, net):
        return self.image_of.get(net, net)

    def side(self, net):
        """Where a net's track may leave the cell: left for a p net, right for an n net, else both."""
        if net in self.left:
            return "left"
        return "both" if self.image(net) == net else "right"

    def build(self, right_margin=1.0):
        b = self.builder
        nmos, pmos = self.nmos, self.pmos
        axis = self.axis
        for device in nmos + pmos:
            device.flip = device.x + device.width / 2 > axis + 1e-6
        x_devices = max([device.x + device.width for device in nmos + pmos] or [0.0])
        x_left = min([device.x for device in nmos + pmos] or [0.0])

        # capacitor columns at their given x
        column_tracks = []
        x_caps = x_devices
        for caps, nets, x in self.columns:
            width = max(cap.w for cap in caps)
            for cap in caps:
                cap.x = x + (width - cap.w) / 2
            centre = x + width / 2
            offsets = [(i - (len(nets) - 1) / 2) * TRACK_PITCH for i in range(len(nets))]
            column_tracks.append([(net, snap(centre + offset)) for net, offset in zip(nets, offsets)])
            x_caps = max(x_caps, x + width)
        x_right = max(x_devices, x_caps) + right_margin
        tap_x = x_right
        jumper_x0 = x_right + 1.0

        # every connection to a channel, by x
        links = []
        for device in nmos:
            links += [("M", net, x) for x, net in device.columns()]
            links.append(("B", device.g, self.gate_via(device)[0]))
        for device in pmos:
            links += [("M", net, x) for x, net in device.columns()]
            links.append(("A", device.g, self.gate_via(device)[0]))
        if nmos:
            links.append(("B", "VSS", tap_x))
        if pmos:
            links.append(("A", "VDDA", tap_x))
        plates = []
        for (caps, _nets, _x), tracks in zip(self.columns, column_tracks):
            primary, drawn = self.column_plan(caps, tracks)
            plates += drawn
            links += [("A", net, x) for net, x in drawn]
        found = {}
        for channel, net, _x in links:
            found.setdefault(net, set()).add(channel)

        # p nets cross between channels on one of their own columns, n nets on its image. Where the
        # capacitor tracks leave no column free, a Metal3 jog above the ntap moves the crossing.
        self.throughs = []
        self.jogs = []
        taken = []
        for net in self.left:
            for low, high, row in (("B", "M", nmos), ("M", "A", pmos)):
                if not {low, high} <= found.get(net, set()):
                    continue
                lower, own = [], []
                if high == "A":
                    rank = self.rank("A", net)
                    lower = [x for name, x in plates if name != net and self.rank("A", name) <= rank]
                    own = [x for name, x in plates if name == net]
                x, to = self.through_column(net, row, lower, own, taken)
                for name, at, end in ((net, x, to), (self.image(net), snap(2 * axis - x), snap(2 * axis - to))):
                    if not any(abs(cx - at) < 1e-6 and cnet == name for d in row for cx, cnet in d.columns()):
                        raise RuntimeError(f"{self.builder.cell.name}: no image column for {name} at {at}")
                    taken += [at, end]
                    self.throughs.append((high == "A", name, at))
                    links += [(low, name, at), (high, name, end)]
                    if end != at:
                        self.jogs.append((name, at, end))
        lanes = []
        for name, at, end in self.jogs:
            low, high = min(at, end) - 0.6, max(at, end) + 0.6
            for k, lane in enumerate(lanes + [[]]):
                if all(high < other[0] or low > other[1] for other in lane):
                    break
            if k == len(lanes):
                lanes.append([])
            lanes[k].append((low, high, name, at, end))

        # the jumpers at the right, for nets that are their own image
        self.jumpers = []
        x = jumper_x0
        for net, channels in found.items():
            if len(channels) > 1 and self.image(net) == net and net != "VSS":
                self.jumpers.append((net, x))
                links += [(channel, net, x) for channel in channels]
                x += TRACK_PITCH
        vss_x = x

        # spans, the self nets widened to their own image
        spans = {"B": {}, "M": {}, "A": {}}
        order = {"B": [], "M": [], "A": []}
        for channel, net, x in links:
            low, high = spans[channel].get(net, (x, x))
            spans[channel][net] = (min(low, x), max(high, x))
            if net not in order[channel]:
                order[channel].append(net)
        for port in self.ports:
            if not any(port in spans[channel] for channel in spans):
                spans["B"][port] = (x_left, x_left + 1.0)
                order["B"].append(port)

        rows = {channel: self.plan_rows(channel, order[channel], spans[channel]) for channel in spans}
        shielded = [channel for channel in rows if any(shield(key) for row in rows[channel] for key in row)]
        vss = [channel for channel in rows if "VSS" in spans[channel] or channel in shielded]
        if len(vss) > 1 or shielded:
            for channel in vss:
                if "VSS" in spans[channel]:
                    low, high = spans[channel]["VSS"]
                    spans[channel]["VSS"] = (low, max(high, vss_x))
            self.jumpers.append(("VSS", vss_x))

        for channel in spans:
            low = min(span[0] for span in spans[channel].values())
            high = max([span[1] for span in spans[channel].values()] + ([vss_x] if channel in shielded else []))
            for net, (lo, hi) in list(spans[channel].items()):
                if self.image(net) == net:
                    spans[channel][net] = (max(low, min(lo, 2 * axis - hi)), min(high, max(hi, 2 * axis - lo)))
            for row in rows[channel]:
                for key in row:
                    if shield(key):
                        spans[channel][key] = (low, high)

        self.channel_b = Rows("B", rows["B"])
        self.channel_m = Rows("M", rows["M"])
        self.channel_a = Rows("A", rows["A"])
        channels = {"B": self.channel_b, "M": self.channel_m, "A": self.channel_a}
        for name, channel in channels.items():
            channel.span = spans[name]

        # vertical plan
        self.channel_b.y0 = 0.0
        tap_n = self.channel_b.y0 + self.channel_b.height + 0.3
        row_n = tap_n + 1.25
        finger_n = max([device.reach for device in nmos] or [0.3])
        for device in nmos:
            device.y = row_n
        self.channel_m.y0 = row_n + finger_n + 0.6
        row_p = self.channel_m.y0 + self.channel_m.height + 1.0
        finger_p = max([device.reach for device in pmos] or [0.3])
        for device in pmos:
            device.y = row_p
        if pmos:
            b.rect("psd", x_left - 0.18, row_p - 0.3, max(d.x + d.width for d in pmos) + 0.18, row_p + finger_p + 0.3)
        tap_p = row_p + finger_p + 0.85
        well_top = tap_p + 0.4 + 0.35
        jog_y = {}
        for k, lane in enumerate(lanes):
            for _low, _high, name, at, _end in lane:
                jog_y[(name, at)] = well_top + 0.3 + CHANNEL_EDGE + k * TRACK_PITCH
        self.channel_a.y0 = well_top + 0.3 + len(lanes) * TRACK_PITCH
        cap_y = self.channel_a.y0 + self.channel_a.height + 2.4
        for caps, _nets, _x in self.columns:
            y = cap_y
            for cap in caps:
                cap.y = y
                y += cap.l + ROW_GAP

        # transistors
        nmos_through = {(name, x) for up, name, x in self.throughs if not up}
        pmos_through = {(name, x) for up, name, x in self.throughs if up}
        for device in nmos + pmos:
            self.draw_mos(device)
        for device in nmos:
            for x, net in device.columns():
                y = device.y + device.reach - 0.15
                b.via1(x, y)
                b.rect("m1", x - 0.13, y - 0.145, x + 0.13, y + 0.25)
                top = self.channel_m.y(net)
                b.vline("m2", x, y - 0.145, self.pair_ys(self.channel_m, net)[1] + 0.145)
                b.via2(x, top)
                if (net, snap(x)) in nmos_through:
                    # down to channel B on Metal4, over the device
                    b.via2(x, y)
                    b.rect("m3", x - STUB_W / 2, y - 0.145, x + STUB_W / 2, y + 0.43)
                    b.via3(x, y)
                    bottom = self.channel_b.y(net)
                    b.vline("m4", x, self.pair_ys(self.channel_b, net)[0] - 0.145, y + 0.145)
                    b.via3(x, bottom)
            x, y = self.gate_via(device)
            bottom = self.channel_b.y(device.g)
            b.via1(x, y)
            b.vline("m2", x, self.pair_ys(self.channel_b, device.g)[0] - 0.145, y + 0.145)
            b.via2(x, bottom)
        for device in pmos:
            for x, net in device.columns():
                y = device.y + 0.15
                b.square("v1", x, y, VIA)
                b.square("v2", x, y, VIA)
                b.square("v3", x, y, VIA)
                b.rect("m1", x - 0.13, y - 0.25, x + 0.13, y + 0.145)
                b.rect("m2", x - STUB_W / 2, y - 0.43, x + STUB_W / 2, y + 0.145)
                b.rect("m3", x - STUB_W / 2, y - 0.43, x + STUB_W / 2, y + 0.145)
                low = self.channel_m.y(net)
                b.vline("m4", x, self.pair_ys(self.channel_m, net)[0] - 0.145, y + 0.145)
                b.via3(x, low)
                if (net, snap(x)) in pmos_through:
                    self.draw_through(net, snap(x), y, jog_y)
            x, y = self.gate_via(device)
            top = self.channel_a.y(device.g)
            b.via1(x, y)
            b.vline("m2", x, y - 0.145, self.pair_ys(self.channel_a, device.g)[1] + 0.145)
            b.via2(x, top)

        # taps
        tap_left = x_left - 0.6
        if nmos:
            self.draw_tap(tap_left, tap_x + 0.6, tap_n, "p")
            b.via1(tap_x, tap_n + 0.2)
            bottom = self.channel_b.y("VSS")
            b.vline("m2", tap_x, bottom - 0.145, tap_n + 0.345)
            b.via2(tap_x, bottom)
        if pmos:
            self.draw_tap(tap_left, tap_x + 0.6, tap_p, "n")
            b.rect("nwell", tap_left - 0.5, row_p - 0.55, tap_x + 0.6 + 0.5, well_top)
            b.via1(tap_x, tap_p + 0.2)
            top = self.channel_a.y("VDDA")
            b.vline("m2", tap_x, tap_p + 0.055, top + 0.145)
            b.via2(tap_x, top)

        for (caps, _nets, _x), tracks in zip(self.columns, column_tracks):
            self.draw_column(caps, tracks)

        # jumpers; the VSS jumper also holds every shield
        for net, x in self.jumpers:
            ys = [channel.y(key) for channel in channels.values() for key in channel.span
                  if key == net or (net == "VSS" and shield(key))]
            b.vline("m4", x, min(ys) - 0.145, max(ys) + 0.145, TRACK_W)
            for y in ys:
                b.via3(x, y)

        # each port's labelled track, which a level above reaches at its end, and the VSS shields
        self.port_tracks = {}
        self.shield_tracks = [(channel.y(key), low - 0.3, high + 0.3) for channel in channels.values()
                              for key, (low, high) in channel.span.items() if shield(key)]
        for port in self.ports:
            for name in "BMA":
                channel = channels[name]
                if port in channel.span:
                    low, high = channel.span[port]
                    self.port_tracks[port] = (channel.y(port), low - 0.3, high + 0.3)
                    if self.labels:
                        b.label("m3", low, channel.y(port), port)
                    break

        for channel in channels.values():
            channel.draw(b)
        return self

    def rank(self, channel, net):
        """Where a net's row falls in a channel's order, '*' standing for every net not listed."""
        spec = self.order.get(channel, ["*"])
        for name in (net, self.image(net)):
            if name in spec:
                return spec.index(name)
        return spec.index("*") if "*" in spec else len(spec)

    def pair_ys(self, channel, net):
        """The y span of a net's row and its image's, where the two take separate rows.

        Every stub of such a pair is drawn across both rows, so that the p and n stubs pass the
        same tracks and differ only in where their via is.
        """
        ys = [channel.y(name) for name in (net, self.image(net)) if name in channel.row_of]
        return min(ys), max(ys)

    def draw_column(self, caps, tracks):
        """Cell's capacitor column, each track drawn down across its pair's rows."""
        b = self.builder
        low = self.channel_a
        primary, drawn = self.column_plan(caps, tracks)
        reach = {}
        for cap in caps:
            b.pcell("cmim", {"w": f"{cap.w:g}u", "l": f"{cap.l:g}u"}, cap.x, cap.y)
            xb = primary[cap.bottom]
            yb = cap.y + cap.l + PLATE_MARGIN / 2
            b.via4(xb, yb)
            reach[xb] = max(reach.get(xb, yb), yb)
            xt = primary[cap.top]
            yt = cap.y - ISLAND_DROP
            b.square("m5", xt, yt, ISLAND)
            b.square("tv1", xt, yt, 0.42)
            b.via4(xt, yt)
            b.rect("tm1", xt - TAB_W / 2, yt - TAB_BELOW_TV1, xt + TAB_W / 2, cap.y + TOP_INSET + 1.0)
            reach[xt] = max(reach.get(xt, yt), yt)
        column_top = caps[-1].y + caps[-1].l + PLATE_MARGIN / 2
        for net, x in drawn:
            y = low.y(net)
            b.vline("m4", x, self.pair_ys(low, net)[0] - 0.145, reach.get(x, column_top) + 0.145, TRACK_W)
            b.via3(x, y)

    def column_plan(self, caps, tracks):
        """The primary track of every net of a column, and the tracks that reach channel A."""
        centre = sum(x for _n, x in tracks) / len(tracks)
        primary = {}
        for net, x in sorted(tracks, key=lambda track: abs(track[1] - centre)):
            primary.setdefault(net, x)
        used = {primary[net] for cap in caps for net in (cap.top, cap.bottom)}
        drawn = [(net, x) for net, x in tracks if x in used or primary[net] != x]
        return primary, drawn

    def draw_through(self, net, x, y, jog_y):
        """A PMOS column's Metal4 on up to channel A, by way of its jog if it has one."""
        b = self.builder
        top = self.channel_a.y(net)
        high = self.pair_ys(self.channel_a, net)[1]
        end = next((e for name, at, e in self.jogs if name == net and at == x), x)
        if end == x:
            b.vline("m4", x, y - 0.145, high + 0.145)
        else:
            lane = jog_y[(net, x)]
            b.vline("m4", x, y - 0.145, lane + 0.145)
            b.via3(x, lane)
            b.rect("m3", min(x, end) - 0.3, lane - TRACK_W / 2, max(x, end) + 0.3, lane + TRACK_W / 2)
            b.via3(end, lane)
            b.vline("m4", end, lane - 0.145, high + 0.145)
        b.via3(end, top)

    def through_column(self, net, row, lower, own, taken):
        """A column of net left of the axis, and the x where it rises into channel A.

        The rise must keep clear of the capacitor tracks that come down to lower rows, and its image
        of those and of the net's own tracks. A column that needs no jog wins, the one farthest
        from its gate stub first; otherwise the shortest jog.
        """
        axis = self.axis

        def clear(x):
            return (x < axis - 0.3 and all(abs(x - other) > CLEAR for other in lower + taken)
                    and all(abs(2 * axis - x - other) > CLEAR for other in lower + own + taken))

        best = None
        for device in row:
            gate_x = self.gate_via(device)[0]
            for x, name in device.columns():
                x = snap(x)
                if name != net or x > axis or any(abs(x - other) <= CLEAR for other in taken):
                    continue
                # a jog under 0.5 um would bring its two Metal4 ends too close
                for step in [0] + list(range(10, 81)):
                    to = [x] if step == 0 else [snap(x - step * 0.05), snap(x + step * 0.05)]
                    to = [t for t in to if clear(t)]
                    if to:
                        score = (step, -abs(x - gate_x))
                        if best is None or score < best[0]:
                            best = (score, x, to[0])
                        break
        if best is None:
            raise RuntimeError(f"{self.builder.cell.name}: no column to take {net} across")
        return best[1], best[2]

    def plan_rows(self, channel, first_seen, spans):
        """Rows bottom to top from the cell's order ('*' for the rest, '|' for a VSS shield)."""
        spec = self.order.get(channel, ["*"])
        listed = set()
        for token in spec:
            listed |= {token, self.image(token)}
        entries, done = [], set()
        for token in spec:
            if token == "*":
                for net in first_seen:
                    if net not in listed and net not in done:
                        entries.append(net)
                        done |= {net, self.image(net)}
            elif token == "|" or token in spans or self.image(token) in spans:
                entries.append(token)
        rows = []
        for entry in entries:
            if entry == "|":
                rows.append(["|"])
                continue
            p, n = entry, self.image(entry)
            if p == n:
                rows.append([p])
                continue
            if n in self.left:
                p, n = n, p
            both = p in spans and n in spans
            split = both and (spans[p][1] + 0.6 < self.axis < spans[n][0] - 0.6)
            guard = not split or p in self.shielded
            if guard:
                rows.append(["|"])
            if split or not both:
                rows.append([net for net in (p, n) if net in spans])
            else:
                rows += [[p], ["|"], [n]]
            if guard:
                rows.append(["|"])
        merged = []
        for row in rows:
            if row == ["|"] and merged and merged[-1][0].startswith("|"):
                continue
            merged.append(row)
        count = 0
        for row in merged:
            if row == ["|"]:
                row[0] = f"|{count}"
                count += 1
        return merged
