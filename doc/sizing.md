<!-- ---------------------------------------------------------------------------
     doc/sizing.md : how ROLV devices are sized
---------------------------------------------------------------------------- -->

# ROLV device sizing

Every transistor of the library has one entry in `cells/sizing.toml`, with its model, W per finger, L, finger count and the reason for its size. The schematic, the PCell and the datasheet all read that entry. Pull-downs are `nfet_01v8_lvt` under the lvtn band and pull-ups are `pfet_01v8`. This document states the rule by which each entry is chosen, and each datasheet justifies its own devices against it.

## 1. Energy per operation within the slow corner's timing

A cell is sized for the energy of one operation at the planning clock of 4.096 kHz, while it meets the timing of the slow corner, `ss_n40C_0v50`. The energy of one operation is 0.25 times the switching energy of one rise and one fall (the activity of random data) plus the leakage over one clock period of 244 us. It is given at tt, 25 C and ff, 100 C beside the delay at ss, -40 C in every datasheet.

Every device takes the model's minimum width (0.42 um for both devices) unless a load outside the cell needs more, and the datasheet names that load. At 0.5 V a stage that drives a fan-out of three is not faster when widened, because its load grows with it. In the fan-out-3 chain of the ROLV device study (section 6.2), minimum widths gave a faster ss stage and less energy per operation than the widths 0.64 and 1.94 um, with 0.375 against 1.08 fJ at tt, 25 C and 105 against 470 fJ at ff, 100 C.

The timing budget of a fan-out-3 stage at ss, -40 C is 20.3 us, a 12th of the planning period, for ten logic stages on the carry path and two latch writes.

## 2. Channel length

The pull-up's length trades speed at ss against leakage when hot. The lengths are chosen as follows.

| Device                                                      | L (um)         |
|-------------------------------------------------------------|----------------|
| on the adder's carry path or a clock branch                 | 0.15           |
| that only holds state, or drives a path with slack at ss    | 0.15 or 0.18   |

In the fan-out-3 chain of minimum widths an L 0.18 pull-up made the ss stage 2.26 times slower, and cut the leakage 4.13 times and the energy per operation 4.10 times at ff, 100 C (ROLV device study, section 6.3). At ff, 100 C the leakage of an L 0.15 pull-up is nearly all of a stage's energy per operation, and at tt, 25 C about half. A device that takes L 0.18 is named as such in its datasheet, with the path whose slack allows it.

The lvt nfet carries more current at L 0.35 than at L 0.15 at tt and ss (ROLV device study, section 2). In the fan-out-3 chain, pull-downs at L 0.35 took more energy per operation at tt, 25 C (0.423 against 0.375 fJ), and their contacted pitch of section 3 is 0.63 um, more than a site, so the pull-downs take L 0.15.

## 3. Contacted gate pitch

Two gates that share a contacted diffusion between them lie one contacted pitch apart, measured centre to centre:

P = licon.1 + 2 x licon.11 + L = 0.17 + 2 x 0.055 + L

This gives 0.43 um at L 0.15 and 0.46 um, one site, at L 0.18. Every PCell computes its gate positions from the L of each device in `cells/sizing.toml`. Where an n and a p device share a gate line, each part of the line is drawn at its own device's L, and the line is spaced by the longer of the two. A PCell whose site count cannot hold the pitch that an L needs refuses to draw the cell, and its error names the cell, the device and the L, and the sites the cell would need.

The longest L that each PCell holds in its present width is given below. Each was found by the tests, which step L by 5 nm until the PCell refuses it, and the project's rule check passes the cell drawn at that L.

| Cell                | Sites | Longest L (um)                            | Set by                                        |
|---------------------|------:|-------------------------------------------|-----------------------------------------------|
| INV_1, TIEHI, TIELO |     3 | 0.24                                      | drain diffusion, difftap.3 / 2 from the side  |
| BUF_2               |     6 | 0.24 first stage, 0.195 second            | output diffusion, difftap.3 / 2 from the side |
| BUF_2               |     6 | 0.18 on all four devices                  | output diffusion, difftap.3 / 2 from the side |
| MAJ3_1              |     8 | 0.295 to 0.345 on one mirror line         | li.3 from the inverter's poly contact to X    |
| MAJ3_1              |     8 | 0.44 on the output inverter's line        | output diffusion, difftap.3 / 2 from the side |
| MAJ3_1              |     8 | 0.18 on all twelve devices                | li.3 from the inverter's poly contact to X    |
| AOI21_1, OAI21_1    |     5 | 0.30 on either A line                     | third diffusion column, li.3 from the Y pin   |
| AOI21_1, OAI21_1    |     5 | 0.32 on B1's line                         | B1's poly contact, poly.2 / 2 from the side   |
| AOI21_1, OAI21_1    |     5 | 0.205 on all six devices                  | B1's poly contact, poly.2 / 2 from the side   |
| DLX_1               |    13 | 0.24 on the GATE or the G inverter's line | D's pin column, which moves one site right    |
| DLX_1               |    13 | 0.58 on D's line                          | output diffusion, difftap.3 / 2 from the side |
| DLX_1               |    13 | 0.675 on either enable line, 0.52 on both | output diffusion, difftap.3 / 2 from the side |
| DLX_1               |    13 | 0.49 on Q2's line                         | output diffusion, difftap.3 / 2 from the side |
| DLX_1               |    13 | 0.575 on the storage inverter's line      | output diffusion, difftap.3 / 2 from the side |
| DLX_1               |    13 | 0.46 on the output inverter's line        | output diffusion, difftap.3 / 2 from the side |
| DLX_1               |    13 | 0.195 on all sixteen devices              | D's pin column, which moves one site right    |

## 4. Writes against a keeper

A device that must overpower a keeper is sized from the ss current ratio of the two devices, and its datasheet states the margin (design review table, finding U4). At ss, -40 C the lvt keeper is the stronger device, and device mismatch moves that ratio far more than a margin can cover at 0.5 V. A latch of the library therefore writes without a fight: a node's keeper is cut off by that node's enable pair while the node is written, and data enters each node through a clocked inverter of its own.
