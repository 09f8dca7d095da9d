* settings follow the sky130 kit spinit
* without hsa the subcircuit expansion of the logic deck takes about 40 s
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
