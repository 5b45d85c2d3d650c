<!-- ---------------------------------------------------------------------------
     doc/template.md : the rolv12t cell template
---------------------------------------------------------------------------- -->

# rolv12t cell template

Every ROLV cell is drawn on `rolv12t`, a 12-track site of 0.46 x 4.08 um. Each
cell first draws the same frame, which holds the boundary, the rails, the nwell,
the implant bands and the lvtn band at fixed edges. These layers therefore merge
across abutting cells and across flipped rows, and no cell has to know its
neighbours. Logic cells are tapless. The substrate and the nwell are tied by the
one-site TAP cell, placed at a distance set by the latch-up rules (section 9).
All lengths are in um, and y is measured from the cell's VGND edge. Rule names
are those of `rolv/tech.py`.

## 1. Site and rows

The site is defined as follows.

| Property        | Value              |
|-----------------|--------------------|
| Name            | `rolv12t`          |
| Size            | 0.46 x 4.08        |
| Class           | CORE               |
| Site symmetry   | Y                  |
| Macro symmetry  | X Y                |
| Row height      | 4.08 (12 tracks)   |

Rows abut flipped, so neighbouring rows share their rails. Each row shares VPWR
and the nwell with one neighbour and VGND with the other. The site width holds
one contacted gate pitch at L = 0.15 (0.43) and at L = 0.18 (0.46), as worked
out in ROLV device sizing, section 3. Every cell is a whole number of sites
wide, as listed below for the drawn cells.

| Cell        | Sites | Width |
|-------------|------:|------:|
| INV_1       |     3 |  1.38 |
| BUF_2       |     6 |  2.76 |
| TIEHI       |     3 |  1.38 |
| TIELO       |     3 |  1.38 |
| TAP         |     1 |  0.46 |
| FILL_1      |     1 |  0.46 |
| FILL_2      |     2 |  0.92 |
| FILL_4      |     4 |  1.84 |
| MAJ3_1      |     8 |  3.68 |
| AOI21_1     |     5 |  2.30 |
| OAI21_1     |     5 |  2.30 |
| DLX_DICE_1  |    53 | 24.38 |
| DLXN_DICE_1 |    54 | 24.84 |
| DLX_1       |    13 |  5.98 |

## 2. Tracks

The row holds 12 horizontal met1 tracks at y = 0.17 + 0.34 k (k = 0 to 11).
The tracks at y = 0.17 and 3.91 lie under the rails, which reach 0.24 into the
cell, so a row has 10 signal tracks (finding L3 of the design review table).
Because 4.08 is a whole number of pitches and the first track sits half a pitch
above the rail, the grid continues unchanged through flipped rows.

| k  | y    | Use                      |
|---:|-----:|--------------------------|
|  0 | 0.17 | under VGND               |
|  1 | 0.51 | signal                   |
|  2 | 0.85 | signal                   |
|  3 | 1.19 | signal                   |
|  4 | 1.53 | signal, poly contact row |
|  5 | 1.87 | signal                   |
|  6 | 2.21 | signal                   |
|  7 | 2.55 | signal                   |
|  8 | 2.89 | signal                   |
|  9 | 3.23 | signal                   |
| 10 | 3.57 | signal                   |
| 11 | 3.91 | under VPWR               |

## 3. Rails

Both rails run the full cell width and are drawn as shown below. The met1 rail
carries the supply pin (SHAPE ABUTMENT in the LEF), and one mcon per site joins it to
the li1 rail beneath.

| Net  | Centre y | met1 (0.48 wide) | li1 (0.17 wide) | mcon (0.17 square) |
|------|---------:|------------------|-----------------|--------------------|
| VGND |     0.00 | -0.24 to 0.24    | -0.085 to 0.085 | x = 0.23 + 0.46 k  |
| VPWR |     4.08 | 3.84 to 4.32     | 3.995 to 4.165  | x = 0.23 + 0.46 k  |

Tapless cells also carry the body pins VNB and VPB as 0.17 squares centred at
(0.23, 0) on pwell and (0.23, 4.08) on nwell. TAP has no body pins.

