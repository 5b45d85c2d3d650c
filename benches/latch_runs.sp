* latch_runs.sp : one latch with a gate edge and a D edge
* ---------------------------------------------------------------------------
* The runs of the constraint bench and of the latch scan. Both alter the gate
* and data sources for every run, and the tick sources, which drive nodes of
* their own, carry the time points forced near the edges. rforce ties Q to
* VDD/2 only while Q's drive current is read.
* rolv.benches.constraints adds the models and the cell.

vvpwr vpwr 0 {vdd}
vvpb  vpb  0 {vdd}
vvgnd vgnd 0 0
vvnb  vnb  0 0
vgate gate 0 pwl(0 {open} 1 {open})
vdata d    0 pwl(0 0 1 0)
cq    q    0 {load}
rforce q   qf 1e30
vforce qf  0 {half}
vtick0 tick0 0 pwl(0 0 1 0)
vtick1 tick1 0 pwl(0 0 1 0)
vtick2 tick2 0 pwl(0 0 1 0)
vtick3 tick3 0 pwl(0 0 1 0)
.end
