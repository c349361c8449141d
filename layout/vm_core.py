"""Vector-modulator core of the phaser, drawn from the SG13_dev PCells."""

import os

import pya

PITCH_X = 5.8  # unit rings shared side by side
PITCH_Y = 6.21  # unit rings shared row over row
UNITS = 8  # columns of a collector-node group
WIDTH = PITCH_X * (4 * UNITS - 1)  # I half mirrors onto Q half about WIDTH / 2
ROW_Y = (PITCH_Y, 2 * PITCH_Y)  # row 0 collects on out_p, row 1 on out_n
AUX_COLUMN = (4, 3)  # auxiliary unit of each row, one each side of the group centre
PAIR_EMITTERS = 4  # 125 uA an emitter at 0.5 mA full scale; half the collector capacitance of eight
PAIR_WIDTH = 1.85 * (PAIR_EMITTERS - 1)  # first to last emitter
CAP_SIDE = 2.2  # 7.6 fF, the pair's base-collector capacitance
LINK_WIDTH = 0.8  # 1.6 mA on Metal2, over the 1.2 mA a node takes at an extreme code
UNIT_CURRENT = 0.15  # mA, a row of eight units taking a whole 1.2 mA node
OUTPUT_GAP = (2.5, 4.5)  # output riser of each row, in the gap between two columns
TIE_Y = (ROW_Y[0] - 2.88, ROW_Y[0] + 3.33, ROW_Y[1] + 3.33)  # shared horizontal ring segments

LAYERS = {
    "Cont": 6, "Metal1": 8, "Via1": 19, "Metal2": 10, "Via2": 29, "Metal3": 30, "Via3": 49,
    "Metal4": 50, "Via4": 66, "Metal5": 67, "TopVia1": 125, "TopMetal1": 126,
}
STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]

# M3 base buses and M5 output buses above the unit rows
# The output buses run the whole width, so they sit 3.6 um apart to keep their coupling small.
BUS_Y = {"bm_p": 16.6, "bm_n": 17.4, "ba_p": 18.2, "ba_n": 19.0, "out_p": 20.2, "out_n": 23.8}

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("vm_core")


def nm(value):
    return int(round(value * 1000))


def layer(name, purpose=0):
    return layout.layer(LAYERS[name], purpose)


class Half:
    """One path, drawn in I coordinates and mirrored onto the right for Q."""

    def __init__(self, mirrored, names):
        self.mirrored = mirrored
        self.names = names

    def x(self, value):
        return WIDTH - value if self.mirrored else value

    def box(self, name, x1, y1, x2, y2):
        x1, x2 = sorted((self.x(x1), self.x(x2)))
        top.shapes(layer(name)).insert(pya.Box(nm(x1), nm(min(y1, y2)), nm(x2), nm(max(y1, y2))))

    def label(self, name, net, x, y):
        text = pya.Text(self.names.get(net, net), pya.Trans(nm(self.x(x)), nm(y)))
        top.shapes(layer(name, 25)).insert(text)

    def via(self, x, y, lower, upper, columns=1, rows=1):
        """Vias from lower to upper metal, a cut array with at least 0.05 um of metal around it."""
        levels = STACK[STACK.index(lower):STACK.index(upper) + 1]
        half_x = max(0.2, 0.24 * (columns - 1) + 0.145)
        half_y = max(0.2, 0.24 * (rows - 1) + 0.145)
        for name in levels:
            self.box(name, x - half_x, y - half_y, x + half_x, y + half_y)
        for name in levels[:-1]:
            cut = "Via" + str(STACK.index(name) + 1)
            for column in range(columns):
                for row in range(rows):
                    cut_x = x + 0.48 * (column - (columns - 1) / 2)
                    cut_y = y + 0.48 * (row - (rows - 1) / 2)
                    self.box(cut, cut_x - 0.095, cut_y - 0.095, cut_x + 0.095, cut_y + 0.095)

    def place(self, pcell, x, y, **parameters):
        """One kit PCell, its origin at (x, y) in this half; mirrored halves keep R0 devices."""
        cell = layout.create_cell(pcell, "SG13_dev", parameters)
        if self.mirrored and pcell == "npn13G2":
            x = x + 1.85 * (int(parameters["Nx"]) - 1)
        elif self.mirrored and pcell == "cmim":
            x = x + float(parameters["w"].rstrip("u"))
        top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(nm(self.x(x)), nm(y))))


I_NAMES = {}
OUTPUT_TAPS = {}
Q_NAMES = {
    "ip": "qp", "in": "qn", "tail_i": "tail_q", "col_ip": "col_qp", "col_in": "col_qn",
    "bmi_p": "bmq_p", "bmi_n": "bmq_n", "bai_p": "baq_p", "bai_n": "baq_n",
}