## 4. Wells and implants

Every cell draws the layers below at the same edges, with two exceptions. The
implant bands are swapped in TAP (section 8), and npc is drawn only in cells
that have poly contacts (INV_1, BUF_2, TIEHI, TIELO, MAJ3_1, AOI21_1, OAI21_1
and the three latches). DLX_1 also extends the npc band down to y = 0.79 over
its lower poly contact row (section 6).

| Layer | y from | y to  | x extent              |
|-------|-------:|------:|-----------------------|
| nwell |   1.64 |  4.27 | 0.19 past each side   |
| nsdm  |   0.00 |  1.73 | full width            |
| psdm  |   1.73 |  4.08 | full width            |
| lvtn  |   0.00 |  1.56 | full width            |
| npc   |  1.345 | 1.715 | full width            |

The implant edge lies 0.09 above the nwell edge, because it must clear the poly
contacts by licon.9 and still enclose the p diffusion (section 5). The nwell extends 0.19 past the top edge, where it merges with the nwell of the
flipped row across VPWR. It also extends 0.19 past each side. A diffusion may come
within 0.135 of a cell side, and at the end of a row the overhang keeps the nwell
enclosure of p diffusion (difftap.8, 0.18) and of the n+ tap (difftap.10, 0.18).

The lvtn band is one full-width rectangle from y = 0 to 1.56 (finding L1 of the
design review table). Drawn around each device, lvtn broke the lvtn spacing
where cells abut. As a band it merges with the neighbours' bands and with the
band of the flipped row across VGND, which gives a 3.12-wide band. Bands
of rows that share VPWR stay 5.04 apart, against lvtn.2 (0.38).

The nwells of two rows that share VGND are 2 x 1.64 = 3.28 apart, against
nwell.2a (1.27). The nwell of one row is 2.63 tall, against nwell.1 (0.84).

## 5. Device bands

All n diffusion lies between y = 0.28 and 1.25 and all p diffusion between
1.86 and 3.80. Every n diffusion ends at the top of its band and every p
diffusion starts at the bottom of its band, except in MAJ3_1 and AOI21_1,
whose p diffusion starts 0.59 higher, at y = 2.45, to open two li1 tracks
above the poly contact row (section 7), in DLX_1, whose n diffusion lies on
the floor of its band, from y = 0.28 to 0.70, to open a second poly contact row
(section 6), and in the DICE latches, whose n diffusion ends 0.195 lower, at
y = 1.055 (section 10). Gate poly ends poly.8 (0.13) beyond its
diffusion. The table below gives each fixed edge with the rules that
place it and the distance for a diffusion that reaches the edge.

| Edge          |    y | Measured to                           | Rule      | Minimum | At edge |
|---------------|-----:|---------------------------------------|-----------|--------:|--------:|
| n band bottom | 0.28 | poly of the flipped row across VGND   | poly.2    |    0.21 |    0.30 |
| n band top    | 1.25 | poly contact licon (bottom at 1.445)  | licon.14  |    0.19 |   0.195 |
| n band top    | 1.25 | nwell                                 | difftap.9 |    0.34 |    0.39 |
| n band top    | 1.25 | lvtn edge, enclosing the nfet gate    | lvtn.4b   |    0.18 |    0.31 |
| p band bottom | 1.86 | poly contact licon (top at 1.615)     | licon.14  |    0.19 |   0.245 |
| p band bottom | 1.86 | psdm edge, enclosing the p diffusion  | psd.5a    |   0.125 |    0.13 |
| p band bottom | 1.86 | nsdm edge, the other implant          | nsd.7     |    0.13 |    0.13 |
| p band bottom | 1.86 | nwell edge, enclosing the p diffusion | difftap.8 |    0.18 |    0.22 |
| p band bottom | 1.86 | lvtn edge, spaced from the pfet gate  | lvtn.3a   |    0.18 |    0.30 |
| p band top    | 3.80 | poly of the flipped row across VPWR   | poly.2    |    0.21 |    0.30 |

A gate on a diffusion that reaches the n band bottom or the p band top ends
0.15 from the row edge, more than half of poly.2 (0.105), so it clears the poly
of the flipped row.

