from . import pcells
from . import rules as R
from .pcells import box, diff_contact, gate, li_path, mcon, poly_pad

# HEIGHTS (um)
NB, PT = pcells.NDIFF_BOTTOM, pcells.PDIFF_TOP
N_LICON = 0.445             # one licon in a 0.42 um n diffusion, and the li1 band that runs along it
P_LICON = 2.275
N_BAND = (0.36, 0.53)
P_BAND = (2.19, 2.36)
LOW = 0.93                  # low poly contacts: licon.14 above a 0.42 um n diffusion
LOW_DROP = 0.78             # master_n's li1 past its contact, li.3 over the rail straps
HIGH = 1.745                # high poly contacts: licon.9 below the psdm of a 0.42 um p diffusion
MID = 1.325                 # the forward inverter's contact, between its 0.65 um n and 0.75 um p
DRIVE = 1.165               # contacts between a 0.65 um n and a 1.0 um p diffusion
GATE_BOTTOM = R.snap(NB - R.POLY_EXT_GATE)
GATE_TOP = R.snap(PT + R.POLY_EXT_GATE)

# the two clock tracks on met1, 0.23 um so that they hold an mcon with m1.4, and m1.2 apart
CLK_P_Y = 1.38
CLK_N_Y = 1.84
TRACK_W = 0.23

# contacts in wide diffusions: one licon in a 0.65 um n, where a second would break licon.5c at a step, and
# two in a 0.75 or 1.0 um p
N_TALL = (N_LICON,)
P_TALL_075 = (1.935, 2.275)
P_TALL_100 = (1.95, 2.29)

HALF_LI = R.LI_W / 2
ENC = R.LI_ENC_LICON_DIR    # li1 beyond a licon, li.5
LH = R.LICON / 2

# x of each column from the section's input column, and of each poly contact (floorplan in the generators)
MASTER = dict(tg=0.57, m=0.78, hold=1.25, fb=1.84, rail=2.10, fwd=2.46, out=2.69)
PADS = dict(tg_n=0.40, tg_p=0.74, hold_n=1.08, hold_p=1.42, fb=1.86, fwd=2.35)
SNAKE = (1.42, 1.76)        # the storage node's two li1 risers past the hold pair's contacts
SLAVE_FB_PAD = 2.10         # the slave's feedback contact, right of its riser
DRIVE_PAD = 2.51            # the slave's forward inverter contact, from the slave's input column
SLAVE = dict(tg=0.57, s=0.78, hold=1.25, fb=1.87, rail=2.10, fwd=2.745, out=2.955)
STEPS = dict(master_wide=2.135, master_narrow=2.815, slave_wide=2.42)
LENGTH = MASTER["out"] + SLAVE["out"]


def li(cell, x0, y0, x1, y1):
    return box(cell, "li1", R.snap(x0), R.snap(y0), R.snap(x1), R.snap(y1))


def strap(cell, x, y0, y1):
    """A vertical li1 strap 0.17 um wide centred at x."""
    return li(cell, x - HALF_LI, y0, x + HALF_LI, y1)


def met1_track(cell, x0, x1, y):
    """A clock track on met1 from x0 to x1, centred at y."""
    return box(cell, "met1", R.snap(x0), R.snap(y - TRACK_W / 2), R.snap(x1), R.snap(y + TRACK_W / 2))


def contact_column(cell, x, n_ys, p_ys):
    """A contact column at x that joins its n and p diffusion: licons at N_YS and P_YS and a li1 strap over
    them. Returns the strap."""
    diff_contact(cell, x, n_ys)
    diff_contact(cell, x, p_ys)
    return strap(cell, x, min(n_ys) - LH - ENC, max(p_ys) + LH + ENC)


def rail_contact(cell, x, n_ys=(N_LICON,), p_ys=(P_LICON,)):
    """VGND and VPWR contacts at x, with li1 straight to the rails."""
    diff_contact(cell, x, n_ys)
    diff_contact(cell, x, p_ys)
    strap(cell, x, -0.085, max(n_ys) + LH + ENC)
    strap(cell, x, min(p_ys) - LH - ENC, R.ROW_H + 0.085)


def clock_pad(cell, x, y, track_y, own_mcon=True):
    """A clock poly contact at (x, y), li1 from it to the height of the clock track at track_y, and there an
    mcon on the track unless a neighbour's serves."""
    poly_pad(cell, x, y, wide="y")
    lo, hi = min(y - LH - ENC, track_y - LH), max(y + LH + ENC, track_y + LH)
    strap(cell, x, lo, hi)
    if own_mcon:
        mcon(cell, x, track_y)


def split_gate(cell, x):
    """A gate whose n and p halves take different clocks: the n half rises into its pad at LOW, the p half
    falls into its pad at HIGH."""
    gate(cell, x, GATE_BOTTOM, R.snap(LOW + LH + R.POLY_ENC_LICON_DIR))
    gate(cell, x, R.snap(HIGH - LH - R.POLY_ENC_LICON_DIR), GATE_TOP)


