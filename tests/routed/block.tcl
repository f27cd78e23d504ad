source [file join [file dirname [info script]] route.tcl]

read_abstracts
read_liberty $::env(KIT_LIB)
read_verilog $::env(BLOCK_NETLIST)
link_design $::env(BLOCK_TOP)
read_sdc $::env(BLOCK_SDC)

# FLOORPLAN
initialize_floorplan -site $::env(PLACE_SITE) -utilization 30 -aspect_ratio 1 -core_space 4
source $platform/make_tracks.tcl
source $::env(TAPCELL_TCL)
source $::env(PDN_TCL)
pdngen

# PLACEMENT
global_placement -density $::env(PLACE_DENSITY) -skip_io
place_pins -hor_layers $::env(IO_PLACER_H) -ver_layers $::env(IO_PLACER_V)
detailed_placement
check_placement

# ROUTING
set report [open routed.rpt w]
route_and_report $report $::env(FURL_CELLS)
close $report