The implant edge at y = 1.73 is the one place these rules leave. It must lie
licon.9 (0.11) above the poly contact licons (top at 1.615), psd.5a (0.125)
below the p band and nsd.7 (0.13) below it, so only 1.725 and 1.73 remain on the
5 nm grid. Neither the kit's KLayout deck nor Magic's rules check licon.9,
npc.4, nsd.7 or the implant areas, so `rolv.rules` checks them on every cell and
on two flipped rows of all cells, as part of `make views`.

Cells keep their own shapes clear of their left and right edges by half the
spacing rule, so that any two cells can abut. The clearances are given below.

| Layer     | Clearance from each side | Rule          |
|-----------|-------------------------:|---------------|
| diff      |                    0.135 | difftap.3 / 2 |
| poly      |                    0.105 | poly.2 / 2    |
| li1       |                    0.085 | li.3 / 2      |

Poly also keeps 0.105 from the top and bottom edges. The li1 clearance applies
to li1 other than the rails.

## 6. Poly contact row

Gate inputs are contacted in one row centred on track 4 at y = 1.53, between the
n and p bands. A gate's poly runs from below the n diffusion, through the poly
contact row, to above the p diffusion. The shapes of the row are listed below.

| Shape          | x extent                  | y extent       | Rule                           |
|----------------|---------------------------|----------------|--------------------------------|
| licon          | 0.17 square               | 1.445 to 1.615 | licon.1                        |
| poly pad       | licon + 0.08 on each side | 1.395 to 1.665 | licon.8a in x, licon.8 in y    |
| npc            | full cell width           | 1.345 to 1.715 | licon.15 (0.10 over the licon) |
| li1            | as the cell needs         | 1.365 to 1.695 | li.5 (0.08 over the licon)     |

The npc band spans the whole cell, so it merges with the band of an abutting
cell. Where a TAP or FILL cell lies between two bands, the gap is at least one
site (0.46), against npc.2 (0.27).

Diffusion licons are kept out of the row. In the n band they end at y = 1.115
and in the p band they start at y = 1.945. li1 that ends 0.08 beyond such a
licon then stays li.3 (0.17) clear of li1 in the row, and the licons stay 0.23
from npc, against licon.13 (0.09). The npc band keeps 0.095 from the nfet gates
below it and 0.145 from the pfet gates above it, against npc.4 (0.09).

DLX_1 has a second, lower row of poly contacts. Its write and feedback stacks
share the Q1 column, so the line on each side of that column carries G on one
device and GB on the other. Each of the two lines is cut between its two
contacts, which lie at the same x, one in each row. The lower row is placed as
follows.

| Shape       | y extent      | Rule                                              |
|-------------|---------------|---------------------------------------------------|
| n diffusion | 0.28 to 0.70  | section 5                                         |
| licon       | 0.89 to 1.06  | licon.14, 0.19 above the n diffusion              |
| poly pad    | 0.81 to 1.14  | licon.8a, and poly.2 at 0.225 from the upper pads |
| npc         | 0.79 to 1.345 | licon.15, and npc.4 at 0.09 from the nfet gates   |
| li1         | 0.89 to 1.06  | li.3 at 0.235 from the n contacts' li1 (0.655)    |

The npc of the lower row merges with the band. Its li1 is no taller than the
licons where it runs along the row over n contacts, and meets li.5 along the
run. The one pad on its own, the keeper enable's, takes its li.5 enclosure in y
instead, and no n contact lies below it.

## 7. Pins and access points

Signal pins are drawn on li1 and labelled at an access point. Access points lie
at x = 0.23 + 0.46 k (the site centres) and y = 0.17 + 0.34 k (the met1 tracks).
Every signal pin covers at least two access points. The inputs of the
one-stage cells lie on the poly contact row and run from x = 0.145 to the poly
contact, so they cover x = 0.23 and 0.69. MAJ3_1 has one gate line for each
input pair of its mirror gate. It joins the two A lines on track 5 (y = 1.87),
contacts C on the poly contact row, and contacts the two B lines below the n
diffusion on track 1 (y = 0.51), with npc drawn around those two contacts. Its
internal links N2, P2 and XB run in met1, which the LEF gives as obstruction.