def draw_half(half):
    # COLLECTOR-NODE GROUPS
    # Each group is 2 x 8 units on one col node: row 0 holds the main and auxiliary
    # units on out_p, row 1 those on out_n, and the two auxiliary units sit at the centre.
    groups = [
        ("col_ip", 0, {0: ("bmi_p", "bai_p"), 1: ("bmi_n", "bai_n")}),
        ("col_in", UNITS, {0: ("bmi_n", "bai_n"), 1: ("bmi_p", "bai_p")}),
    ]
    risers = []
    for col, first, bases in groups:
        centre = PITCH_X * (first + (UNITS - 1) / 2)
        for row, y in enumerate(ROW_Y):
            for k in range(UNITS):
                half.place("npn13G2", PITCH_X * (first + k), y, Nx="1")  # one emitter, so each unit has its own mismatch

            # emitter strap of the col node
            # Minimum width keeps its capacitance down. Only the two segments beside the link
            # carry four units (0.6 mA at an extreme code), so only they are widened.
            half.box("Metal2", PITCH_X * first, y - 0.1, PITCH_X * (first + UNITS - 1), y + 0.1)
            half.box("Metal2", PITCH_X * (first + 3), y - 0.2, PITCH_X * (first + 4), y + 0.2)

            # collector bar, one output a row
            # The PCell bar is 0.24 um of Metal1, good for two units (0.36 mA). Each step between
            # columns that carries more toward the riser is widened upward to 1 um per mA, and no
            # further, because the extra metal loads the output.
            half.box("Metal1", PITCH_X * first - 0.925, y + 1.01, PITCH_X * (first + UNITS - 1) + 0.925, y + 1.25)
            gap = OUTPUT_GAP[row]
            for k in range(UNITS - 1):
                for start, end, units in ((k, min(k + 1, gap), k + 1), (max(k, gap), k + 1, UNITS - 1 - k)):
                    current = units * UNIT_CURRENT
                    if end > start and current > 0.36:
                        half.box("Metal1", PITCH_X * (first + start), y + 1.01, PITCH_X * (first + end), y + 1.01 + current)

            # main base bar either side of the auxiliary unit
            main, aux = bases[row]
            offset = -0.5 if row == 0 else 0.5
            segments = [(0, AUX_COLUMN[row] - 1, 1), (AUX_COLUMN[row] + 1, UNITS - 1, 6)]
            for start, end, tap in segments:
                half.box("Metal1", PITCH_X * (first + start) - 0.975, y - 1.26, PITCH_X * (first + end) + 0.975, y - 1.02)
                risers.append((main, PITCH_X * (first + tap) + offset, y - 1.24))
            risers.append((aux, PITCH_X * (first + AUX_COLUMN[row]) + offset, y - 1.24))

            # output riser between two units, off the col link and away from the other row's riser
            risers.append(("out_p" if row == 0 else "out_n", PITCH_X * (first + gap), y + 1.4))

        # col link from the pair collector up through both rows
        half.box("Metal2", centre - LINK_WIDTH / 2, 1.4, centre + LINK_WIDTH / 2, ROW_Y[1] + 0.2)
        half.label("Metal2", col, centre, 3.0)

    # RISERS AND BUSES
    spans = {}
    for net, x, y in risers:
        output = net.startswith("out")
        key = net if output else net[0:2] + net[3:]
        cuts = 2 if output else 1  # 2 x 2 cuts, 1.6 mA, for a row's 1.2 mA
        width = 0.77 if output else 0.4
        half.via(x, y, "Metal1", "Metal4", cuts, cuts)
        half.box("Metal4", x - width / 2, y, x + width / 2, BUS_Y[key])
        half.via(x, BUS_Y[key], "Metal4" if output else "Metal3", "Metal5" if output else "Metal4", cuts, cuts)
        if output:
            OUTPUT_TAPS.setdefault(net, []).append(half.x(x))
        else:
            spans.setdefault((key, net), []).append(x)
    for (key, net), xs in spans.items():
        half.box("Metal3", min(xs) - 0.2, BUS_Y[key] - 0.2, max(xs) + 0.2, BUS_Y[key] + 0.2)
        half.label("Metal3", net, (min(xs) + max(xs)) / 2, BUS_Y[key])

    # TRANSCONDUCTOR PAIRS
    pairs = [("ip", PITCH_X * (UNITS - 1) / 2 - PAIR_WIDTH / 2),
             ("in", PITCH_X * (3 * UNITS - 1) / 2 - PAIR_WIDTH / 2)]
    for base, x in pairs:
        half.place("npn13G2", x, 0.0, Nx=str(PAIR_EMITTERS))
        half.label("Metal1", base, x + PAIR_WIDTH / 2, -1.14)

        # The PCell's 0.44 um collector strip is good for 0.44 mA, and each half of it brings two
        # emitters (0.6 mA at an extreme code) to the link, so it is widened upward to 0.7 um.
        # A Metal2 bar over it would couple to the emitter pad on tail_*.
        half.box("Metal1", x - 0.925, 1.02, x + PAIR_WIDTH + 0.925, 1.72)
        half.via(x + PAIR_WIDTH / 2, 1.4, "Metal1", "Metal2", 2, 2)
    left, right = pairs[0][1], pairs[1][1]
    half.box("Metal2", left + PAIR_WIDTH + 0.05, -0.4, right, 0.4)  # 1.6 mA for a 1.2 mA tail
    half.label("Metal2", "tail_i", (left + right + PAIR_WIDTH) / 2, 0.0)

    # NEUTRALISATION CAPACITORS
    # Each sits beside its own pair's collector, and its top plate crosses to the far pair's base.
    centre = (left + right + PAIR_WIDTH) / 2
    near = left + PAIR_WIDTH + 4.5
    caps = [(near, -2.6, "near_left"), (2 * centre - near - CAP_SIDE, -4.6, "near_right")]  # in to col_ip, ip to col_in
    cap_y = -0.6
    for x, wire_y, side in caps:
        half.place("cmim", x, cap_y, w=f"{CAP_SIDE}u", l=f"{CAP_SIDE}u")

        # lower plate from the collector bar, landing in the plate's margin outside the MIM
        collector_x = left + PAIR_WIDTH + 0.55 if side == "near_left" else right - 0.55
        margin_x = x - 0.3 if side == "near_left" else x + CAP_SIDE + 0.3
        half.via(collector_x, 1.24, "Metal1", "Metal3")
        half.box("Metal3", min(collector_x, margin_x) - 0.2, 1.04, max(collector_x, margin_x) + 0.2, 1.44)
        half.via(margin_x, 1.24, "Metal3", "Metal5")

        # top plate down to an M3 run under the pairs
        # The strip covers the PCell's own TopMetal1, which is only 1.26 um wide at this size.
        plate_x = x + CAP_SIDE / 2
        half.box("TopMetal1", plate_x - 0.82, wire_y - 0.63, plate_x + 0.82, cap_y + CAP_SIDE / 2 + 0.82)
        half.box("TopVia1", plate_x - 0.21, wire_y - 0.21, plate_x + 0.21, wire_y + 0.21)
        half.box("Metal5", plate_x - 0.31, wire_y - 0.31, plate_x + 0.31, wire_y + 0.31)
        half.via(plate_x, wire_y, "Metal3", "Metal5")
        base_x = right + 0.4 if side == "near_left" else left + PAIR_WIDTH - 0.4
        half.box("Metal3", min(plate_x, base_x) - 0.2, wire_y - 0.2, max(plate_x, base_x) + 0.2, wire_y + 0.2)
        half.box("Metal1", base_x - 0.2, -1.46, base_x + 0.2, -1.02)
        half.via(base_x, -1.24, "Metal1", "Metal2")
        half.box("Metal2", base_x - 0.2, wire_y, base_x + 0.2, -1.24)
        half.via(base_x, wire_y, "Metal2", "Metal3")


