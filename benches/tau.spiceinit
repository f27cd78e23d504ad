* ngspice's settings for the tau bench's runs, as signoff's own runs have them: one thread, the kit's
* compatibility mode
set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
