# First integrator layout: ota1, cmfb and sc1 from IHP's PCells, written to build/gds.

import os
import sys

import pya

sys.path.insert(0, os.path.join(os.getcwd(), "layout"))

from draw import TRACK_PITCH, TRACK_W, Builder, Cap, MirrorCell, Mos, place_row, place_slots, snap  # noqa: E402

OUT = os.path.join(os.getcwd(), "build", "gds")

# input chopper PMOS width: it carries the chopper at VCM, where the NMOS is off at ss 0 C
CHI_P = 2


def gate(name, a, b, on, off, wn=0.3, wp=0.6):
    """A transmission gate as the schematic writes it: NMOS name_n and PMOS name_p from a to b."""
    return (Mos(f"{name}_n", "n", a, on, b, wn, 0.13), Mos(f"{name}_p", "p", a, off, b, wp, 0.13))


def place_mirror(devices, axis, gap=0.6):
    """A row that is its own mirror image, centred on axis; the middle gap takes up half a grid step."""
    width = sum(device.width for device in devices) + gap * (len(devices) - 1)
    extra = 0.0 if abs(snap(axis - width / 2) - (axis - width / 2)) < 1e-6 else 0.005
    x = snap(axis - (width + extra) / 2)
    for k, device in enumerate(devices):
        device.x = x
        x += device.width + gap + (extra if k == len(devices) // 2 - 1 else 0.0)


def mirror_columns(left, axis, gap):
    """Capacitor columns (caps, nets) from the axis outwards on the left, and their images."""
    columns = []
    x = axis - gap / 2
    for caps, nets, image_caps, image_nets in left:
        width = max(cap.w for cap in caps)
        x -= width
        columns.append((caps, nets, snap(x)))
        columns.append((image_caps, image_nets, snap(2 * axis - x - width)))
        x -= gap
    return columns


def cmfb(layout, labels=True):
    # p side left, n side mirrored on the right, the CMC reset in the middle
    slots = [
        gate("p1_op", "OUTP", "crp_o", "P1", "P1B"),
        gate("p2_op", "VCM", "crp_o", "P2", "P2B"),
        gate("rst_op", "VCM", "crp_o", "RST", "RSTB"),
        gate("p1_cp", "CMC", "crp_c", "P1", "P1B"),
        gate("p2_cp", "VBC", "crp_c", "P2", "P2B"),
        gate("rst_cp", "VBC", "crp_c", "RST", "RSTB"),
        gate("rst_cmc", "CMC", "VBC", "RST", "RSTB"),
        gate("rst_cn", "VBC", "crn_c", "RST", "RSTB"),
        gate("p2_cn", "VBC", "crn_c", "P2", "P2B"),
        gate("p1_cn", "CMC", "crn_c", "P1", "P1B"),
        gate("rst_on", "VCM", "crn_o", "RST", "RSTB"),
        gate("p2_on", "VCM", "crn_o", "P2", "P2B"),
        gate("p1_on", "OUTN", "crn_o", "P1", "P1B"),
    ]
    width = place_slots(slots, 0.0)
    axis = width / 2

    # Cc 100 fF and Cr 50 fF, top plate first as in the schematic; the n side's tracks mirrored
    caps = [
        Cap("c_cc_p", "OUTP", "CMC", 8.165),
        Cap("c_cr_p", "crp_o", "crp_c", 5.774),
        Cap("c_cr_n", "crn_o", "crn_c", 5.774),
        Cap("c_cc_n", "OUTN", "CMC", 8.165),
    ]
    columns = mirror_columns([
        ([caps[1]], ["crp_c", "crp_o"], [caps[2]], ["crn_o", "crn_c"]),
        ([caps[0]], ["CMC", "OUTP"], [caps[3]], ["OUTN", "CMC"]),
    ], axis, 1.6)
    ports = "VDDA VSS OUTP OUTN CMC VCM VBC P1 P1B P2 P2B RST RSTB".split()
    pairs = [("OUTP", "OUTN"), ("crp_o", "crn_o"), ("crp_c", "crn_c")]
    cell = MirrorCell(layout, "cmfb", [n for n, _p in slots], [p for _n, p in slots], caps, ports, columns,
                      pairs, axis)
    cell.labels = labels
    return cell.build()


# sc1's capacitor array, top row first: Cs1 (S for the p side, s for the n side) interleaved in the
# middle of Ci1 (I, i), common centroid, inside one ring of dummies (D)
ARRAY = [
    "DDDDDDDDDDDD",
    "DIiIiIiIiIiD",
    "DiIiIiIiIiID",
    "DIiIsSsSiIiD",
    "DiIiSsSsIiID",
    "DIiIsSsSiIiD",
    "DiIiSsSsIiID",
    "DIiIiIiIiIiD",
    "DiIiIiIiIiID",
    "DDDDDDDDDDDD",
]

# (top plate, bottom plate) of each kind of unit; a dummy has both plates on VSS
UNIT = {"S": ("tp", "bp"), "s": ("tn", "bn"), "I": ("VGN", "OUTP"), "i": ("VGP", "OUTN"), "D": ("VSS", "VSS")}

# the Metal4 tracks under every column, the p side mirrored by the n side. During the transfer tp
# joins VGN, so VSS shields keep that node's tracks off bp (a parasitic Cs1) and OUTP (a parasitic
# Ci1); beside each other, the first layout put about 170 fF across each Ci1.
COLUMN_NETS = ["OUTP", "bp", "VSS", "VGN", "tp", "VSS", "tn", "VGP", "VSS", "bn", "OUTN"]


def sc1(layout, labels=True):
    # p side left, n side mirrored on the right; tg and rg side by side, so that the virtual
    # ground's tracks pass no other column
    slots = [
        gate("in_p", "INP", "bp", "P1", "P1B", 1.0, 2.0),
        gate("dpp", "VREFP", "bp", "DP", "DPB", 0.3, 2.0),
        gate("dnp", "VREFN", "bp", "DN", "DNB", 1.0, 0.6),
        gate("rbp", "VCM", "bp", "RST", "RSTB"),
        gate("tv_p", "VCM", "tp", "P1E", "P1EB"),
        gate("rtp", "VCM", "tp", "RST", "RSTB"),
        gate("tg_p", "VGN", "tp", "P2E", "P2EB"),
        gate("rgn", "VCM", "VGN", "RST", "RSTB"),
        gate("rop", "OUTP", "VCM", "RST", "RSTB", 0.5, 1.0),
        gate("ron", "OUTN", "VCM", "RST", "RSTB", 0.5, 1.0),
        gate("rgp", "VCM", "VGP", "RST", "RSTB"),
        gate("tg_n", "VGP", "tn", "P2E", "P2EB"),
        gate("rtn", "VCM", "tn", "RST", "RSTB"),
        gate("tv_n", "VCM", "tn", "P1E", "P1EB"),
        gate("rbn", "VCM", "bn", "RST", "RSTB"),
        gate("dpn", "VREFN", "bn", "DP", "DPB", 1.0, 0.6),
        gate("dnn", "VREFP", "bn", "DN", "DNB", 0.3, 2.0),
        gate("in_n", "INN", "bn", "P1", "P1B", 1.0, 2.0),
    ]

    # 62.5 fF units, one cap_cmim each; a column lists its units bottom to top
    columns = []
    for c in range(len(ARRAY[0])):
        units = []
        for r in reversed(range(len(ARRAY))):
            top, bottom = UNIT[ARRAY[r][c]]
            units.append(Cap(f"c_{r}_{c}", top, bottom, 6.4))
        columns.append((units, COLUMN_NETS, c * (6.4 + 1.6)))
    axis = (len(ARRAY[0]) * 6.4 + (len(ARRAY[0]) - 1) * 1.6) / 2

    place_mirror([n for n, _p in slots], axis)
    place_mirror([p for _n, p in slots], axis)
    ports = ("VDDA VSS INP INN VREFP VREFN VCM VGP VGN OUTP OUTN P1 P1B P1E P1EB P2 P2B P2E P2EB "
             "DP DPB DN DNB RST RSTB").split()
    caps = [cap for units, _nets, _x in columns for cap in units]
    pairs = [("INP", "INN"), ("bp", "bn"), ("tp", "tn"), ("VGN", "VGP"), ("OUTP", "OUTN"), ("DP", "DN"),
             ("DPB", "DNB")]
    order = {"M": ["*", "VGN"], "A": ["VDDA", "*", "VGN", "tp", "bp", "OUTP", "VSS"]}
    cell = MirrorCell(layout, "sc1", [n for n, _p in slots], [p for _n, p in slots], caps, ports, columns,
                      pairs, axis, order, shielded=["VGN", "tp"])
    cell.labels = labels
    return cell.build()


def ota1(layout, labels=True):
    def n(name, d, g, s, w, l, ng=1):
        return Mos(name, "n", d, g, s, w, l, ng)

    def p(name, d, g, s, w, l, ng=1):
        return Mos(name, "p", d, g, s, w, l, ng)

    # bias, at the left of the mirrored core
    bias_n = [
        n("en_inv", "enb", "EN", "VSS", 0.3, 0.13),
        n("en_buf", "en_a", "enb", "VSS", 0.3, 0.13),
        n("pd_ib", "IB", "enb", "VSS", 0.3, 0.13),
        n("pd_vbc", "VBC", "enb", "VSS", 0.3, 0.13),
        n("ib_dio", "IB", "IB", "VSS", 2, 2, 2),
        n("vbp_mir", "vbp", "IB", "VSS", 2, 2, 2),
        n("vcp_mir", "vcp", "IB", "VSS", 1, 2),
        n("rep_tail", "rep_t", "IB", "VSS", 1, 2),
        n("rep_snk", "VBC", "VBC", "VSS", 4, 2, 2),
    ]
    bias_p = [
        p("en_inv", "enb", "EN", "VDDA", 0.6, 0.13),
        p("en_buf", "en_a", "enb", "VDDA", 0.6, 0.13),
        p("pd_vbp", "vbp", "en_a", "VDDA", 0.3, 0.13),
        p("pd_vcp", "vcp", "en_a", "VDDA", 0.3, 0.13),
        p("vbp_dio", "vbp", "vbp", "VDDA", 8, 2, 2),
        p("vcp_dio", "vcp", "vcp", "VDDA", 0.22, 1),
        p("rep_src", "rep_f", "vbp", "VDDA", 9.143, 2, 2),
        p("rep_pc", "VBC", "vcp", "rep_f", 13.714, 1, 2),
    ]

    # input pair: each side as four PCells of two 5 um fingers between dummies, ABBA BAAB so that
    # the b side is the mirror image of the a side and both have their centroid on the axis
    pair = [n("in_dummy_l", "VSS", "VSS", "VSS", 5, 1)]
    for k, side in enumerate("abbabaab"):
        drain, gate_net = ("pa", "ga") if side == "a" else ("pb", "gb")
        pair.append(n(f"in_{side}{k}", drain, gate_net, "tail", 10, 1, 2))
    pair.append(n("in_dummy_r", "VSS", "VSS", "VSS", 5, 1))

    # the tail in two halves at the ends; the choppers with ga and gb on the columns next to the pair,
    # the input cascodes outside them, and the output chopper between the NMOS cascodes and the sinks
    core_n = [
        n("tail_l", "tail", "IB", "VSS", 7, 2, 7),
        n("pd_fa", "fa", "enb", "VSS", 0.3, 0.13),
        n("pd_bna", "bna", "enb", "VSS", 0.3, 0.13),
        n("bst_a", "bna", "na", "VSS", 3, 2, 2),
        n("snk_a", "na", "CMC", "VSS", 28, 2, 14),
        n("cho_a_an", "da", "CHA", "OUTN", 2, 0.13),
        n("cho_b_ap", "da", "CHB", "OUTP", 2, 0.13),
        n("nc_a", "da", "bna", "na", 32, 0.5, 8),
        n("ic_a", "fa", "vbp", "pa", 20, 0.5, 4),
        n("chi_a_pa", "ga", "CHA", "INP", 0.5, 0.13),
        n("chi_b_na", "ga", "CHB", "INN", 0.5, 0.13),
        n("rep_in_a", "rep_f", "ga", "rep_t", 2.857, 1),
        *pair,
        n("rep_in_b", "rep_f", "gb", "rep_t", 2.857, 1),
        n("chi_b_pb", "gb", "CHB", "INP", 0.5, 0.13),
        n("chi_a_nb", "gb", "CHA", "INN", 0.5, 0.13),
        n("ic_b", "fb", "vbp", "pb", 20, 0.5, 4),
        n("nc_b", "db", "bnb", "nb", 32, 0.5, 8),
        n("cho_b_bn", "db", "CHB", "OUTN", 2, 0.13),
        n("cho_a_bp", "db", "CHA", "OUTP", 2, 0.13),
        n("snk_b", "nb", "CMC", "VSS", 28, 2, 14),
        n("bst_b", "bnb", "nb", "VSS", 3, 2, 2),
        n("pd_bnb", "bnb", "enb", "VSS", 0.3, 0.13),
        n("pd_fb", "fb", "enb", "VSS", 0.3, 0.13),
        n("tail_r", "tail", "IB", "VSS", 7, 2, 7),
    ]
    core_p = [
        p("bst_ld_a", "bna", "vbp", "VDDA", 8, 2, 2),
        p("src_a", "fa", "vbp", "VDDA", 64, 2, 16),
        p("cho_a_an", "da", "CHAB", "OUTN", 4, 0.13),
        p("cho_b_ap", "da", "CHBB", "OUTP", 4, 0.13),
        p("pc_a", "da", "vcp", "fa", 96, 1, 16),
        p("chi_a_pa", "INP", "CHAB", "ga", CHI_P, 0.13),
        p("chi_b_na", "INN", "CHBB", "ga", CHI_P, 0.13),
        p("chi_b_pb", "INP", "CHBB", "gb", CHI_P, 0.13),
        p("chi_a_nb", "INN", "CHAB", "gb", CHI_P, 0.13),
        p("pc_b", "db", "vcp", "fb", 96, 1, 16),
        p("cho_b_bn", "db", "CHBB", "OUTN", 4, 0.13),
        p("cho_a_bp", "db", "CHAB", "OUTP", 4, 0.13),
        p("src_b", "fb", "vbp", "VDDA", 64, 2, 16),
        p("bst_ld_b", "bnb", "vbp", "VDDA", 8, 2, 2),
    ]

    # bias caps above the bias devices, Cc on the axis
    caps = [
        Cap("c_vbp", "VDDA", "vbp", 8.2),
        Cap("c_vcp", "VDDA", "vcp", 8.2),
        Cap("c_vbc", "VBC", "VSS", 11.5),
        Cap("c_comp_p", "OUTP", "OUTN", 7),
        Cap("c_comp_n", "OUTN", "OUTP", 7),
    ]
    bias_width = max(place_row(bias_n, 0.0), place_row(bias_p, 0.0), sum(cap.w + 1.8 for cap in caps[:3]))
    half = max(sum(d.width + 0.6 for d in core) for core in (core_n, core_p)) / 2
    axis = snap(bias_width + 1.0 + half)
    place_mirror(core_n, axis)
    place_mirror(core_p, axis)
    columns = [([cap], [cap.bottom, cap.top], snap(k * (8.2 + 1.8))) for k, cap in enumerate(caps[:3])]
    columns += mirror_columns([([caps[3]], ["OUTN", "OUTP"], [caps[4]], ["OUTN", "OUTP"])], axis, 1.8)

    ports = "VDDA VSS EN IB INP INN OUTP OUTN CMC VBC CHA CHAB CHB CHBB".split()
    pairs = [("ga", "gb"), ("INP", "INN"), ("OUTN", "OUTP"), ("fa", "fb"), ("pa", "pb"), ("da", "db"),
             ("na", "nb"), ("bna", "bnb")]
    order = {
        "B": ["VSS", "*", "ga"],
        "M": ["VSS", "IB", "enb", "na", "bna", "rep_t", "tail", "pa", "fa", "*", "rep_f", "ga", "INP",
              "OUTN", "da", "VBC", "vbp", "vcp", "en_a", "VDDA"],
        "A": ["VDDA", "*", "OUTN"],
    }
    cell = MirrorCell(layout, "ota1", bias_n + core_n, bias_p + core_p, caps, ports, columns, pairs, axis,
                      order, shielded=["ga", "INP"])
    cell.labels = labels
    return cell.build()


BUILDERS = {"cmfb": cmfb, "sc1": sc1, "ota1": ota1}

# int1's nets as each cell names its ports (circuits/int1.spice); the rest keep their names
NETS = {
    "ota1": {"INP": "vgp", "INN": "vgn", "CMC": "cmc", "VBC": "vbc"},
    "cmfb": {"CMC": "cmc", "VBC": "vbc"},
    "sc1": {"VGP": "vgp", "VGN": "vgn"},
}
INT1_PORTS = ("VDDA VSS EN IB INP INN VREFP VREFN VCM OUTP OUTN P1 P1B P1E P1EB P2 P2B P2E P2EB DP DPB DN DNB "
              "RST RSTB CHA CHAB CHB CHBB").split()

# Metal4 trunks on the left from the cells outwards, the right side their mirror image. The
# virtual ground and the output each run between VSS shields, inside the phase lines.
TRUNKS = ["VSS", "vgn", "VSS", "OUTP", "VSS", "cmc", "vbc", "VCM", "VDDA", "VSS", "P1", "P1B", "P2", "P2B", "RST",
          "RSTB"]
IMAGE = {"vgn": "vgp", "OUTP": "OUTN"}

# cmfb at the bottom, ota1 mirrored above it so that its virtual ground and output sides match
# sc1's, and sc1 on top; the three share one axis at x = 0
STACK = [("cmfb", False), ("ota1", True), ("sc1", False)]
STACK_GAP = 5.0
TRUNK_MARGIN = 2.0


def int1(layout):
    top = Builder(layout, "int1")
    stubs = {}
    edge = 0.0
    y = 0.0
    placed = []
    for name, mirror in STACK:
        cell = BUILDERS[name](layout, labels=False)
        box = cell.builder.cell.dbbox()
        if mirror:
            trans = pya.DTrans(pya.DTrans.M90, pya.DVector(snap(cell.axis), snap(y - box.bottom)))
        else:
            trans = pya.DTrans(pya.DVector(snap(-cell.axis), snap(y - box.bottom)))
        top.cell.insert(pya.DCellInstArray(cell.builder.cell.cell_index(), trans))
        placed.append((name, cell, trans))
        outline = trans * box
        edge = max(edge, -outline.left, outline.right)
        y = outline.top + STACK_GAP

    # each port track's ends at the level of int1, by side
    for name, cell, trans in placed:
        for port, (track_y, low, high) in cell.port_tracks.items():
            net = NETS[name].get(port, port)
            ends = []
            for x, side in ((low, "left"), (high, "right")):
                if cell.side(port) in (side, "both"):
                    point = trans * pya.DPoint(x, track_y)
                    ends.append((point.x, point.y))
            stubs.setdefault(net, []).extend(ends)

    # The cells' VSS shields run on out to the inner VSS trunk on both sides, because they end
    # unevenly inside ota1 (bias on one side) and would leave one side of a pair less shielded.
    x0 = snap(edge + TRUNK_MARGIN)
    shields = []
    for _name, cell, trans in placed:
        for track_y, low, high in cell.shield_tracks:
            for x in (low, high):
                point = trans * pya.DPoint(x, track_y)
                shields.append((point.x, point.y))
    for ex, ey in shields:
        x = x0 if ex > 0 else -x0
        top.rect("m3", ex, ey - TRACK_W / 2, x + (0.3 if ex > 0 else -0.3), ey + TRACK_W / 2)
        top.via3(x, ey)

    # trunks and the stubs that reach them
    for k, net in enumerate(TRUNKS):
        for sign, name in ((-1, net), (1, IMAGE.get(net, net))):
            x = sign * (x0 + k * TRACK_PITCH)
            ends = [(ex, ey) for ex, ey in stubs.get(name, []) if (ex < 0) == (sign < 0)]
            if not ends:
                raise RuntimeError(f"int1: no track of {name} on the {'left' if sign < 0 else 'right'}")
            ys = [ey for _ex, ey in ends]
            if name == "VSS" and k == 0:
                ys += [ey for ex, ey in shields if (ex < 0) == (sign < 0)]
            top.vline("m4", x, min(ys) - 0.145, max(ys) + 0.145, TRACK_W)
            for ex, ey in ends:
                top.rect("m3", ex, ey - TRACK_W / 2, x + sign * 0.3, ey + TRACK_W / 2)
                top.via3(x, ey)

    # ports, each labelled once on its first track end
    for port in INT1_PORTS:
        if port not in stubs:
            raise RuntimeError(f"int1: no cell has a track of {port}")
        ex, ey = stubs[port][0]
        top.label("m3", ex, ey, port)
    return top.cell


def new_layout():
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


def write(layout, cell, path):
    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    options.clear_cells()
    options.add_cell(cell.cell_index())
    layout.write(path, options)


def main():
    os.makedirs(OUT, exist_ok=True)
    for name, builder in BUILDERS.items():
        layout = new_layout()
        write(layout, builder(layout).builder.cell, os.path.join(OUT, f"{name}.gds"))
    layout = new_layout()
    write(layout, int1(layout), os.path.join(OUT, "int1.gds"))


main()
