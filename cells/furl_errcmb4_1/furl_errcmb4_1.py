import sys

from furl import pcells, template as T
from furl import rules as R

NAME = "furl_errcmb4_1"
WN, WP = 0.65, 0.74
PAD_PITCH = R.snap(R.POLY_ENC_LICON * 2 + R.LICON + R.POLY_SPACE)   # poly pads side by side, poly.2
COLUMN_CLEAR = R.snap(R.LI_W + R.LI_SPACE)                          # a pad beside a column strap, li.3


def build():
    rc = T.RowCell(NAME, sites=7)
    c = rc.cell
    col0 = T.SIDE_KEEPOUT + R.DIFF_ENC_LICON + R.LICON / 2
    reach = R.POLY_W / 2 + R.LICON_SPACE_GATE + R.LICON / 2
    end_gap = R.snap(COLUMN_CLEAR - reach)       # the end straps (nd, ERROR_L) run past a pad
    g = [R.snap(col0 + COLUMN_CLEAR + i * PAD_PITCH) for i in range(5)]
    inputs = ["E0_L", "E1_L", "E2_L", "E3_L"]

    # nd runs on a li1 track above the poly contacts, so that every input pad stays free for a pin
    track_lo = R.snap(T.PC_LI_Y[1] + R.LI_SPACE)
    track_hi = R.snap(track_lo + R.LI_W)
    p_clear = (R.snap(track_hi + R.LI_SPACE + R.LI_ENC_LICON_DIR), R.ROW_H)

    # DEVICES
    # NAND4 stack and inverter pull-down: nd | E0_L E1_L E2_L E3_L | VGND | nd-gate | ERROR_L
    nrow = pcells.FetRow(c, "n", g, T.NDIFF_Y[0], WN, {0: "nd", 4: "VGND", 5: "ERROR_L"},
                         window={0: T.N_SIGNAL_WINDOW, 4: (0, T.N_CLEAR_PC_HI), 5: T.N_SIGNAL_WINDOW},
                         end_gap=(end_gap, end_gap))
    # pull-ups: VPWR | E0_L | nd | E1_L | VPWR | E2_L | nd | E3_L | VPWR | nd-gate | ERROR_L
    prow = pcells.FetRow(c, "p", g, T.PDIFF_Y[1] - WP, WP,
                         {0: "VPWR", 1: "nd", 2: "VPWR", 3: "nd", 4: "VPWR", 5: "ERROR_L"},
                         window={0: p_clear, 1: T.P_SIGNAL_WINDOW, 2: p_clear, 3: T.P_SIGNAL_WINDOW,
                                 4: p_clear, 5: T.P_SIGNAL_WINDOW},
                         end_gap=(end_gap, end_gap))
    pcells.rail_stub(c, nrow.li[4], 0.0)
    for region in (0, 2, 4):
        pcells.rail_stub(c, prow.li[region], R.ROW_H)

    # GATES
    half = R.POLY_W / 2
    pads = []
    for i, x in enumerate(g):
        pcells.poly_strap(c, x - half, nrow.gate_boxes[i][3], x + half, prow.gate_boxes[i][1])
        pads.append(pcells.poly_contact(c, x, T.PC_Y))

    # NAND NODE
    # the n drain strap rises to the track; the p drains come down to it; the inverter's pad joins it
    nd_strap = nrow.li[0]
    pcells.li_strap(c, nd_strap[0], nd_strap[1], nd_strap[2], track_hi)
    pcells.li_strap(c, nd_strap[0], track_lo, g[4] + R.LI_W / 2, track_hi)
    for region in (1, 3):
        x0, _, x1, y1 = prow.li[region]
        pcells.li_strap(c, x0, track_lo, x1, y1)
    pcells.li_strap(c, pads[4][0], pads[4][1], pads[4][2], track_hi)

    # PINS
    # input pads, stretched down over the stack's uncontacted diffusion where no strap is near
    for i, name in enumerate(inputs):
        x0, y0, x1, y1 = pads[i]
        if i + 1 not in nrow.li:
            y0 = R.snap(T.SIGNAL_LI_Y[0] + 2 * R.LI_SPACE)
            pcells.li_strap(c, x0, y0, x1, y1)
        rc.pin(name, (x0, y0, x1, y1))

    x0, y0, x1, _ = nrow.li[5]
    rc.pin("ERROR_L", pcells.li_strap(c, x0, y0, x1, prow.li[5][3]))
    return rc


if __name__ == "__main__":
    build().write(sys.argv[1] if len(sys.argv) > 1 else f"build/gds/{NAME}.gds")
