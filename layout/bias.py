# Bias cell layout from IHP's PCells, written to build/gds/bias.gds.

import os
import sys

import pya

sys.path.insert(0, os.path.join(os.getcwd(), "layout"))

from draw import TRACK_PITCH, TRACK_W, Cap, Cell, Mos, place_row, snap  # noqa: E402

OUT = os.path.join(os.getcwd(), "build", "gds")

# rppd unit 0.5 um x 30 um: Metal1 heads centred 0.28 um outside the body, body 0.5 um wide
RES_W = 0.5
RES_L = 30.0
HEAD = 0.28
RES_PITCH = 1.5
# the array's top heads sit this far under channel B
RES_DROP = 1.0

# one row of units: s for R (4 Ru from nr), r for the replica's 10 Ru from nrr, D for dummies.
# Both chains have their centroid in the middle of the row.
RES_ROW = "DrrsrrsrrsrrsrrD"


class Resistor:
    def __init__(self, name, top, bottom):
        self.name, self.top, self.bottom = name, top, bottom
        self.x = 0.0


def chain(prefix, first, count, local):
    """Units in series from net first to VSS, turning at alternate ends, so both ends are at the top."""
    units = []
    nets = [first] + [f"{local}{k}" for k in range(1, count)] + ["VSS"]
    for k in range(count):
        a, b = nets[k], nets[k + 1]
        top, bottom = (a, b) if k % 2 == 0 else (b, a)
        units.append(Resistor(f"{prefix}{k + 1}", top, bottom))
    return units


class BiasCell(Cell):
    """The two-row cell with the resistor array under channel B."""

    def __init__(self, layout, name, nmos, pmos, caps, ports, resistors, x0):
        super().__init__(layout, name, nmos, pmos, caps, ports)
        self.resistors = resistors
        for k, unit in enumerate(resistors):
            unit.x = x0 + k * RES_PITCH

    def below(self):
        nets = [unit.top for unit in self.resistors if unit.top not in ("VSS", None)]
        return list(dict.fromkeys(nets))

    def draw_below(self):
        b = self.builder
        channel = self.channel_b
        head_top = channel.y0 - RES_DROP
        y0 = head_top - HEAD - RES_L
        head_bottom = y0 - HEAD

        # bottom links on Metal2 tracks, shared by links that do not overlap
        links = {}
        for unit in self.resistors:
            if unit.bottom is not None:
                links.setdefault(unit.bottom, []).append(unit.x + RES_W / 2)
        tracks = []
        assigned = {}
        for net, xs in sorted(links.items(), key=lambda item: min(item[1])):
            low, high = min(xs), max(xs)
            for k, end in enumerate(tracks):
                if end + 1.0 < low:
                    tracks[k] = high
                    assigned[net] = k
                    break
            else:
                assigned[net] = len(tracks)
                tracks.append(high)
        track_y = {net: head_bottom - 1.0 - k * TRACK_PITCH for net, k in assigned.items()}
        tap_y = head_bottom - 1.0 - len(tracks) * TRACK_PITCH - 0.5

        for unit in self.resistors:
            b.pcell("rppd", {"w": f"{RES_W:g}u", "l": f"{RES_L:g}u"}, unit.x, y0)
            xc = unit.x + RES_W / 2

            # top head onto its channel B track, Metal1 up to a via stack
            y = channel.y(unit.top)
            b.vline("m1", xc, head_top - 0.15, y + 0.145)
            b.via1(xc, y)
            b.via2(xc, y)
            # the stack's own Metal2 is under Metal2's minimum area
            b.rect("m2", xc - 0.3, y - 0.145, xc + 0.3, y + 0.145)
            channel.reach(unit.top, xc)

            # a dummy is shorted by Metal1 down to the substrate tap; a unit links at the bottom
            if unit.bottom is None:
                b.rect("m1", unit.x + 0.02, tap_y + 0.2, unit.x + RES_W - 0.02, head_top + 0.15)
                continue
            y = track_y[unit.bottom]
            b.vline("m1", xc, y - 0.145, head_bottom + 0.15)
            b.via1(xc, y)

        for net, xs in links.items():
            y = track_y[net]
            b.rect("m2", min(xs) - 0.15, y - TRACK_W / 2, max(xs) + 0.15, y + TRACK_W / 2)

        # substrate tap under the array, tied to VSS through the dummies
        left = self.resistors[0].x - 0.3
        right = self.resistors[-1].x + RES_W + 0.3
        self.draw_tap(left, right, tap_y, "p")


