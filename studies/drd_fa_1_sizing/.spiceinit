* ngspice start-up for this study, as the kit's libs.tech/combined/spinit asks:
* HSPICE compatibility for the kit's nf/W handling; skip the model check that
* only slows loading. One thread, so every run is the same.
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