def latch_pair(cell, x0, clocks, columns):
    """The transmission gate and the clocked hold device of one latch, from input column x0 at COLUMNS'
    offsets, each split into n and p halves on opposite clocks, with their four poly contacts and li1 to the
    clock tracks. CLOCKS = (transmission n, transmission p): the hold pair takes them crossed."""
    tg_n, tg_p = clocks
    track = {"clk_n": CLK_N_Y, "clk_p": CLK_P_Y}
    split_gate(cell, x0 + columns["tg"])
    split_gate(cell, x0 + columns["hold"])
    clock_pad(cell, x0 + PADS["tg_n"], LOW, track[tg_n])
    clock_pad(cell, x0 + PADS["hold_p"], HIGH, track[tg_n])

    # the middle two contacts take the same clock: one mcon between them, 0.34 apart being under ct.2
    y = track[tg_p]
    clock_pad(cell, x0 + PADS["tg_p"], HIGH, y, own_mcon=False)
    clock_pad(cell, x0 + PADS["hold_n"], LOW, y, own_mcon=False)
    li(cell, x0 + PADS["tg_p"] - HALF_LI, y - LH, x0 + PADS["hold_n"] + HALF_LI, y + LH)
    mcon(cell, R.snap(x0 + (PADS["tg_p"] + PADS["hold_n"]) / 2), y)


def latch(cell, x0, clocks, columns, storage):
    """One latch's devices from its input column x0: the clock pair, the feedback and forward gates and the rail
    contacts at COLUMNS' offsets, and the storage node's contacts at its offset STORAGE."""
    latch_pair(cell, x0, clocks, columns)
    gate(cell, x0 + columns["fb"], GATE_BOTTOM, GATE_TOP)
    gate(cell, x0 + columns["fwd"], GATE_BOTTOM, GATE_TOP)
    rail_contact(cell, x0 + columns["rail"])
    diff_contact(cell, x0 + storage, (N_LICON,))
    diff_contact(cell, x0 + storage, (P_LICON,))
    return x0 + storage


def master_slave(rc, x0, names, input_column=True):
    """The master-slave section from its input column at x0 to its output column at x0 + LENGTH, as the
    floorplan of furl_sync2_1 draws it. NAMES maps in, master, master_n, slave, slave_n to the cell's nets,
    which label their li1. Returns the output column's x."""
    c = rc.cell
    m, s = x0, x0 + MASTER["out"]
    out = s + SLAVE["out"]

    # DIFFUSION
    # n: 0.42 | forward inverter 0.65 | 0.42 | slave's forward inverter 0.65; p: 0.42 | 0.75 | 0.42 | 1.0
    left = x0 - LH - R.DIFF_ENC_LICON
    right = out + LH + R.DIFF_ENC_LICON
    steps = [left, m + STEPS["master_wide"], m + STEPS["master_narrow"], s + STEPS["slave_wide"], right]
    for kind, widths in (("n", (0.42, 0.65, 0.42, 0.65)), ("p", (0.42, 0.75, 0.42, 1.0))):
        for x_a, x_b, w in zip(steps, steps[1:], widths):
            pcells.diffusion(c, kind, R.snap(x_a), R.snap(x_b), w)

    # INPUT COLUMN
    if input_column:
        contact_column(c, m, (N_LICON,), (P_LICON,))

    # MASTER
    # master: contacts joined along the n band, up the first riser, across, up the second riser and back
    # along the p band, then on to the forward inverter's contact
    x = latch(c, m, ("clk_n", "clk_p"), MASTER, MASTER["m"])
    first, second, end = m + SNAKE[0], m + SNAKE[1], x - ENC
    li_path(c, [(end, N_LICON), (first, N_LICON), (first, MID), (m + PADS["fwd"], MID)])
    li_path(c, [(second, MID), (second, P_LICON), (end, P_LICON)])
    poly_pad(c, m + PADS["fwd"], MID, wide="x")
    strap(c, m + PADS["fwd"], MID - LH - ENC, MID + LH + ENC)
    rc.node_label(names["master"], (x - HALF_LI, N_BAND[0], x + HALF_LI, N_BAND[1]))

    # master_n: the forward inverter's output column, and li1 along the low row to the feedback contact,
    # dropping 0.065 past it to keep li.3 under the forward inverter's contact
    x = s
    contact_column(c, x, N_TALL, P_TALL_075)
    poly_pad(c, m + PADS["fb"], LOW, wide="y")
    li(c, m + PADS["fb"] - LH - ENC, LOW - LH, m + PADS["fb"] + LH + ENC, LOW + LH)
    li(c, m + PADS["fb"] - LH - ENC, LOW_DROP, x, LOW_DROP + R.LI_W)
    rc.node_label(names["master_n"], (x - HALF_LI, MID - LH, x + HALF_LI, MID + LH))

    # SLAVE
    # slave: contacts joined along both bands and one riser, then along the drive row to the forward
    # inverter's contact
    x = latch(c, s, ("clk_p", "clk_n"), SLAVE, SLAVE["s"])
    riser, end = s + SNAKE[1], x - ENC
    li_path(c, [(end, N_LICON), (riser, N_LICON), (riser, P_LICON), (end, P_LICON)])
    li_path(c, [(riser, DRIVE), (s + DRIVE_PAD, DRIVE)])
    poly_pad(c, s + DRIVE_PAD, DRIVE, wide="x")
    strap(c, s + DRIVE_PAD, DRIVE - LH - ENC, DRIVE + LH + ENC)
    rc.node_label(names["slave"], (x - HALF_LI, N_BAND[0], x + HALF_LI, N_BAND[1]))

    # slave_n: the output column, and li1 along the high row to the feedback contact
    contact_column(c, out, N_TALL, P_TALL_100)
    poly_pad(c, s + SLAVE_FB_PAD, HIGH, wide="x")
    strap(c, s + SLAVE_FB_PAD, HIGH - LH - ENC, HIGH + LH + ENC)
    li(c, s + SLAVE_FB_PAD - HALF_LI, HIGH - LH, out, HIGH + LH)
    rc.node_label(names["slave_n"], (out - HALF_LI, DRIVE - LH, out + HALF_LI, DRIVE + LH))
    return out
