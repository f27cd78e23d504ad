# furl_sync2_1: a clock buffer, the input inverter and two master-slave sections, drawn in one row.
#
# FLOORPLAN, x in um from the cell's left edge; p row above, n row below, | a shared diffusion contact,
# || a diffusion break, [g] a gate with the net on its poly, n/p a gate split into halves on two nets
#
#   p  clk_n |CLK| VPWR |clk_n| clk_p || VPWR |D| d_n |SECTION 1| s1_slave_n |SECTION 2| s2_slave_n || VPWR |s2_slave_n| Q
#   n  clk_n |CLK| VGND |clk_n| clk_p || VGND |D| d_n |  ....   |     ...    |  ....   |     ...    || VGND |s2_slave_n| Q
#      0.26 0.47 0.68  1.04  1.25      1.77 1.98 2.19         7.815                   13.44         13.96   14.17   14.38
#
#   clock buffer: n 0.65, p 1.0. CLK's contact sits left of its gate and carries the CLK pin; clk_n's n and p
#   contacts join in a li1 loop around that pin, which also takes the contact of the second inverter's gate
#   and the clk_n track. clk_p's contact column is a li1 strap with the clk_p track's first mcon.
#   input inverter: n and p 0.42; D's contact sits left of its gate at the low row, over the VGND column.
#   output inverter: n 0.65, p 1.0, after a break; its gate's contact sits left of it at the drive row, and
#   s2_slave_n reaches it in li1 along that row.
#
# SECTION (furl/section.py), x from the section's input column; both sections are drawn by the same function
#
#   p  in | clk_p  | master | clk_n  . | master_n | VPWR | master | master_n | clk_n | slave | clk_p  . | slave_n | VPWR | slave | slave_n
#   n  in | clk_n  | master | clk_p  . | master_n | VGND | master | master_n | clk_p | slave | clk_n  . | slave_n | VGND | slave | slave_n
#      0    0.57     0.78     1.25      1.84       2.10   2.46     2.67       3.24    3.45    3.92      4.54      4.77   5.415   5.625
#        (split)              (split)                                         (split)        (split)
#
#   n and p diffusion run unbroken from in to slave_n; n steps to 0.65 under each forward inverter and p to
#   0.75 (master) and 1.0 (slave), and both are 0.42 elsewhere. Each split gate has its n half's contact at
#   the low row (0.93) and its p half's at the high row (1.745), offset 0.17 to either side, so that the four
#   clock contacts of a latch stand in four columns, each with its own li1 to an mcon on its clock's track.
#
#   rows (y, um)   0.445 n contacts and the n li1 band       1.38 clk_p track (met1)
#                  0.93  low poly contacts                   1.745 high poly contacts
#                  1.165 the slave's forward inverter gate   1.84 clk_n track (met1)
#                  1.325 the master's forward inverter gate  2.275 p contacts and the p li1 band
#
#   li1: master runs from its contacts along the n band, up a riser at 1.42, across at 1.325 to its forward
#   inverter's gate and up a second riser at 1.76 to the p band; master_n runs from its contact column along
#   the low row to the feedback gate at 1.86; slave joins its contacts along both bands and a riser at 4.43,
#   and runs along the drive row to its forward inverter's gate; slave_n runs from its contact column along
#   the high row to the slave's feedback gate at 4.77. met1 holds only the two clock tracks.
import sys

from furl import pcells, section as S, template as T
from furl import rules as R
from furl.pcells import diff_contact, gate, li_path, mcon, poly_pad
from furl.section import contact_column, li, strap

NAME = "furl_sync2_1"
SITES = 32
CLOCK = dict(clk_n=0.26, clk=0.47, rail=0.68, second=1.04, clk_p=1.25)
INPUT = dict(rail=1.77, d=1.98)
FIRST = 2.19                        # section 1's input column
OUTPUT = dict(rail=14.0, gate=14.21, q=14.42, pad=13.99)
CLOCK_N_WIDTH, CLOCK_P_WIDTH = 0.65, 1.0
LOOP = (0.615, 1.67)                # the clk_n loop's lower and upper rows (bottom edges)
PAD_Y = 1.16                        # CLK's and clk_n's contacts: licon.14 over 0.65 um n, licon.9 under 1.0 um p
PIN_CLK = (0.085, 0.955, 0.41, 1.50)
PIN_D = (1.505, 0.78, 1.935, 1.18)


