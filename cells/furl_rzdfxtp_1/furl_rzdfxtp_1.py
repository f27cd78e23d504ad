import json
import os
import sys

from furl import compact, pcells, template as T
from furl.compact import G, PASS

NAME = "furl_rzdfxtp_1"
CHOICES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "choices.json")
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


def chains():
    """Chains of columns that share diffusion. The order search lays them side by side, and two chains whose
    facing contact columns agree share one."""
    return {
        # CLOCKS
        "clk_inv": [("clk_n", "clk_n"), both("CLK", wp=0.64), RAIL],
        "clk_del_inv": [("clk_del_n", "clk_del_n"), both("CLK_DEL"), RAIL],

        # MASTER: clocked input and feedback inverters, forward inverter, restore multiplexer
        "master_in": [RAIL, *split("clk_n", "CLK"), both("D"), ("master_n", "master_n")],
        "master_fb": [RAIL, *split("CLK", "clk_n"), both("restore_mux"), ("master_n", "master_n")],
        "master_inv": [RAIL, both("master_n"), ("master", "master")],
        "mux_master": [("master", "master"), *split("select_n", "select"), ("restore_mux", "restore_mux")],
        "mux_shadow": [("shadow", "shadow"), *split("select", "select_n"), ("restore_mux", "restore_mux")],

        # SLAVE AND OUTPUT
        "slave_gate": [("master", "master"), *split("CLK", "clk_n"), ("main_q", "main_q")],
        "slave_fb": [("main_q", "main_q"), both("slave_n"), *split("clk_n", "CLK"), RAIL],
        "slave_inv": [RAIL, both("main_q"), ("slave_n", "slave_n")],
        "output_a": [RAIL, both("slave_n", wp=0.5), ("Q", "Q")],
        "output_b": [("Q", "Q"), both("slave_n", wp=0.5), RAIL],

        # RESTORE SELECT LATCH
        # the keeper's pull-down is cut while the latch is open, because the input's hvt pull-ups could not
        # overdrive it; its long-channel pull-up alone loses easily to the input's nfets
        "select_in": [RAIL, *split("CLK_DEL", "clk_del_n"), both("RESTORE"), ("select_n", "select_n")],
        "select_keep": [("select_n", "select_n"), both("select", l=KEEPER_L), n_only("clk_del_n"), RAIL],
        "select_inv": [RAIL, both("select_n"), ("select", "select")],

        # SHADOW LATCH
        # the input is gated by CLK_DEL and the select in series, and the keeper's pull-down is cut unless one
        # of them holds the latch closed
        "shadow_in": [RAIL, n_only("clk_del_n"), p_only("CLK_DEL", w=0.64), n_only("select_n"),
                      p_only("select", w=0.64), both("D", wp=0.64), ("shadow_n", "shadow_n")],
        "shadow_keep": [("shadow_n", "shadow_n"), both("shadow", l=KEEPER_L), ("shadow_fb", "VPWR"),
                        (G("select", 0.42), None), ("VGND", None), (G("CLK_DEL", 0.42), None),
                        ("shadow_fb", None)],
        "shadow_inv": [RAIL, both("shadow_n"), ("shadow", "shadow")],

        # DETECTOR: Inv_n, Inv_p, and detect = !detect_lo & detect_hi
        # Inv_n's gate has two lengths, its poly stepping at the pad. Inv_p's pull-down is two short nfets in
        # series, not one long one: a long nfet does not follow the latches' short devices over temperature, and
        # at ss, 1.6 V and -40 C it put Inv_p's threshold below the master's balance level. Its first nfet and
        # its second pfet stand alone in their columns, so that both ends of the chain join a rail column.
        "inv_n": [RAIL, (G("main_q", 0.42), G("main_q", 0.42, 0.6)), ("detect_lo", "detect_lo")],
        "inv_n_finger": [("detect_lo", None), (G("main_q", 0.42), None), ("VGND", None)],
        "inv_p": [("VGND", None), (G("main_q", 0.42), None), (PASS, "VPWR"), both("main_q", wp=0.64),
                  ("detect_hi", "detect_hi"), (None, G("main_q", 0.64)), (None, "VPWR")],
        "detect_hi_inv": [RAIL, both("detect_hi"), ("detect_hi_n", "detect_hi_n")],
        # detect_lo's pfet is the one next to detect: in a hang entered from below, detect_lo falls last, and
        # detect_hi_n's pfet has already charged the node between them
        "detect_gate": [("VGND", "detect"), both("detect_lo", wp=0.64), ("detect", PASS),
                        both("detect_hi_n", wp=0.64), RAIL],

        # COMPARATOR AND ERROR OUTPUT
        "shadow_nx_inv": [RAIL, both("shadow"), ("shadow_nx", "shadow_nx")],
        "compare": [("mismatch", "mismatch_p"), both("shadow_nx", wp=0.64), (PASS, "mismatch"),
                    both("slave_n", wp=0.64), ("VGND", "mismatch_p"), both("main_q", wp=0.64), (PASS, "VPWR"),
                    both("shadow", wp=0.64), ("mismatch", "mismatch_p")],
        "error": [("ERROR_L", "VPWR"), both("mismatch", wp=0.64), ("VGND", PASS), both("detect", wp=0.64),
                  ("ERROR_L", "ERROR_L")],

        # OTHER FORMS of three chains: the same devices and nets in another diffusion order, ending on a rail
        # or on the output where the form above ends on the other
        "detect_gate_out": [("detect", "detect"), both("detect_lo", wp=0.64), ("VGND", PASS),
                            both("detect_hi_n", wp=0.64), ("detect", "VPWR")],
        "compare_vgnd": [("VGND", "mismatch_p"), both("slave_n", wp=0.64), (PASS, "mismatch"),
                         both("shadow_nx", wp=0.64), ("mismatch", "mismatch_p"), both("shadow", wp=0.64),
                         (PASS, "VPWR"), both("main_q", wp=0.64), ("VGND", "mismatch_p")],
        "error_rail": [RAIL, both("mismatch", wp=0.64), ("ERROR_L", PASS), both("detect", wp=0.64),
                       ("VGND", "ERROR_L")],
    }


