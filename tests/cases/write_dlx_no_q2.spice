* -----------------------------------------------------------------------------
* tests/cases/write_dlx_no_q2.spice : DLX_1 with Q2 renamed Q2X
* -----------------------------------------------------------------------------

.subckt DLX_1 D GATE Q VGND VNB VPB VPWR
* enable pair
XMNGB GB GATE VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMPGB GB GATE VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMNG G GB VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMPG G GB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* write of Q1 from D
XMPW Q1WP D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPWE Q1 GB Q1WP VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMNW Q1WN D VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMNWE Q1 G Q1WN VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
* storage inverter
XMNS Q2X Q1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.18
XMPS Q2X Q1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.18
* clocked feedback into Q1
XMPK Q1KP Q2X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.18
XMPKE Q1 G Q1KP VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.18
XMNK Q1KN Q2X VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.18
XMNKE Q1 GB Q1KN VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.18
* output inverter
XMNQ Q Q1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMPQ Q Q1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