draw_half(Half(False, I_NAMES))
draw_half(Half(True, Q_NAMES))

# OUTPUT BUSES
whole = Half(False, {})
for net, xs in OUTPUT_TAPS.items():
    whole.box("Metal5", min(xs) - 0.4, BUS_Y[net] - 0.4, max(xs) + 0.4, BUS_Y[net] + 0.4)  # 1.6 mA, each half brings 1.2 mA
    whole.label("Metal5", net, WIDTH / 2, BUS_Y[net])

# SUBSTRATE TIES
# The PCell rings are uncontacted Activ and pSD. A contact at every column on the three
# shared horizontal ring segments puts every device within 6.3 um of a tie (LU.b allows 20 um),
# and Metal1 rails along them join the ptap1 at each end.
for tie_y in TIE_Y:
    whole.box("Metal1", -2.9, tie_y - 0.15, WIDTH + 2.9, tie_y + 0.15)
    for column in range(4 * UNITS):
        x = PITCH_X * column
        whole.box("Cont", x - 0.08, tie_y - 0.08, x + 0.08, tie_y + 0.08)
for x in (2.39, WIDTH - 2.39):
    whole.place("ptap1", x - 0.39, -0.39, w="0.78u", l="0.78u")  # the kit's smallest tap; it carries no current
    whole.box("Metal1", x - 0.15, 0.0, x + 0.15, TIE_Y[0])
whole.label("Metal1", "vss", 2.39, 0.0)

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/vm_core.gds")
print("vm_core: wrote build/gds/vm_core.gds")
