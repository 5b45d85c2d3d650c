* output_capacitance.sp : INV_1 output capacitance at both output levels
* ---------------------------------------------------------------------------
* A second simulation for the internal energy of INV_1: the charge that the
* supply gives to the cell's own output node on a rising edge is about
* C_Y VDD^2, with C_Y from the imaginary part of an AC current into Y.
* rolv.study.output_capacitance adds the models and runs the AC point.

xhigh a_low  0 0 vdd vdd y_high INV_1
xlow  a_high 0 0 vdd vdd y_low  INV_1
vdd    vdd    0 {vdd}
va_low  a_low  0 0
va_high a_high 0 {vdd}
vy_high y_high 0 dc {vdd} ac 1
vy_low  y_low  0 dc 0 ac 1
.end
