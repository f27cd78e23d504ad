GRID = 0.005                # x.1b: manufacturing grid

# diffusion
DIFF_W_MIN = 0.15           # diff/tap.1: diffusion width
DIFF_SPACE = 0.27           # diff/tap.3: diffusion to diffusion
NFET_W_MIN = 0.42           # diff/tap.2 allows 0.36 in standardc; the kit's ngspice models have no
                            # sky130_fd_pr__nfet_01v8 bin under 0.42 um
PFET_W_MIN = 0.42           # diff/tap.2 (periphery)
NWELL_ENC_PDIFF = 0.18      # diff/tap.8: nwell overlap of p diffusion
NDIFF_SPACE_NWELL = 0.34    # diff/tap.9: n diffusion to nwell

# poly
POLY_W = 0.15               # poly.1a: the gate length Furl draws
POLY_SPACE = 0.21           # poly.2
POLY_SPACE_DIFF = 0.075     # poly.4: poly (off the gate) to diffusion
DIFF_EXT_GATE = 0.25        # poly.7: diffusion beyond the gate, source/drain side
POLY_EXT_GATE = 0.13        # poly.8: poly endcap beyond the diffusion

# licon1 (diffusion and poly contacts)
LICON = 0.17                # licon.1: licon is a 0.17 um square
LICON_SPACE = 0.17          # licon.2
DIFF_ENC_LICON = 0.04       # licon.5a: diffusion around a diffusion contact
DIFF_ENC_LICON_DIR = 0.06   # licon.5c: ... on two opposite sides
POLY_ENC_LICON = 0.05       # licon.8: poly around a poly contact
POLY_ENC_LICON_DIR = 0.08   # licon.8a: ... on two opposite sides
LICON_SPACE_GATE = 0.055    # licon.11: diffusion contact to gate, the periphery value, which the PCells keep
LICON_SPACE_SC_GATE = 0.05  # licon.11a: the same inside areaid.standardc, where every Furl device is; the
                            # compactor of furl_rzdfxtp_1 spaces its columns by it
PLICON_SPACE_DIFF = 0.19    # licon.14: poly contact to diffusion
PLICON_SPACE_PDIFF = 0.235  # licon.9 + psd.5a: poly contact to p diffusion
NPC_ENC_PLICON = 0.10       # licon.15: npc around a poly contact
LICON_SPACE_NPC = 0.09      # licon.4: diffusion contact to npc
NPC_W = 0.27                # npc.1
NPC_SPACE = 0.27            # npc.2

# li1
LI_W = 0.17                 # li.1
LI_SPACE = 0.17             # li.3
LI_ENC_LICON_DIR = 0.08     # li.5: li1 around licon on two opposite sides
LI_AREA_MIN = 0.0561        # li.6, um2

# mcon and met1
MCON = 0.17                 # ct.1
MCON_SPACE = 0.19           # ct.2
MET1_W = 0.14               # m1.1
MET1_SPACE = 0.14           # m1.2
MET1_ENC_MCON = 0.03        # m1.4
MET1_ENC_MCON_DIR = 0.06    # m1.5: on two adjacent (Furl: opposite) sides
MET1_AREA_MIN = 0.083       # m1.6, um2

# wells and implants
NWELL_W = 0.84              # nwell.1
NWELL_SPACE = 1.27          # nwell.2a
IMPLANT_W = 0.38            # nsd.1/psd.1 (nsdm.2/psdm.2 in the KLayout deck)
IMPLANT_ENC_DIFF = 0.125    # nsd.5a/psd.5a
HVTP_W = 0.38               # hvtp.1
HVTP_SPACE = 0.38           # hvtp.2

# the unithd row (sky130_fd_sc_hd technology LEF)
SITE_W = 0.46
ROW_H = 2.72


def on_grid(x):
    """True when x (um) lies on the manufacturing grid."""
    return abs(round(x / GRID) * GRID - x) < 1e-6


def snap(x):
    """x rounded to the manufacturing grid."""
    return round(round(x / GRID) * GRID, 3)
