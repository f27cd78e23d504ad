# Furl's cells are instantiated by name and stay black boxes; the rest maps onto the kit's tt Liberty.
yosys -import

set dont_use {}
foreach cell $::env(DONT_USE_CELLS) {
  lappend dont_use -dont_use $cell
}

read_liberty -lib $::env(KIT_LIB)
foreach model $::env(FURL_VERILOG) {
  read_verilog -lib $model
}
read_verilog -sv $::env(BLOCK_RTL)
synth -flatten -top $::env(BLOCK_TOP)

dfflibmap -liberty $::env(KIT_LIB) {*}$dont_use
abc -liberty $::env(KIT_LIB) {*}$dont_use
hilomap -singleton -hicell {*}$::env(TIEHI_CELL_AND_PORT) -locell {*}$::env(TIELO_CELL_AND_PORT)
opt_clean -purge
check -assert
stat -liberty $::env(KIT_LIB)
write_verilog -noattr -noexpr -nohex -nodec $::env(BLOCK_NETLIST)
