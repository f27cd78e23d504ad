import sys

from furl import compact, template as T
from furl.compact import G, PASS

NAME = "furl_rzdfxtp_1"
RAIL = ("VGND", "VPWR")
KEEPER_L = 0.3


def both(signal, wn=0.42, wp=0.42, l=0.15):
    return (G(signal, wn, l), G(signal, wp, l))


def n_only(signal, w=0.42, l=0.15):
    return (G(signal, w, l), PASS)


def p_only(signal, w=0.42, l=0.15):
    return (PASS, G(signal, w, l))


def split(n_signal, p_signal):
    """An n gate and a p gate of two signals, which the compactor may draw in one column."""
    return [n_only(n_signal), p_only(p_signal)]


def latch(data, open_n, open_p, node_n, node):
    """Clocked input inverter, keeper, and forward inverter.

    The keeper's pull-down is cut while the latch is open, because the input's hvt pull-ups could not
    overdrive it; its long-channel pull-up alone loses easily to the input's nfets."""
    return [RAIL, *split(open_n, open_p), both(data), (node_n, node_n), both(node, l=KEEPER_L),
            n_only(open_p), RAIL, both(node_n), (node, node)]


def stages():
    return {
        "select": [("clk_del_n", "clk_del_n"), both("CLK_DEL")]
        + latch("RESTORE", "CLK_DEL", "clk_del_n", "select_n", "select"),
        # the shadow's input is gated by CLK_DEL and the select in series, and its keeper's pull-down is cut
        # unless one of them holds it closed
        "shadow": [("shadow", "shadow"), both("shadow_n"), RAIL, n_only("clk_del_n"), p_only("CLK_DEL", w=0.64),
                   n_only("select_n"), p_only("select", w=0.64), both("D", wp=0.64), ("shadow_n", "shadow_n"),
                   both("shadow", l=KEEPER_L), ("shadow_fb", "VPWR"), (G("select", 0.42), None),
                   ("VGND", None), (G("CLK_DEL", 0.42), None), ("shadow_fb", None)],
        "mux": [("shadow", "shadow"), *split("select", "select_n"), ("restore_mux", "restore_mux"),
                *split("select_n", "select"), ("master", "master"), both("master_n"), RAIL],
        "master": [("master_n", "master_n"), both("D"), *split("clk_n", "CLK"), RAIL, *split("CLK", "clk_n"),
                   both("restore_mux"), ("master_n", "master_n")],
        "clock": [("clk_n", "clk_n"), both("CLK", wp=0.64), RAIL],
        "slave": [("master", "master"), *split("CLK", "clk_n"), ("main_q", "main_q"), both("slave_n"),
                  *split("clk_n", "CLK"), RAIL, both("main_q"), ("slave_n", "slave_n")],
        "output": [RAIL, both("slave_n", wp=0.5), ("Q", "Q"), both("slave_n", wp=0.5), RAIL],
        "detector": [RAIL, n_only("main_q"), p_only("main_q", l=0.6), ("detect_lo", "detect_lo"),
                     (G("main_q", 0.42), None), ("VGND", None),
                     (None, "VPWR"), (None, G("main_q", 0.5)), ("detect_hi", "detect_hi"),
                     n_only("main_q", l=0.6), p_only("main_q", w=0.5), RAIL,
                     RAIL, both("detect_hi"), ("detect_hi_n", "detect_hi_n"),
                     ("VGND", "detect"), both("detect_hi_n", wp=0.64), ("detect", PASS),
                     both("detect_lo", wp=0.64), RAIL],
        "compare": [RAIL, both("shadow"), ("shadow_nx", "shadow_nx"),
                    ("mismatch", "mismatch_p"), both("shadow_nx", wp=0.64), (PASS, "mismatch"),
                    both("slave_n", wp=0.64), ("VGND", "mismatch_p"), both("main_q", wp=0.64), (PASS, "VPWR"),
                    both("shadow", wp=0.64), ("mismatch", "mismatch_p")],
        "error": [("ERROR_L", "VPWR"), both("mismatch", wp=0.64), ("VGND", PASS), both("detect", wp=0.64),
                  ("ERROR_L", "ERROR_L")],
    }


# stage order and mirroring, from a seeded search that routes and compacts every trial (order.py beside this)
ORDER = [("error", True), ("detector", True), ("output", False), ("compare", False), ("slave", True),
         ("clock", True), ("master", True), ("mux", True), ("shadow", True), ("select", False)]


def columns(order=ORDER):
    parts = stages()
    return [col for name, mirrored in order for col in (parts[name][::-1] if mirrored else parts[name])]


def build(order=ORDER):
    cell = compact.CompactCell(T.RowCell(NAME, 1, pad_rows=2), columns(order))
    cell.route()
    cell.place()
    rc = T.RowCell(NAME, cell.sites(), pad_rows=2)
    cell.draw_into(rc)

    # PINS
    for net in ("CLK", "CLK_DEL", "D", "RESTORE"):
        rc.pin(net, cell.li1(net, gate=True))
    for net in ("Q", "ERROR_L"):
        rc.pin(net, cell.li1(net, gate=False))

    # probed inner nodes: main output, shadow, the detector's two inverters and its output
    for net in ("main_q", "shadow", "detect_lo", "detect_hi"):
        rc.node_label(net, cell.li1(net, gate=False))
    rc.node_label("detect", cell.li1("detect", gate=True))
    return rc


if __name__ == "__main__":
    build().write(sys.argv[1] if len(sys.argv) > 1 else f"build/gds/{NAME}.gds")
