* -----------------------------------------------------------------------------
* tests/cases/latch_stack.spice : a clocked write stack with its inner nodes
* -----------------------------------------------------------------------------
.subckt STACKY D GATE Q VGND VNB VPB VPWR
XA GB GATE VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XB Q1WP D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XC Q1 GB Q1WP VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XD Q Q1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
C1 Q1 VGND 1e-16
.ends