def clock_buffer(rc):
    c = rc.cell
    x = CLOCK
    left = R.snap(x["clk_n"] - S.LH - R.DIFF_ENC_LICON)
    right = R.snap(x["clk_p"] + S.LH + R.DIFF_ENC_LICON)
    pcells.diffusion(c, "n", left, right, CLOCK_N_WIDTH)
    pcells.diffusion(c, "p", left, right, CLOCK_P_WIDTH)
    gate(c, x["clk"], S.GATE_BOTTOM, S.GATE_TOP)
    gate(c, x["second"], S.GATE_BOTTOM, S.GATE_TOP)

    # VGND's n contact sits low, its li1 no higher than the licon, so that the clk_n loop passes over it
    p_ys = (1.955, 2.295)
    low = 0.36
    diff_contact(c, x["rail"], (low,))
    li(c, x["rail"] - S.LH - S.ENC, low - S.LH, x["rail"] + S.LH + S.ENC, low + S.LH)
    strap(c, x["rail"], -0.085, low + S.LH)
    diff_contact(c, x["rail"], (2.295,))
    strap(c, x["rail"], 2.295 - S.LH - S.ENC, R.ROW_H + 0.085)

    # clk_n: both contacts and the loop round the CLK pin, with the second gate's contact and the clk_n track
    diff_contact(c, x["clk_n"], (S.N_LICON,))
    diff_contact(c, x["clk_n"], p_ys)
    loop_x = x["second"] - 0.15
    lower, upper = LOOP[0] + S.HALF_LI, LOOP[1] + S.HALF_LI
    strap(c, x["clk_n"], S.N_LICON - S.LH - S.ENC, LOOP[0])
    strap(c, x["clk_n"], upper, p_ys[-1] + S.LH + S.ENC)
    li_path(c, [(x["clk_n"], lower), (loop_x, lower), (loop_x, S.CLK_N_Y)])
    li_path(c, [(x["clk_n"], upper), (loop_x, upper)])
    poly_pad(c, loop_x, PAD_Y, wide="y", to_x=x["second"])
    mcon(c, loop_x, S.CLK_N_Y)

    # CLK: its contact left of its gate, under the pin
    poly_pad(c, 0.245, PAD_Y, wide="y", to_x=x["clk"])
    rc.pin("CLK", li(c, *PIN_CLK))

    # clk_p: the output column, with the first mcon of its track
    contact_column(c, x["clk_p"], (S.N_LICON,), p_ys)
    mcon(c, x["clk_p"], S.CLK_P_Y)
    return loop_x, x["clk_p"]


def input_inverter(rc):
    c = rc.cell
    left = R.snap(INPUT["rail"] - S.LH - R.DIFF_ENC_LICON)
    pcells.diffusion(c, "n", left, FIRST, 0.42)
    pcells.diffusion(c, "p", left, FIRST, 0.42)
    gate(c, INPUT["d"], S.GATE_BOTTOM, S.GATE_TOP)
    S.rail_contact(c, INPUT["rail"])
    poly_pad(c, INPUT["rail"], S.LOW, wide="x", to_x=INPUT["d"])
    rc.pin("D", li(c, *PIN_D))


def output_inverter(rc, stage_out):
    c = rc.cell
    x = OUTPUT
    left = R.snap(x["rail"] - S.LH - R.DIFF_ENC_LICON)
    right = R.snap(x["q"] + S.LH + R.DIFF_ENC_LICON)
    pcells.diffusion(c, "n", left, right, 0.65)
    pcells.diffusion(c, "p", left, right, 1.0)
    gate(c, x["gate"], S.GATE_BOTTOM, S.GATE_TOP)
    S.rail_contact(c, x["rail"], p_ys=(2.29,))
    poly_pad(c, x["pad"], S.DRIVE, wide="x")
    li(c, stage_out - S.HALF_LI, S.DRIVE - S.LH, x["pad"] + S.LH + S.ENC, S.DRIVE + S.LH)
    rc.pin("Q", contact_column(c, x["q"], S.N_TALL, S.P_TALL_100))


def build():
    rc = T.RowCell(NAME, SITES, drawn=True)
    c = rc.cell
    clk_n_start, clk_p_start = clock_buffer(rc)
    input_inverter(rc)

    stage1 = dict(master="stage1_master", master_n="stage1_master_n", slave="stage1_slave",
                  slave_n="stage1_slave_n")
    stage2 = {key: name.replace("stage1", "stage2") for key, name in stage1.items()}
    second = S.master_slave(rc, FIRST, stage1)
    out = S.master_slave(rc, second, stage2, input_column=False)
    output_inverter(rc, out)

    # clock tracks, from the buffer to the last clock contact of section 2
    last = second + S.MASTER["out"]
    reach = S.LH + R.MET1_ENC_MCON_DIR
    S.met1_track(c, clk_n_start - reach, last + S.PADS["hold_n"] + reach, S.CLK_N_Y)
    S.met1_track(c, clk_p_start - reach, last + S.PADS["hold_p"] + reach, S.CLK_P_Y)

    rc.drawn_implants()
    return rc


if __name__ == "__main__":
    build().write(sys.argv[1] if len(sys.argv) > 1 else f"build/gds/{NAME}.gds")