AOI21_1 and OAI21_1 are five sites wide, with their gate lines in the order
A1, A2, B1 over one n and one p strip. A1 is contacted on the poly contact row
and its pin runs from x = 0.145, as in the one-stage cells. A2 is contacted
below the n diffusion on track 1, with npc drawn around the contact. B1's line
runs along the poly contact row to a contact right of Y, and its pin covers
tracks 3 to 5 on x = 2.07. Y crosses B1's line along the poly contact row and
ends in a column on x = 1.61, the access column one site in from the right
side. The parallel pair of each cell shares its rail column, so the pair's
other node (P1 in AOI21_1, N1 in OAI21_1) lies on both sides of that column
and is joined across it. P1 runs on track 6 below the raised p diffusion
(section 5). N1 runs in met1, which the LEF gives as obstruction, because an
li1 crossing would take the poly contact row from both A lines.

DLX_1 is 13 sites wide, which leaves room for L 0.18 on all sixteen devices
(ROLV device sizing, section 3). Its GATE pin runs from x = 0.145 to the poly contact
and down to track 3, so it covers (0.23, 1.19) and (0.23, 1.53). D's contact
lies on the poly contact row, and its pin is a column on x = 2.07 from that
row up to track 7. Q is the output column, widened to x = 5.75. G runs in li1
along the lower contact row and crosses to the upper row over the Q1 column.
GB, and Q1 between its contacts and the storage inverter, run in met1, which
the LEF gives as obstruction. The inner nets Q1, Q2, G and GB and the stack
midpoints Q1WN, Q1WP, Q1KN and Q1KP are named by texts on bare diffusion, so
that Magic's extraction carries the names. The texts are on the diffusion's
drawing layer (65/20), which Magic reads as a label of either diffusion type.
Magic reads diff.label (65/6) as free text, which attaches to p diffusion only.

The pins of the drawn cells are listed below.