# the forms of one chain, of which an order takes one
FORMS = {"detect_gate": ("detect_gate", "detect_gate_out"), "compare": ("compare", "compare_vgnd"),
         "error": ("error", "error_rail")}


def form_of(name):
    """The chain whose form NAME is."""
    return next((chain for chain, forms in FORMS.items() if name in forms), name)


# order, mirroring, split pairs and forms of the chains, from the anneal, rank and single moves of order.py
# beside this (Layout generators, where the width went)
ORDER = [("error_rail", True, False), ("detect_gate", True, True), ("detect_hi_inv", True, False),
         ("inv_n", False, True), ("inv_n_finger", False, True),
         ("inv_p", False, True), ("shadow_nx_inv", False, False), ("compare_vgnd", False, True),
         ("slave_inv", True, False), ("output_a", False, True), ("output_b", False, False),
         ("slave_fb", True, False), ("slave_gate", True, False), ("master_inv", True, True),
         ("master_fb", False, False), ("master_in", True, True), ("clk_inv", True, False),
         ("mux_master", False, False), ("mux_shadow", True, True), ("shadow_inv", True, True),
         ("select_inv", False, True), ("shadow_in", True, False), ("select_in", False, True),
         ("select_keep", False, False), ("clk_del_inv", True, True), ("shadow_keep", False, True)]


def columns(order=ORDER):
    """The chains of ORDER, each (name, mirrored) or (name, mirrored, swapped). A swapped chain moves each
    n-only gate that comes just before a p-only gate to after it, which changes neither row's order."""
    parts = chains()
    out = []
    for name, mirrored, *swapped in order:
        chain = parts[name][::-1] if mirrored else list(parts[name])
        if swapped and swapped[0]:
            for i in range(len(chain) - 1):
                a, b = chain[i], chain[i + 1]
                if a[1] == PASS and b[0] == PASS and isinstance(a[0], G) and isinstance(b[1], G):
                    chain[i], chain[i + 1] = b, a
        out += chain
    return out


def plain(chain_columns):
    """CHAIN_COLUMNS as JSON keeps them: a gate as [signal, width, length], a net or PASS as itself."""
    return [[[g.signal, g.w, g.l] if isinstance(g, G) else g for g in col] for col in chain_columns]


def choices(order=ORDER, path=CHOICES):
    """The met1 tracks and pads that `order.py solve` chose for ORDER and wrote to PATH. Tracks and pads
    belong to the columns they were chosen for, so saved choices whose columns differ from ORDER's in any
    place are refused, not only those of another order."""
    with open(path) as f:
        saved = json.load(f)
    if [list(item) for item in saved["order"]] != [list(item) for item in order]:
        raise pcells.RuleError(f"{path} holds the choices of another order: run order.py solve")
    kept, drawn = saved.get("columns") or [], plain(columns(order))
    if kept != drawn:
        changed = next((i for i, (a, b) in enumerate(zip(kept, drawn)) if a != b), min(len(kept), len(drawn)))
        raise pcells.RuleError(f"{path} holds choices for other columns (column {changed} differs): "
                               "run order.py solve")
    return saved["tracks"], {(i, key): value for i, key, value in saved["pads"]}


def build(order=ORDER, path=CHOICES):
    cell = compact.CompactCell(T.RowCell(NAME, 1, pad_rows=2), columns(order))
    tracks, pads = choices(order, path)
    cell.route(tracks=tracks)
    cell.place(fixed=pads)
    rc = T.RowCell(NAME, cell.sites(), pad_rows=2)
    cell.draw_into(rc)

    # PINS
    for net in ("CLK", "CLK_DEL", "D", "RESTORE"):
        for box in cell.li1_all(net, gate=True):
            rc.pin(net, box)
    for net in ("Q", "ERROR_L"):
        for box in cell.li1_all(net, gate=False):
            rc.pin(net, box)

    # probed inner nodes: main output, shadow, the detector's two inverters and its output
    for net in ("main_q", "shadow", "detect_lo", "detect_hi"):
        rc.node_label(net, cell.li1(net, gate=False))
    rc.node_label("detect", cell.li1("detect", gate=True))
    return rc


if __name__ == "__main__":
    build().write(sys.argv[1] if len(sys.argv) > 1 else f"build/gds/{NAME}.gds")
