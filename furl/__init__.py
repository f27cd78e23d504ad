"""Furl: Razor timing-speculation and synchroniser cells for sky130_fd_sc_hd; layout PCells, the row
template and the LEF writer."""