| Cell        | Pin    | Direction | li1 rectangle             | Label       | Access points      |
|-------------|--------|-----------|---------------------------|-------------|--------------------|
| INV_1       | A      | input     | 0.145 1.365 0.775 1.695   | 0.23, 1.53  | 2 (x 0.23, 0.69)   |
| INV_1       | Y      | output    | 0.945 0.840 1.235 2.245   | 1.15, 1.53  | 5 (y 0.85 to 2.21) |
| BUF_2       | A      | input     | 0.145 1.365 0.775 1.695   | 0.23, 1.53  | 2 (x 0.23, 0.69)   |
| BUF_2       | X      | output    | 1.895 0.725 2.155 3.685   | 2.07, 1.53  | 9 (y 0.85 to 3.57) |
| TIEHI       | HI     | output    | 0.945 1.915 1.235 2.635   | 1.15, 2.21  | 2 (y 2.21, 2.55)   |
| TIELO       | LO     | output    | 0.945 0.425 1.235 1.170   | 1.15, 0.85  | 2 (y 0.51, 0.85)   |
| MAJ3_1      | A      | input     | 0.680 1.785 2.570 1.955   | 1.15, 1.87  | 5 (x 0.69 to 2.53) |
| MAJ3_1      | B      | input     | 1.245 0.255 2.220 0.595   | 1.61, 0.51  | 2 (x 1.61, 2.07)   |
| MAJ3_1      | C      | input     | 1.020 1.445 2.230 1.615   | 1.61, 1.53  | 3 (x 1.15 to 2.07) |
| MAJ3_1      | X      | output    | 3.365 0.840 3.535 2.825   | 3.45, 1.53  | 6 (y 0.85 to 2.55) |
| AOI21_1     | A1     | input     | 0.145 1.365 0.775 1.695   | 0.23, 1.53  | 2 (x 0.23, 0.69)   |
| AOI21_1     | A2     | input     | 0.515 0.255 1.295 0.595   | 0.69, 0.51  | 2 (x 0.69, 1.15)   |
| AOI21_1     | B1     | input     | 1.865 1.105 2.155 1.955   | 2.07, 1.53  | 3 (y 1.19 to 1.87) |
| AOI21_1     | Y      | output    | 1.465 1.445 1.695 2.825   | 1.61, 1.53  | 4 (y 1.53 to 2.55) |
| OAI21_1     | A1     | input     | 0.145 1.365 0.775 1.695   | 0.23, 1.53  | 2 (x 0.23, 0.69)   |
| OAI21_1     | A2     | input     | 0.945 0.255 2.155 0.595   | 1.15, 0.51  | 3 (x 1.15 to 2.07) |
| OAI21_1     | B1     | input     | 1.865 1.105 2.155 1.955   | 2.07, 1.53  | 3 (y 1.19 to 1.87) |
| OAI21_1     | Y      | output    | 1.465 0.840 1.695 1.615   | 1.61, 1.53  | 3 (y 0.85 to 1.53) |
| DLX_DICE_1  | D      | input     | 12.565 1.365 12.735 2.295 | 12.65, 1.53 | 3 (y 1.53 to 2.21) |
| DLX_DICE_1  | GATE   | input     | 0.605 1.365 0.775 1.955   | 0.69, 1.53  | 2 (y 1.53, 1.87)   |
| DLX_DICE_1  | Q      | output    | 11.185 0.680 11.355 2.245 | 11.27, 1.53 | 5 (y 0.85 to 2.21) |
| DLXN_DICE_1 | D      | input     | 13.025 1.365 13.195 2.295 | 13.11, 1.53 | 3 (y 1.53 to 2.21) |
| DLXN_DICE_1 | GATE_N | input     | 1.525 1.365 1.695 1.955   | 1.61, 1.53  | 2 (y 1.53, 1.87)   |
| DLXN_DICE_1 | Q      | output    | 11.645 0.680 11.815 2.245 | 11.73, 1.53 | 5 (y 0.85 to 2.21) |
| DLX_1       | D      | input     | 1.985 1.365 2.155 2.635   | 2.07, 1.87  | 4 (y 1.53 to 2.55) |
| DLX_1       | GATE   | input     | 0.145 1.105 0.435 1.695   | 0.23, 1.53  | 2 (y 1.19, 1.53)   |
| DLX_1       | Q      | output    | 5.325 0.325 5.835 2.245   | 5.75, 1.53  | 6 (y 0.51 to 2.21) |

An access point counts as covered when it lies inside the pin rectangle or on
its edge.

## 8. TAP cell

TAP is one site wide, LEF class CORE WELLTAP, with the pins VGND and VPWR only.
It contains a p+ tap to the substrate beside VGND and an n+ tap to the nwell
beside VPWR. Its frame is that of every cell, except that the implants are
swapped around the taps. Each tap gets its implant as an island, and the island
stops one implant spacing (nsd.2, 0.38) short of the band edge at y = 1.73 and
one implant width (nsd.1, 0.38) short of each rail. No corner of an island then
touches a band of a neighbour or of a flipped row. The strips left over keep
every band continuous along the row. The implant pieces are listed below, each
across the full 0.46 width.

| Layer | y from | y to | Piece                         |
|-------|-------:|-----:|-------------------------------|
| nsdm  |   0.00 | 0.38 | strip under VGND              |
| psdm  |   0.38 | 1.35 | island around the p+ tap      |
| nsdm  |   1.35 | 1.73 | strip below the band edge     |
| psdm  |   1.73 | 2.11 | strip above the band edge     |
| nsdm  |   2.11 | 3.70 | island around the n+ tap      |
| psdm  |   3.70 | 4.08 | strip under VPWR              |

The strips meet the n/psd.10 area rules only where they merge with the bands of
the cells beside the TAP, so a TAP is always placed between row cells.

The taps are as wide as their licon. They are placed nsd.1 + nsd.7 = 0.51 from
their rail, so each keeps nsd.7 (0.13) from the opposite implant of the strip
along its rail. Each is joined to its rail by a 0.17-wide li1 strap.

