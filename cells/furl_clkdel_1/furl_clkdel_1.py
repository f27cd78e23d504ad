import sys

from furl import pcells, template as T
from furl import rules as R

NAME = "furl_clkdel_1"
WN, WP = 0.60, 1.0          # two pull-up fingers of WP balance the edges at about 20 fF


def build():
    rc = T.RowCell(NAME, sites=3)
    c = rc.cell
    col0 = T.SIDE_KEEPOUT + R.DIFF_ENC_LICON + R.LICON / 2        # first column, diff/tap.3 from the side
    reach = R.POLY_W / 2 + R.LICON_SPACE_GATE + R.LICON / 2         # column to gate, licon.11
    g0, g1 = R.snap(col0 + reach), R.snap(col0 + 3 * reach)

    # DEVICES
    # pull-down: VGND | g0 | CLK_DEL; g1 stops above the n diffusion (poly.4)
    nrow = pcells.FetRow(c, "n", [g0], T.NDIFF_Y[0], WN, {0: "VGND", 1: "CLK_DEL"},
                         window={1: T.N_SIGNAL_WINDOW})
    # pull-up: VPWR | g0 | CLK_DEL | g1 | VPWR, top edge on the band's top
    prow = pcells.FetRow(c, "p", [g0, g1], T.PDIFF_Y[1] - WP, WP, {0: "VPWR", 1: "CLK_DEL", 2: "VPWR"},
                         window={0: (T.P_CLEAR_PC_LO, R.ROW_H), 1: T.P_SIGNAL_WINDOW})
    pcells.rail_stub(c, nrow.li[0], 0.0)
    pcells.rail_stub(c, prow.li[0], R.ROW_H)
    pcells.rail_stub(c, prow.li[2], R.ROW_H)

    # GATES
    # g0 runs through; g1 comes down to a poly bar at the contact row, which joins both to CLK
    half = R.POLY_W / 2
    pcells.poly_strap(c, g0 - half, nrow.gate_boxes[0][3], g0 + half, prow.gate_boxes[0][1])
    bar_lo, bar_hi = T.PC_Y - half, T.PC_Y + half
    if bar_lo - nrow.y_top < R.POLY_SPACE_DIFF:
        raise pcells.RuleError("poly.4: the CLK poly bar is too close to the n diffusion")
    pcells.poly_strap(c, g1 - half, bar_lo, g1 + half, prow.gate_boxes[1][1])
    pcells.poly_strap(c, col0, bar_lo, g1 + half, bar_hi)
    clk = pcells.poly_contact(c, col0, T.PC_Y)
    pad_half = R.LICON / 2 + R.POLY_ENC_LICON_DIR
    pcells.poly_strap(c, col0, T.PC_Y - pad_half, g0, T.PC_Y + pad_half)  # pad merged into g0 (poly.2)
    # widen the CLK pad into a pin, keeping li.3 to the CLK_DEL strap and the VGND column
    pin_clk = pcells.li_strap(c, R.snap(col0 - 0.135), clk[1], R.snap(prow.li[1][0] - R.LI_SPACE), clk[3])

    # OUTPUT
    x0, x1 = nrow.li[1][0], nrow.li[1][2]
    out = pcells.li_strap(c, x0, nrow.li[1][1], x1, prow.li[1][3])

    rc.pin("CLK", pin_clk)
    rc.pin("CLK_DEL", out)
    return rc


if __name__ == "__main__":
    build().write(sys.argv[1] if len(sys.argv) > 1 else f"build/gds/{NAME}.gds")
