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

    @property
    def pitch(self):
        return self.l + 0.38

    @property
    def width(self):
        return 0.3 + self.ng * self.pitch

    def columns(self):
        """(x centre, net) of every source and drain column, left to right."""
        return [(self.x + 0.15 + k * self.pitch, self.s if k % 2 == 0 else self.d) for k in range(self.ng + 1)]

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
        x = centres[len(centres) // 2]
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