| Tap | Island | x              | y              | Licon centre | Rail |
|-----|--------|----------------|----------------|--------------|------|
| p+  | psdm   | 0.145 to 0.315 | 0.51 to 0.96   | 0.23, 0.735  | VGND |
| n+  | nsdm   | 0.145 to 0.315 | 3.12 to 3.57   | 0.23, 3.345  | VPWR |

Each tap is 0.17 x 0.45 = 0.0765, against the tap area of 0.0701 that Magic's
deck checks. It encloses its licon by 0.14 above and below, against licon.7
(0.12). The nwell encloses the n+ tap by 0.335 at the sides and 1.48 below,
against difftap.10 (0.18).

## 9. Tap distance

The distances in this section are computed by hand from the drawn geometry, not
simulated.

LU.2 requires every n diffusion to lie within 15 of a substrate tap, and LU.3
requires every p diffusion to lie within 15 of a well tap. Distances here are
taken in a straight line from the diffusion to the licon of the tap, which is
stricter than to the tap's edge. In a TAP cell both licons span x = 0.145 to
0.315.

Within one row, the point farthest from two TAPs whose origins are S apart lies
midway between them, (S - 0.17) / 2 from each licon in x. The largest offset in
y inside a row is 1.40, from the bottom of the p band (1.86) to the bottom of
the n+ tap licon (3.26). The row therefore needs

((S - 0.17) / 2)² + 1.40² ≤ 15²,

which gives S ≤ 30.04. On the site grid the largest TAP pitch in a row is
65 sites (29.90), with the farthest diffusion 14.93 from a tap licon. At
66 sites (30.36) the farthest point is 15.16 from either licon.

OpenROAD's `tapcell` places the TAPs. Its documentation (OpenROAD, Tapcell,
section Commands) describes `-distance` as the distance between each tapcell in
the checkerboard. In the placement itself the bottom row, the top row and rows
beside a macro get one TAP every `distance`. All other rows get one TAP every
2 x `distance`, starting at `distance` in even rows and at 2 x `distance` in odd
rows, so neighbouring rows are offset by `distance`. Positions are rounded down
to the site grid. This behaviour was read from OpenROAD's tapcell placement code
and matched a trial run of the installed OpenROAD on rolv12t rows with
`-distance 14`, which is not part of the repository. The in-row pitch is thus twice `-distance`, and the row limit
above gives `distance` ≤ 14.95.

ROLV has no endcap cell, so the first TAP of an odd inner row lies
2 x `distance` from the start of the row. OpenROAD's floorplan leaves the bottom
row unflipped, so an odd row shares its nwell with the row below. Near its start,
a p diffusion of the odd row relies on the first TAP of the row below, placed at
`distance`, whose licon can be 2.87 below the diffusion. A diffusion lies at least 0.135
from the start of the row and the licon begins 0.145 into the TAP. With
`distance` rounded to the site grid as D, the row start therefore needs
(D + 0.01)² + 2.87² ≤ 15², which holds up to D = 14.26 (31 sites) and fails at
D = 14.72. An n diffusion at the same place is closer to a tap, because its row
shares VGND with an even row above.

The OpenROAD platform on `rolv12t` is not built yet (pending item
`platform:rolv12t`, build-order step 6). When it is, its tapcell script must set
`-distance` below 14.72. The value 14 used by the ORFS sky130hd platform fits.
It rounds to 30 sites (13.80), places a TAP every 60 sites (27.60) in inner
rows, and leaves no diffusion farther than 14.11 from a tap licon.

## 10. DICE latches

DLX_DICE_1 and DLXN_DICE_1 are drawn by one PCell (`rolv/layout/dice.py`),
whose parameter chooses the inverter of each enable pair that drives Gn. Each
of the four storage nodes X1 to X4 has its own strip of n and p diffusion,
holding the node's four stacks with their enables next to the node.

    rail | keeper | keeper enable | Xn | write enable | write | rail

Each enable pair is placed on the keeper side of its strip, and the Q and DB
inverters between the strips of X2 and X3. The blocks are placed as listed
below, from left to right.

