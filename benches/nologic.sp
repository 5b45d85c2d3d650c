* nologic.sp : rail current of the cells without logic
* ---------------------------------------------------------------------------
* TAP and the fill cells hold no device. Each is fed on its own rails, and
* the bench prints the largest current that any of them draws from VPWR or
* VPB, in fA.

xtap   tap_vgnd   tap_vpwr                          TAP
xfill1 fill1_vgnd fill1_vnb fill1_vpb fill1_vpwr    FILL_1
xfill2 fill2_vgnd fill2_vnb fill2_vpb fill2_vpwr    FILL_2
xfill4 fill4_vgnd fill4_vnb fill4_vpb fill4_vpwr    FILL_4

* supplies
vtap_vpwr   tap_vpwr   0 {vdd}
vtap_vgnd   tap_vgnd   0 0
vfill1_vpwr fill1_vpwr 0 {vdd}
vfill1_vpb  fill1_vpb  0 {vdd}
vfill1_vgnd fill1_vgnd 0 0
vfill1_vnb  fill1_vnb  0 0
vfill2_vpwr fill2_vpwr 0 {vdd}
vfill2_vpb  fill2_vpb  0 {vdd}
vfill2_vgnd fill2_vgnd 0 0
vfill2_vnb  fill2_vnb  0 0
vfill4_vpwr fill4_vpwr 0 {vdd}
vfill4_vpb  fill4_vpb  0 {vdd}
vfill4_vgnd fill4_vgnd 0 0
vfill4_vnb  fill4_vnb  0 0

.control
op
let tap   = abs(i(vtap_vpwr))
let fill1 = abs(i(vfill1_vpwr)) + abs(i(vfill1_vpb))
let fill2 = abs(i(vfill2_vpwr)) + abs(i(vfill2_vpb))
let fill4 = abs(i(vfill4_vpwr)) + abs(i(vfill4_vpb))
let rail = tap
if fill1 > rail
  let rail = fill1
end
if fill2 > rail
  let rail = fill2
end
if fill4 > rail
  let rail = fill4
end
let rail_current_fa = 1e15 * rail
print rail_current_fa
.endc
.end
