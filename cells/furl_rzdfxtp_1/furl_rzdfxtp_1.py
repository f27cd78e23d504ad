import sys

from furl import stick, template as T
from furl.stick import G, PASS

NAME = "furl_rzdfxtp_1"
RAIL = ("VGND", "VPWR")
KEEPER_L = 1.0


def both(signal, wn=0.42, wp=0.42, l=0.15):
    return (G(signal, wn, l), G(signal, wp, l))


def n_only(signal, w=0.42, l=0.15):
    return (G(signal, w, l), PASS)


def p_only(signal, w=0.42, l=0.15):
    return (PASS, G(signal, w, l))


def latch(data, open_n, open_p, node_n, node):
    """Clocked input inverter, long-channel keeper clocked on its n side, and forward inverter.

    The keeper's pull-down is cut while the latch is open, because the input's hvt pull-ups could not
    overdrive it; the weak pull-up keeper alone loses easily to the input's nfets."""
    return [RAIL, n_only(open_n), p_only(open_p), both(data), (node_n, node_n), both(node, l=KEEPER_L),
            n_only(open_p), RAIL, both(node_n), (node, node)]


def stages():
    return {
        "select": [("clk_del_n", "clk_del_n"), both("CLK_DEL")]
        + latch("RESTORE", "CLK_DEL", "clk_del_n", "select_n", "select"),
        "enable": [("VGND", "shadow_en"), both("select", wp=0.64), ("shadow_en", PASS), both("CLK_DEL", wp=0.64),
                   RAIL, both("shadow_en", wp=0.64), ("shadow_en_n", "shadow_en_n")],
        "shadow": latch("D", "shadow_en", "shadow_en_n", "shadow_n", "shadow"),
        "mux": [RAIL, both("select"), ("select_nx", "select_nx"),
                ("shadow", "shadow"), p_only("select_nx"), n_only("select"), ("restore_mux", "restore_mux"),
                p_only("select"), n_only("select_nx"), ("master", "master"), both("master_n"), RAIL],
        "master": [("master_n", "master_n"), both("D"), n_only("clk_n"), p_only("clk_p"), RAIL, n_only("clk_p"),
                   p_only("clk_n"), both("restore_mux"), ("master_n", "master_n")],
        "clock": [("clk_n", "clk_n"), both("CLK", wp=0.64), RAIL, both("clk_n", wp=0.64), ("clk_p", "clk_p")],
        "slave": [RAIL, both("master_n"), ("master_b", "master_b"), n_only("clk_p"), p_only("clk_n"),
                  ("main_q", "main_q"), both("slave_n"), n_only("clk_n"), p_only("clk_p"), RAIL, both("main_q"),
                  ("slave_n", "slave_n")],
        "output": [RAIL, both("slave_n", wn=0.65, wp=1.0), ("Q", "Q")],
        "detector": [RAIL, n_only("main_q", w=0.65), p_only("main_q", l=0.6), ("detect_lo", "detect_lo"),
                     ("detect_hi", "detect_hi"), n_only("main_q", l=0.6), p_only("main_q", w=1.0), RAIL,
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


# stage order and mirroring, chosen so that no more nets cross any point than there are met1 tracks
ORDER = [("detector", True), ("error", False), ("compare", False), ("output", False), ("slave", True),
         ("clock", True), ("master", True), ("mux", True), ("select", True), ("enable", False),
         ("shadow", True)]


def columns():
    parts = stages()
    return [col for name, mirrored in ORDER for col in (parts[name][::-1] if mirrored else parts[name])]


def build():
    probe = stick.StickCell(T.RowCell(NAME, 1), columns())
    rc = T.RowCell(NAME, probe.sites())
    sc = stick.StickCell(rc, columns())
    sc.draw()

    # PINS
    for net in ("CLK", "CLK_DEL", "D", "RESTORE"):
        rc.pin(net, sc.riser(net))
    for net in ("Q", "ERROR_L"):
        rc.pin(net, sc.strap(net))

    # probed inner nodes: main output, shadow, the detector's two inverters and its output
    for net in ("main_q", "shadow", "detect_lo", "detect_hi"):
        rc.node_label(net, sc.strap(net))
    rc.node_label("detect", sc.riser("detect"))
    return rc


if __name__ == "__main__":
    build().write(sys.argv[1] if len(sys.argv) > 1 else f"build/gds/{NAME}.gds")