| Block  | Contents                                              |
|--------|-------------------------------------------------------|
| P1, S1 | enable pair and strip of X1, keeper rail on the left  |
| P2, S2 | enable pair and strip of X2, keeper rail on the left  |
| QD     | output inverter (Q) and data inverter (DB)            |
| S3, P3 | strip and enable pair of X3, keeper rail on the right |
| S4, P4 | strip and enable pair of X4, keeper rail on the right |

### 10.1 Node separation

The storage devices lie in the order X1, X2, X3, X4 along both diffusion rows.
The write stacks of X1 and X2 face those of X3 and X4, so every keeper stack
has its rail contact on the side away from the node's partner and its
midpoint lies farther from the partner than the node's drain. A node's
collection set is every source or drain region on the node together with the
midpoints of the four stacks that end on it. The same-type collection sets of
X1 and X3, and of X2 and X4, must be at least 1.5 apart edge to edge.
`rolv.spacing` measures them from the GDS, naming every source and drain by
connectivity and labels. It also checks that the drains lie in the order X1
to X4 along both rows, and that every keeper midpoint lies farther from the
partner's set than the node's own drain. `tests/test_spacing.py` holds both
cells to these rules. The drawn distances, printed by
`python3 -m rolv.spacing build/gds DLX_DICE_1 DLXN_DICE_1`, are given below.

| Cell        | Nodes  | n diffusion | p diffusion | Closest regions |
|-------------|--------|------------:|------------:|-----------------|
| DLX_DICE_1  | X1, X3 |        9.23 |        9.23 | write midpoints |
| DLX_DICE_1  | X2, X4 |        9.23 |        9.23 | write midpoints |
| DLXN_DICE_1 | X1, X3 |        9.45 |        9.45 | write midpoints |
| DLXN_DICE_1 | X2, X4 |        9.45 |        9.45 | write midpoints |

### 10.2 Split gate lines

The keeper, keeper-enable and write-enable lines carry different nets on
their n and p parts. The p part is contacted on the poly contact row, because
licon.9 keeps every poly licon out of psdm. The n part is contacted below the
n diffusion, on a pad centred at y = 0.34 with npc from 0.155 to 0.525. The n
diffusion ends at y = 1.055, so its gate ends poly.2 (0.21) below the p part's
pad (bottom at 1.395).

On the keeper-enable line the n part carries GBn and the p part Gn, and on the
write-enable line the reverse. GBn joins its two parts in li1 from y = 1.10 to
1.27, under a met1 jumper that carries the node from its n contact to its li1
above the poly contact row. Gn reaches its pair on met1 from both parts.

The columns are fixed, so they hold a strip line up to L 0.33, where its poly
contact row pad keeps poly.2 from the pad across the midpoint, and an
inverter line up to L 0.40, where it keeps licon.11 from its contacts. The
PCell refuses a longer line.

### 10.3 Wiring

Every net that leaves its block runs on a met1 track, as listed below, and
the LEF gives this met1 as obstruction. A via column between each pair and its strip takes
the keeper's n gate from track 3 up to the track of the neighbouring node.

| Track |    y | Use                                                        |
|------:|-----:|------------------------------------------------------------|
|     1 | 0.51 | Gn from the write-enable n part to its pair                |
|     2 | 0.85 | GBn from the keeper-enable n part to its pair              |
|     3 | 1.19 | keeper n gate to the via column, pair link, DB from S2     |
|     4 | 1.53 | Gn from the keeper-enable p part to its pair, D to S3      |
|     5 | 1.87 | GATE or GATE_N                                             |
|     6 | 2.21 | D from S1, DB to S4                                        |
|     7 | 2.55 | X3                                                         |
|     8 | 2.89 | X2                                                         |
|     9 | 3.23 | X4                                                         |
|    10 | 3.57 | X1                                                         |

Every storage node, enable, DB and stack midpoint is labelled by a text on bare
diffusion, on the diffusion's drawing layer (65/20) as in DLX_1, so the extracted
netlist names them. A label on li1 would become a LEF pin. The clock line of the first pair
lies on an access column, which makes DLXN_DICE_1 one site wider than
DLX_DICE_1.
