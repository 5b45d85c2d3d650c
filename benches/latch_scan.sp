* latch_scan.sp : plain scans of a latch's setup, hold and pulse width
* ---------------------------------------------------------------------------
* A second simulation for the constraint figures of rolv.latch. The gate and
* data sources are moved by a fixed step across the whole search, and each
* run is judged by Q at two late times. rolv.study.latch_scan adds the
* models and the cell, and alters both sources for every run.

vvpwr vpwr 0 {vdd}
vvpb  vpb  0 {vdd}
vvgnd vgnd 0 0
vvnb  vnb  0 0
vgate gate 0 pwl(0 {open} 1 {open})
vdata d    0 pwl(0 0 1 0)
cq    q    0 0.5f
.end