def resistors():
    s = iter(chain("xr_s", "nr", 4, "nr"))
    r = iter(chain("xr_r", "nrr", 10, "nrr"))
    row = []
    for kind in RES_ROW:
        if kind == "D":
            row.append(Resistor("dummy", "VSS", None))
        else:
            row.append(next(s if kind == "s" else r))
    return row


def bias(layout):
    def n(name, d, g, s, w, l):
        return Mos(name, "n", d, g, s, w, l)

    def p(name, d, g, s, w, l):
        return Mos(name, "p", d, g, s, w, l)

    # core: K = 4 and the half-scale replica around xm_n1, common centroid between dummies
    core = [n("dummy_l", "VSS", "VSS", "VSS", 4, 2)]
    units = {"a": 0, "b": 0}
    for kind in "abaXaba":
        if kind == "X":
            core.append(n("xm_n1", "ng", "ng", "VSS", 4, 2))
        elif kind == "a":
            units["a"] += 1
            core.append(n(f"xm_n2_u{units['a']}", "n2d", "ng", "nr", 4, 2))
        else:
            units["b"] += 1
            core.append(n(f"xm_rep_u{units['b']}", "cmp", "ng", "nrr", 4, 2))
    core.append(n("dummy_r", "VSS", "VSS", "VSS", 4, 2))

    nmos = core + [
        n("xm_pd_ng", "ng", "en_b", "VSS", 0.3, 0.13),
        n("xm_pd_n2d", "n2d", "en_b", "VSS", 0.3, 0.13),
        n("xm_pd_cmp", "cmp", "en_b", "VSS", 0.5, 0.13),
        n("xm_st", "pg", "st", "VSS", 0.3, 2),
        n("xm_st_na", "st", "cmp", "VSS", 0.3, 0.5),
        n("xm_st_nb", "st", "en_b", "VSS", 0.3, 0.13),
        n("xm_bk1_n", "bok_b", "cmp", "VSS", 0.3, 0.5),
        n("xm_bk2_n", "BOK", "bok_b", "VSS", 0.3, 0.13),
        n("xm_eni_n", "en_b", "EN", "VSS", 0.3, 0.13),
        n("xm_ena_n", "en_a", "en_b", "VSS", 0.3, 0.13),
    ]

    # mirror: outputs outside, the half-unit BOK copy in the middle
    pmos = [
        p("dummy_l", "VDDA", "VDDA", "VDDA", 2, 2),
        p("xm_ib1", "IB1", "pg", "VDDA", 2, 2),
        p("xm_p1", "ng", "pg", "VDDA", 2, 2),
        p("xm_bok_p", "cmp", "pg", "VDDA", 1, 2),
        p("xm_p2", "pg", "pg", "VDDA", 2, 2),
        p("xm_ib2", "IB2", "pg", "VDDA", 2, 2),
        p("dummy_r", "VDDA", "VDDA", "VDDA", 2, 2),
        p("xm_cut2", "n2d", "en_b", "pg", 2, 0.13),
        p("xm_pd_pg", "pg", "en_a", "VDDA", 0.5, 0.13),
        p("xm_st_pa", "st_m", "cmp", "VDDA", 0.3, 0.5),
        p("xm_st_pb", "st", "en_b", "st_m", 0.3, 0.5),
        p("xm_bk1_p", "bok_b", "cmp", "VDDA", 0.3, 0.5),
        p("xm_bk2_p", "BOK", "bok_b", "VDDA", 0.6, 0.13),
        p("xm_eni_p", "en_b", "EN", "VDDA", 0.3, 1),
        p("xm_ena_p", "en_a", "en_b", "VDDA", 0.3, 0.13),
    ]
    core_width = place_row(core, 0.0)
    place_row(nmos[len(core):], core_width + 1.2)
    mirror_width = place_row(pmos[:7], (core_width - sum(d.width for d in pmos[:7]) - 3.6) / 2)
    place_row(pmos[7:], max(mirror_width, core_width) + 1.2)

    caps = [Cap("xc_pg", "VDDA", "pg", 10), Cap("xc_ng", "ng", "VSS", 10)]
    row = resistors()
    array_width = (len(row) - 1) * RES_PITCH + RES_W
    ports = "VDDA VSS EN IB1 IB2 BOK".split()
    cell = BiasCell(layout, "bias", nmos, pmos, caps, ports, row, snap((core_width - array_width) / 2))
    caps_width = sum(cap.w for cap in caps) + 1.8
    return cell.build(cap_gap=1.8, cap_x0=snap((core_width - caps_width) / 2)).builder.cell


def main():
    os.makedirs(OUT, exist_ok=True)
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    cell = bias(layout)
    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    options.clear_cells()
    options.add_cell(cell.cell_index())
    layout.write(os.path.join(OUT, "bias.gds"), options)


main()
