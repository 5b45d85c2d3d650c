# ROLV characterisation

The timing and power views of every cell are simulated with ngspice on the netlist that `signoff extract` writes (`build/extracted/CELL.spice`), with the kit's models from `libs.tech/combined`, at the three corners of the locked specification. `make lib` runs `rolv.characterise`, writes one Liberty file per corner with `rolv.liberty`, and then writes the Verilog specify delays with `rolv.verilog`.

## 1. Sessions

Loading the kit's models takes about 8 s of CPU, so each cell and corner gets one ngspice session in pipe mode that lives for the whole characterisation of that cell (`rolv.spice.Session`). Between points only the input source's waveform and the load capacitor are altered. Each session runs in its own folder under `build/char/CELL/CORNER/`. Sessions run in a process pool sized to the cores that the process may use, so `taskset` and the environment variable `ROLV_JOBS` both limit it. Cells without arcs (ties, tap and fills) share one session per corner, because they need one operating point each.

The characteriser and every bench use the simulator settings of signoff's own runs, listed below. The gmin and the corners are read from `signoff/rolv.limits.toml` and are never typed again.

| setting | value | where |
|---|---|---|
| `num_threads` | 1 | `.spiceinit` of each run folder |
| `ng_nomodcheck` | set | `.spiceinit` |
| `norefvalue` | set | `.spiceinit` |
| `numdgt` | 10 | `.spiceinit` |
| `ngbehavior` | hsa | `.spiceinit` |
| `gmin` | the locked value (1e-18) | `.option` in each deck |
| `seed` | 1 | `.option` in each deck |

`ng_nomodcheck` matters at ff_100C_0v50. Without it ngspice checks the model parameters of each bin, finds A2 = 1.1474 in the bin of BUF_2's 1.94 um pfets, and clamps it to 1 (with A1 set to 0), which raises that device's off current. In a run by hand on the netlists extracted at commit 7776d0a, BUF_2's leakage at ff_100C_0v50 with A low was 7.62 nW with the option and 7.73 nW without it (1.4% more), while INV_1's did not change.

## 2. Measurements

The deck holds one copy of the cell, driven by a straight ramp and loaded by a capacitor. Each output also meets a VDD/2 source through a resistor of 1e30 ohm. For the I of an arc's CV/I that resistor is altered to 1 ohm, the inputs are set to the arc's final state, and the current into the source at the operating point is read. The path is then opened again, so it adds nothing that the simulation can resolve to any transient or leakage. An earlier deck held a second copy of the cell for this current, and that copy was simulated in every transient for nothing.

The following definitions are used for every table and pin figure.

| figure | definition |
|---|---|
| input slew (index) | 20% to 80% of the straight ramp, so the ramp lasts slew / 0.6 |
| delay | input at 50% to output at 50% |
| output slew | output between 20% and 80% of VDD, in the sense of the edge |
| window | ramp time plus 12 times (C_load + C_cell) VDD / I |
| time step, window run | at most window / 500, so every edge has at least 500 time points |
| time step, timing run | at most the window run's output slew / 80 |
| internal energy | VDD times the charge from VPWR and VPB over the window, less the leakage of the state before and after the output's 50% point, less C_load VDD² when the output rises |
| pin capacitance | charge from the input source over the window, divided by VDD, at the middle point of the grid, the larger over the pin's arcs |
| leakage | power from VPWR and VPB at the operating point of every input state, with every output checked within 2% of its rail |

Every point is simulated twice. The window run covers the whole window and gives the internal energy, the pin charge and the rail checks. Its output slew sets the step of the timing run, which stops one output slew after the output passes its later slew threshold and gives the delay and output slew of the tables. The window's own step would leave a fast edge in a long window with only a few points (MAJ3_1 into a small load, whose C_cell makes the window long), and the timing run spends its steps on the edge rather than on the settling tail. An input ramp shorter than 40 steps of its run is written as 40 pieces of the same straight line, because the simulator places a time point at every corner of a source, and a ramp crossed in one or two steps shifts the delay at the fastest slews.

Every `make lib` checks the timing step at two grid points of each cell and corner. The point whose input ramp spans the fewest steps (the fastest slew into the largest load) and the point whose timing run has the most steps (the slowest slew into the smallest load, where the output moves last) are run again with the step halved and any ramp pieces doubled. Halving must move neither the delay nor the output slew by more than 0.1%, or `make lib` fails. The moves are printed and written to `build/char/results/checks.json` with the worst checked squares of section 3, and section 5 gives them.

C_cell is the cell's own capacitance, taken as its extracted wiring plus 1 fF per um of device width, so a two-stage cell such as BUF_2 gets a window long enough for its first stage. Where the output still ends more than 2% off its rail, because a slow first stage holds it back (hd buf_2 at ss, -40 C), the window and its step are doubled and the window run is repeated, at most 6 times. Each edge must start within 2% of its rail and end within 2% of the other after that, or `make lib` stops and names the arc, the slew and the load. A window is never lengthened by time: the multiple, the doublings and the step count are fixed. No ROLV cell needs a doubling, so their tables are those of the single window.

## 3. Grids

Each table has 9 loads and 9 input slews, unless its arc's grid is split (below). The loads are spaced geometrically from 0.5 fF to 32 fF times the drive (64 fF for BUF_2), at every corner. The slews are chosen per corner from the cell's own outputs. A probe at the smallest and the largest load gives the cell's fastest and slowest output slew, and the grid runs from half the fastest to the slowest. Slew k (0 to 8) lies at the log position (k/8)^0.65 of that range, so the steps close up toward the slow end, from a ratio of about 3.3 to 1.5 over a range of 100.

An output slew is set by the load until the input ramp grows comparable to it, and by the ramp after that. The slew tables therefore bend sharply along a line from the middle of the slew index at the smallest load to its slow end at the largest (INV_1), or only in the last slew step at the smallest loads (MAJ3_1). Both bends lie toward the slow end of the index, hence the closer slews there. In a trial of the check below on the former grid of 7 geometric points a side, run on code that was never committed and so names no run, INV_1's slew missed by more than its 5% bound at tt_025C_0v50. Nine points spaced as above keep every checked square of the drawn cells within 2% in delay and 3% in output slew (section 5). The middle point of the grid, which gives the pin capacitance and the Verilog specify delays, lies at log position 0.64 of the slew range.

Every sensitising side state of an arc is characterised as its own arc. Where an arc has more than one such state, each is written with its own `when` and `sdf_cond`, so that STA can take the slowest for setup and the fastest for hold. INV_1 and BUF_2 have one state per arc and no `when`.

Interpolation between grid points is checked where each table bends most. The bend of a grid point along an axis is how far its value lies from the straight line through its two neighbours on that axis, as a share of its value. A grid square scores the mean bend of its corners along the slews plus the mean along the loads, so the square between two bent points ranks above its neighbours (`rolv.characterise.bent_squares`). On every edge the three squares that score highest in the delay table and the three in the output slew table, fewer where the two share a square, are simulated at their geometric centres and compared with the bilinear interpolation of the tables, as STA reads them.

Where a checked square misses by more than 2% in delay or 3% in output slew (and by more than 2 ps), the arc's grid is split there. The square is split across the axis along which the arc's tables bend more over it, by a new point at the geometric centre of its interval, and both edges of the arc are simulated along the new row or column. Splits are made in pairs about the middle point of the axis, the second in the most bent interval on the other side, so the middle point of every table stays the point at which pin capacitance and the Verilog specify delays are taken. The arc is then checked again at the squares that bend most in its new tables. An arc is split at most twice, and a square that still misses by more than 2% or 3% after that stops `make lib`. A miss of more than 5% or 2 ps, sign-off's own bar, also stops it. Each Liberty table carries its own index, and a split arc has a table of 11 or 13 slews (or loads) with a template of its size.

Three squares a table add at most 6 points to the 81 of each edge, about 7% of the cost, and a split adds 18 points to its arc for each new point. The count was chosen against maps of one arc each of INV_1, BUF_2 and MAJ3_1 at 25 by 25 points, made once by scripts that are not part of the repository, so no figure of them is given here. In those maps a fourth square found no worse miss than three.

The latches start from a smaller grid and add setup, hold and pulse width, as section 8 describes.

## 4. Limits and footprints

Each Liberty file carries the limits that a flow reads, all taken from the grids of section 3 at that corner, so STA and the resizer never read a table beyond its last point.

| attribute | where | value |
|---|---|---|
| `max_transition` | each input | the top of the slew index of the pin's arcs |
| `max_capacitance` | each output with arcs | the top of the load index of its arcs (32 fF times the drive) |
| `max_transition` | each output with arcs | the slowest output slew in its transition tables, reached at the top of both indices |
| `default_max_transition` | library | the least top of any slew index in the file |
| `max_capacitance`, `max_transition` | tie outputs (HI, LO) | the least top of any load index, and the library's `default_max_transition` |

Every cell has a `cell_footprint` that names its family, `rolv_` and the cell name without its drive (`rolv_inv` for INV_1, `rolv_fill` for the three fills). Cells of one family share function and pins and differ only in drive, so the resizer may swap them. A hardened cell never shares a footprint with a plain one, because DLX_DICE_1 and DLX_1 have the same function and pins, and a shared footprint would let the resizer unharden a register. A test holds every committed Liberty file to both rules. Leakage and internal power groups name VPWR as their `related_pg_pin`.

## 5. Results

The figures below come from the run `make lib`, 2026-12-20 10:39 UTC, ngspice-45, commit fd4441b. The committed Liberty comes from the run of section 8.5, whose tables of these cells are the same line for line. It ran as part of `make update` on 8 cores with no other work on the machine. The halving moves are the larger of the two points of section 2.

| cell | corner | runs | CPU s | squares checked | halving moves delay | halving moves slew |
|---|---|---|---|---|---|---|
| INV_1 | tt_025C_0v50 | 362 | 10.2 | 12 | 0.000% | 0.001% |
| INV_1 | ss_n40C_0v50 | 362 | 9.3 | 12 | 0.001% | 0.002% |
| INV_1 | ff_100C_0v50 | 362 | 11.8 | 12 | 0.001% | 0.004% |
| BUF_2 | tt_025C_0v50 | 360 | 15.1 | 11 | 0.001% | 0.002% |
| BUF_2 | ss_n40C_0v50 | 362 | 15.7 | 12 | 0.023% | 0.021% |
| BUF_2 | ff_100C_0v50 | 362 | 16.9 | 12 | 0.002% | 0.004% |
| MAJ3_1 | tt_025C_0v50 | 2108 | 131.7 | 47 | 0.003% | 0.016% |
| MAJ3_1 | ss_n40C_0v50 | 2142 | 129.0 | 64 | 0.030% | 0.010% |
| MAJ3_1 | ff_100C_0v50 | 2134 | 130.3 | 60 | 0.002% | 0.006% |
| AOI21_1 | tt_025C_0v50 | 2122 | 65.7 | 60 | 0.006% | 0.025% |
| AOI21_1 | ss_n40C_0v50 | 2268 | 68.8 | 60 | 0.005% | 0.002% |
| AOI21_1 | ff_100C_0v50 | 1800 | 59.1 | 60 | 0.002% | 0.002% |
| OAI21_1 | tt_025C_0v50 | 1800 | 56.5 | 60 | 0.009% | 0.013% |
| OAI21_1 | ss_n40C_0v50 | 1800 | 58.8 | 60 | 0.004% | 0.006% |
| OAI21_1 | ff_100C_0v50 | 2184 | 81.1 | 60 | 0.001% | 0.001% |
| TIEHI, TIELO, TAP, FILL_1, FILL_2, FILL_4 | each corner | 1 | 5.0 to 5.9 | no arcs | | |

The arcs whose grids were split are listed below with their slew count. Every split was along the input slew, in the output slew tables of B1's arcs, where B1 switches Y through a single device and the output slew bends at the smallest loads.

| cell | corner | arcs split | slews |
|---|---|---|---|
| AOI21_1 | tt_025C_0v50 | B1->Y when !A1&!A2, when !A1&A2 | 11 |
| AOI21_1 | tt_025C_0v50 | B1->Y when A1&!A2 | 13 |
| AOI21_1 | ss_n40C_0v50 | B1->Y when !A1&!A2, when !A1&A2, when A1&!A2 | 13 |
| OAI21_1 | ff_100C_0v50 | B1->Y when !A1&A2, when A1&A2 | 13 |
| OAI21_1 | ff_100C_0v50 | B1->Y when A1&!A2 | 11 |

The worst checked square of each cell and corner, in the final tables, is given below by its arc, output edge and centre (input slew, load), with the share by which the simulation there misses the interpolated table.

| cell | corner | worst delay square | delay miss | worst slew square | slew miss |
|---|---|---|---|---|---|
| INV_1 | tt_025C_0v50 | A->Y rise, 518 ns, 3.08 fF | 1.29% | A->Y fall, 89.1 ns, 0.648 fF | 2.78% |
| INV_1 | ss_n40C_0v50 | A->Y rise, 61.7 us, 1.83 fF | 0.74% | A->Y fall, 9.74 us, 0.648 fF | 2.71% |
| INV_1 | ff_100C_0v50 | A->Y rise, 16.1 ns, 3.08 fF | 1.42% | A->Y rise, 2.41 ns, 0.648 fF | 2.59% |
| BUF_2 | tt_025C_0v50 | A->X fall, 17.5 ns, 7.66 fF | 0.12% | A->X rise, 230 ns, 7.66 fF | 0.35% |
| BUF_2 | ss_n40C_0v50 | A->X fall, 1.89 us, 14.1 fF | 0.13% | A->X fall, 16.5 us, 25.8 fF | 0.33% |
| BUF_2 | ff_100C_0v50 | A->X rise, 0.975 ns, 14.1 fF | 0.31% | A->X rise, 11.1 ns, 47.3 fF | 0.50% |
| MAJ3_1 | tt_025C_0v50 | C->X when A&!B fall, 542 ns, 1.09 fF | 0.37% | B->X when A&!C fall, 542 ns, 1.09 fF | 2.33% |
| MAJ3_1 | ss_n40C_0v50 | C->X when A&!B rise, 64.7 us, 0.648 fF | 0.14% | C->X when !A&B rise, 64.7 us, 0.648 fF | 1.19% |
| MAJ3_1 | ff_100C_0v50 | C->X when A&!B fall, 17.1 ns, 3.08 fF | 0.38% | C->X when A&!B rise, 17.1 ns, 0.648 fF | 1.17% |
| AOI21_1 | tt_025C_0v50 | B1->Y when !A1&!A2 rise, 927 ns, 5.19 fF | 1.38% | B1->Y when !A1&A2 fall, 927 ns, 14.7 fF | 2.70% |
| AOI21_1 | ss_n40C_0v50 | B1->Y when !A1&!A2 rise, 112 us, 5.19 fF | 0.86% | B1->Y when !A1&A2 fall, 112 us, 14.7 fF | 2.92% |
| AOI21_1 | ff_100C_0v50 | B1->Y when !A1&!A2 rise, 35.1 ns, 5.19 fF | 1.61% | B1->Y when !A1&!A2 rise, 2.80 ns, 0.648 fF | 2.92% |
| OAI21_1 | tt_025C_0v50 | B1->Y when !A1&A2 rise, 946 ns, 5.19 fF | 1.36% | B1->Y when !A1&A2 rise, 110 ns, 0.648 fF | 2.98% |
| OAI21_1 | ss_n40C_0v50 | B1->Y when A1&A2 rise, 115 us, 5.19 fF | 0.83% | B1->Y when !A1&A2 rise, 20.4 us, 0.648 fF | 2.36% |
| OAI21_1 | ff_100C_0v50 | B1->Y when !A1&A2 rise, 34.9 ns, 5.19 fF | 1.77% | B1->Y when A1&!A2 rise, 1.36 ns, 0.648 fF | 2.91% |

No checked square of the final tables misses by more than 2% in delay or 3% in output slew. The eighteen sessions took 14.61 CPU-minutes. The run of commit 65918f7, with the second copy of each cell in the deck and without AOI21_1 and OAI21_1, took 14.40 CPU-minutes, of which MAJ3_1 took 84%. Removing that copy cut MAJ3_1's CPU time by about 45% and the two new cells added about 6.5 CPU-minutes.

## 6. What sign-off simulates again

Sign-off's `arcs` check simulates one grid point of every delay and slew table, each pin's capacitance, three leakage states and the sum of each pin's rise and fall energy, and `rebuilt` holds the committed Liberty within 1% of the one just built. The other grid points are covered by the interpolation check of section 3, which compares simulations between the grid points with the tables. The split of energy between the rise and the fall tables is not simulated again by sign-off, so it was compared once with a second simulation. On a rising edge the supplies charge the cell's own output node, so INV_1's rise energy at the smallest slew and load should be close to C_Y VDD², with C_Y the capacitance of node Y at its two levels from an AC run (`make output-capacitance`, deck `benches/output_capacitance.sp`). The run `make output-capacitance`, 2026-12-20 01:09 UTC, ngspice-45, commit 186a619 gave the capacitances below, set beside the Liberty of the run `make lib`, 2026-12-20 01:03 UTC, ngspice-45, commit 186a619.

| corner | C_Y, Y high | C_Y, Y low | C_Y VDD² | Liberty rise energy | Liberty fall energy |
|---|---|---|---|---|---|
| tt_025C_0v50 | 0.975 fF | 0.949 fF | 0.241 fJ | 0.256 fJ | -0.007 fJ |
| ss_n40C_0v50 | 0.861 fF | 0.924 fF | 0.223 fJ | 0.248 fJ | -0.001 fJ |
| ff_100C_0v50 | 1.016 fF | 0.932 fF | 0.243 fJ | 0.276 fJ | -0.022 fJ |

The Liberty figures are those at the smallest slew and load. The rise energy agrees within 14% (6% at tt), and the fall energy is small and negative, because the rising input returns charge through the gate-drain capacitance to VPWR while the pfet is still on. A factor of 2 or a swap of the rise and fall tables would show at once.

TAP and the fill cells have no logic, so the `nologic` bench stands in for their `logic` and `arcs` items. It requires every one of them to draw at most 1 fA from VPWR and VPB at each corner.

## 7. Cost of the next cells

Each combinational arc costs about 360 transients, a window run and a timing run for each of the 81 grid points and up to 6 checked squares of both edges, plus 18 for each split point and 4 probes. In the run of section 5 a transient cost about 14 ms of CPU for INV_1, about 29 ms for AOI21_1 and OAI21_1 and about 60 ms for MAJ3_1, after about 5 s of model loading. An arc therefore costs 13 s (AOI21_1) to 22 s (MAJ3_1) a corner. The remaining combinational cells of the plan's first set add 28 arcs (MAJ3N1_1 6, FA_1 18, XOR2_1 4), which at those rates would take 18 to 30 CPU-minutes for the three corners. The three latches, with their setup, hold and pulse width, are measured in section 8.5.

## 8. Latches

DLX_1, DLX_DICE_1 and DLXN_DICE_1 are characterised by `rolv.latch`, with one session per cell and corner and the measurements of section 2 except where this section says otherwise. Each Liberty cell carries a `latch ("IQ","IQ_N")` group whose `enable` and `data_in` come from the record's `storage`, and Q has the function `IQ`. The gate pin is a clock.

### 8.1 Arcs and stored values

The timing groups of a latch are listed below. Each delay arc has a single sensitising side state, so none carries a `when`.

| group | pin | related pin | type | tables |
|---|---|---|---|---|
| transparent path | Q | D | combinational, positive_unate, gate open | delay, slew, energy |
| opening edge | Q | GATE (GATE_N) | rising_edge (falling_edge), non_unate | cell_rise with D = 1, cell_fall with D = 0 |
| setup | D | GATE (GATE_N) | setup_falling (setup_rising) | rise_constraint for D rising, fall_constraint for D falling |
| hold | D | GATE (GATE_N) | hold_falling (hold_rising) | as setup |
| pulse width | GATE (GATE_N) | | `min_pulse_width_high` (`min_pulse_width_low`) | one figure |

No stored value is set by `.ic` or a nodeset, because Magic names the internal nodes of an extracted netlist as its labels fall. Every run starts from the operating point with the gate open, which has one solution, and the latch itself then stores the value: the gate closes, D moves to its next value, and each of these phases lasts 2 units. The unit of every latch window is the cell's own CV/I, (0.5 fF + C_cell) VDD / I, with I the smaller of Q's two drive currents while transparent. The opening edge follows such a preset, and its closing ramp has the same slew as the opening one, so its input charge gives the gate's capacitance on the other edge.

Leakage is read in six states, the two transparent ones with Q equal to D and each held Q under either D, as in the kit's latches. A transparent state is an operating point. A held state is read at the end of a run that stores it and then settles for 10^6 units after the last move, as the mean of its last two time points. Subthreshold tails at ss_n40C_0v50 leave a held DLX_1 drawing 20 times its leakage 16 units after the last move, and the simulator's step control lengthens its steps over so long a quiet tail, so the run costs little. The trapezoidal rule leaves the supply current ringing from step to step about its settled value (±120 pA about 3.5 pA in DLX_1 at tt_025C_0v50), hence the mean.

Latch sessions solve with KLU (`.option klu`), as sign-off's own leakage runs do. With the default solver, DLX_DICE_1 at ss_n40C_0v50 drew 1.03e-15 A from VPWR while VPB took back all but 1% of it, so several held states read a negative leakage, and sign-off's leakage deck run by hand with the default solver gave the same 1.6e-17 W against 1.2e-15 W with KLU. For DLX_1 at ss_n40C_0v50 the two solvers agree within 1%.

A timing run of the opening edge with the output's own step (section 2) as its run limit would spend most of its steps on the preset. Its steps are therefore forced by the corners of six comb sources, which drive nodes of their own and carry up to 250 corners each: one every output slew / 80 over the last 200 such steps of the run, which hold the output edge, and 150 more spread from the opening edge to there. The run limit gives the rest of the run at least 300 points. In a trial on code that was never committed, such a run of DLX_DICE_1 at tt_025C_0v50 took 1.5 to 5 s of CPU with the output's step as its limit and 0.6 to 0.9 s with the comb, and the delays and slews of the two agreed within 0.01%. The halving check of section 2 halves every one of these steps. ngspice drops a command line of more than about 8000 characters without an error, so a source of more than 7000 characters stops the run.

### 8.2 Grids

The delay tables start at 5 slews by 5 loads over the ranges of section 3 and are split by its rules, so every checked square ends within 2% in delay and 3% in output slew. The constraint tables have 3 gate slews (index_1, `related_pin_transition`) by 3 D slews (index_2, `constrained_pin_transition`), a 3-point grid over the same slew range with the spacing of section 3.

### 8.3 Setup, hold and pulse width

Each figure is the boundary between passing and failing runs. The search first runs the passing end, then walks towards the failing end in 16 equal steps until a run fails, and bisects that step with 4 halvings. Near the boundary a write that ends as the enables close can resolve either way, so the outcome is not monotonic there, and a bisection from the middle of the search could stop in a passing island. Every offset that the search tried past the figure passed. Edge times are 50% crossings, and Q is loaded with 0.5 fF. The runs are listed below.

| figure | run | expected value | search |
|---|---|---|---|
| setup | gate open with D at the old value, D moves, then the gate closes an offset later | new value | offset from +R to -R |
| hold | gate open with D at the kept value, the gate closes, then D moves an offset later | kept value | offset from +R to -R |
| pulse width | the other value stored and D at the new one, then the gate opens for a width | new value | width from W to 0 |

A run ends 6 units after the later of its edges. It fails when Q leaves 10% of VDD of the expected rail at any time point of its last 3 units. Otherwise it passes when every storage node (X1 to X4, or Q1 and Q2) also lies within 10% of VDD of the expected rails there, and fails when they all lie within 10% of a rail but not all on those. While a storage node still lies between the rails, the run is made again to end 96 units after the later edge. Q must then hold the expected rail over the same 3 units as before, and Q and every storage node over the last 3 units, and the run fails if they have not settled by then. Q alone does not show the outcome, because a half-written DICE latch, with two nodes at the new value and the other two between the rails, holds Q at the old value for milliseconds at ss_n40C_0v50 before it resolves. A hold run also fails if Q ever leaves 10% of VDD of the kept rail. Sign-off counts a move of half the swing, but its coarser run sees larger moves near the hold boundary, so the stricter bar keeps the figure clear of it.

The steps of a run are forced near its edges by the comb sources of section 8.1: 4 across each ramp, or across the D to Q delay where that is shorter, and 4 in each D to Q delay from the start of the first ramp to 2 delays past the end of the last. The edges of a pulse-width run are those of the pulse. The run limit gives the rest of the run at least 100 points, and the ramps are drawn as straight lines. Every search runs both ends of its last interval again with every step halved, and both outcomes must stay as they were. Where one changes, the search is made again at the halved steps, walking on from its last passing step, or from the passing end if that step fails at the halved steps. This is done at most 3 times, and `make lib` stops if an outcome still changes. Section 8.5 gives, for each cell and corner, the runs made again to settle, the searches made again at halved steps and the finest steps used.

R is 0.75 times the sum of the D to Q delay at the smallest load and both input ramps (slew / 0.6), and W is 2.5 times that sum. The D to Q delay is also the one that spaces the forced steps. The search runs from a passing end at one side to a failing end at the other. The figure is the passing end of the last interval, so it lies past the last failing run by at most 2R / 256 (W / 256 for a width), and this interval is written with every figure in the results. If the passing end fails, or every step passes, `make lib` stops.

Setup and hold are given for both D edges at every grid point, and hold may be negative. A setup run and a hold run of the same D edge differ only in the value that the latch must end with. Without the glitch rule, setup and hold of one D edge at one grid point would add to about one interval, since a latch samples D at one instant near its closing edge. With it, they add to that interval and the time over which D's edge still drives Q a tenth of the swing before the gate closes it off. Pulse width is found for both written values at each of the 3 gate slews, and `min_pulse_width_*` is the widest of the six, because a single figure must hold at every slew up to the pin's `max_transition`. At the fastest slews it is therefore well above the boundary there, as the table of section 8.5 shows.

### 8.4 Verilog

`rolv.verilog` writes a latch model from the record's `storage`: a register IQ written while the enable expression is true, and Q driven from IQ. Its specify block takes the middle of each table of the typical Liberty: the D to Q and opening-edge delays, a `$setuphold` against the closing edge for each D edge, and `$width` on the open phase with the Liberty pulse width.

### 8.5 Results

The figures below come from the run `make lib`, 2026-12-21 00:07 UTC, ngspice-45, commit d311848, which made the committed Liberty. It ran as part of `make update` on all 8 cores of the machine, where the eleven other cells took 29.7 CPU-minutes for the same runs that had taken 15.7 in the run `make lib`, 2026-12-20 14:07 UTC, ngspice-45, commit 07b023d, so CPU seconds measured with every core busy read about 1.9 times those of that run. The first table gives the cost, the final delay grids (slews by loads), the worst checked squares and the halving moves of section 2.

| cell | corner | runs | CPU s | D to Q grid | opening grid | worst delay square | worst slew square | halving moves delay | halving moves slew |
|---|---|---|---|---|---|---|---|---|---|
| DLX_1 | tt_025C_0v50 | 1043 | 136.5 | 5 x 5 | 5 x 5 | 0.79% | 1.80% | 0.003% | 0.018% |
| DLX_1 | ss_n40C_0v50 | 1042 | 132.1 | 5 x 5 | 5 x 5 | 0.60% | 2.69% | 0.009% | 0.001% |
| DLX_1 | ff_100C_0v50 | 1019 | 133.6 | 5 x 5 | 5 x 5 | 1.14% | 1.10% | 0.005% | 0.010% |
| DLX_DICE_1 | tt_025C_0v50 | 1168 | 460.7 | 5 x 5 | 5 x 5 | 1.08% | 1.37% | 0.006% | 0.012% |
| DLX_DICE_1 | ss_n40C_0v50 | 1316 | 503.7 | 5 x 5 | 5 x 5 | 1.12% | 1.23% | 0.000% | 0.026% |
| DLX_DICE_1 | ff_100C_0v50 | 1061 | 409.0 | 5 x 5 | 5 x 5 | 1.34% | 2.63% | 0.003% | 0.006% |
| DLXN_DICE_1 | tt_025C_0v50 | 1151 | 445.1 | 5 x 5 | 5 x 5 | 1.08% | 1.37% | 0.003% | 0.007% |
| DLXN_DICE_1 | ss_n40C_0v50 | 1189 | 427.5 | 5 x 5 | 5 x 5 | 1.12% | 1.23% | 0.002% | 0.013% |
| DLXN_DICE_1 | ff_100C_0v50 | 1057 | 392.2 | 5 x 5 | 5 x 5 | 1.34% | 2.63% | 0.002% | 0.008% |

No arc was split, and no checked square misses by more than 2% in delay or 3% in output slew. The constraints at the middle point of each table are given below, with the largest of their last bisection intervals and `min_pulse_width_*`.

| cell | corner | setup, D rising | setup, D falling | hold, D rising | hold, D falling | interval | pulse width |
|---|---|---|---|---|---|---|---|
| DLX_1 | tt_025C_0v50 | 15.4 ns | 206 ns | 30.8 ns | -162 ns | 5.58 ns | 849 ns |
| DLX_1 | ss_n40C_0v50 | -1.19 us | 25.9 us | 4.15 us | -21.9 us | 663 ns | 114 us |
| DLX_1 | ff_100C_0v50 | 4.57 ns | 7.13 ns | -830 ps | -5.30 ns | 208 ps | 27.5 ns |
| DLX_DICE_1 | tt_025C_0v50 | 159 ns | 212 ns | 19.1 ns | -181 ns | 7.86 ns | 847 ns |
| DLX_DICE_1 | ss_n40C_0v50 | 15.9 us | 25.1 us | 2.17 us | -20.4 us | 929 ns | 112 us |
| DLX_DICE_1 | ff_100C_0v50 | 9.11 ns | 8.98 ns | -1.38 ns | -8.16 ns | 276 ps | 28.0 ns |
| DLXN_DICE_1 | tt_025C_0v50 | 181 ns | 207 ns | -149 ns | -103 ns | 7.96 ns | 829 ns |
| DLXN_DICE_1 | ss_n40C_0v50 | 21.9 us | 30.9 us | -18.3 us | -22.5 us | 937 ns | 118 us |
| DLXN_DICE_1 | ff_100C_0v50 | 7.65 ns | 7.55 ns | -7.12 ns | -1.04 ns | 264 ps | 21.8 ns |

The runs of section 8.3 that were made again to 96 units because a storage node was still between the rails, the searches that were made again at halved steps, and the finest steps of any search, as a share of the first, are listed below. Every search held both outcomes of its last interval at half its final steps.

| cell | corner | runs made again to settle | searches made again at halved steps | finest steps |
|---|---|---|---|---|
| DLX_1 | tt_025C_0v50 | 22 | 9 | 0.25 |
| DLX_1 | ss_n40C_0v50 | 20 | 9 | 0.25 |
| DLX_1 | ff_100C_0v50 | 25 | 7 | 0.5 |
| DLX_DICE_1 | tt_025C_0v50 | 79 | 19 | 0.25 |
| DLX_DICE_1 | ss_n40C_0v50 | 148 | 28 | 0.25 |
| DLX_DICE_1 | ff_100C_0v50 | 38 | 10 | 0.25 |
| DLXN_DICE_1 | tt_025C_0v50 | 41 | 18 | 0.125 |
| DLXN_DICE_1 | ss_n40C_0v50 | 109 | 17 | 0.125 |
| DLXN_DICE_1 | ff_100C_0v50 | 29 | 10 | 0.25 |

The pulse width of each written value at each gate slew is listed below. The Liberty figure is the widest of each cell and corner, which is 2.0 to 4.5 times the wider boundary of the two values at the fastest slew.

| cell | corner | gate slews | pulse width, writing 0 | pulse width, writing 1 |
|---|---|---|---|---|
| DLX_1 | tt_025C_0v50 | 19.4 ns, 179 ns, 636 ns | 213 ns, 325 ns, 849 ns | 128 ns, 308 ns, 816 ns |
| DLX_1 | ss_n40C_0v50 | 2.06 us, 20.6 us, 76.3 us | 25.4 us, 39.8 us, 114 us | 13.8 us, 35.6 us, 108 us |
| DLX_1 | ff_100C_0v50 | 1.03 ns, 6.71 ns, 19.5 ns | 9.21 ns, 13.6 ns, 27.5 ns | 9.34 ns, 12.5 ns, 25.8 ns |
| DLX_DICE_1 | tt_025C_0v50 | 30.1 ns, 211 ns, 638 ns | 212 ns, 354 ns, 847 ns | 196 ns, 360 ns, 843 ns |
| DLX_DICE_1 | ss_n40C_0v50 | 2.93 us, 23.5 us, 76.9 us | 25.5 us, 41.8 us, 112 us | 20.7 us, 42.1 us, 112 us |
| DLX_DICE_1 | ff_100C_0v50 | 1.76 ns, 8.27 ns, 20.0 ns | 11.0 ns, 15.4 ns, 27.3 ns | 10.2 ns, 15.2 ns, 28.0 ns |
| DLXN_DICE_1 | tt_025C_0v50 | 31.0 ns, 215 ns, 648 ns | 301 ns, 424 ns, 829 ns | 280 ns, 409 ns, 828 ns |
| DLXN_DICE_1 | ss_n40C_0v50 | 2.97 us, 23.9 us, 78.2 us | 42.0 us, 51.6 us, 117 us | 35.7 us, 51.2 us, 118 us |
| DLXN_DICE_1 | ff_100C_0v50 | 1.48 ns, 7.73 ns, 19.8 ns | 10.7 ns, 13.4 ns, 21.8 ns | 10.5 ns, 13.6 ns, 21.5 ns |
latch CPU min 50.674729933333325

The nine latch sessions took 50.7 CPU-minutes of the run's 80.4, against 29.7 for the eleven other cells. A DICE run costs about 0.36 to 0.39 s of CPU and a DLX_1 run about 0.13 s on the loaded machine, because 52 devices and about 200 coupling capacitors of a DICE latch are evaluated at every time point, so the cost follows the count of runs: about 274 for the delay tables, the checked squares, probes, leakage and halving, and 745 to 1,042 for setup, hold and pulse width, about 10 to 13 for each of the 78 searches of a cell and corner.

### 8.6 Second simulation

Sign-off simulates setup and hold again at one grid point, where each figure must work and fail 30% short of it, but it does not simulate `min_pulse_width_*` (its report lists min_pulse_width among the entry types that are not simulated). The constraint tables and the pulse width were therefore compared once with a second simulation that shares no code with the search. `make latch-scan` runs `rolv.study.latch_scan` on the runner of the constraint bench (`rolv.benches.constraints`, deck `benches/latch_runs.sp`), in which the gate, D and four tick sources are PWL sources that the module redraws for every run. At the middle point of the constraint grid, with both slews equal, it moves D's edge (or, for the pulse width, the closing edge) in fixed steps across the whole search, for setup and hold with D rising and falling and for the pulse width writing 1. The scan runs 100 steps to each side of zero over twice the D to Q delay plus both ramps, so a scan step is about 1.7 bisection intervals.

Each run is judged as the constraint bench judges it, by the rules of section 8.3 in units of the cell's own CV/I, which the bench reads from an operating point with Q forced to VDD/2. A run ends 6 units after the later ramp, or 96 units while a storage node still lies between the rails, with at least 200 time points and 8 more forced across each ramp and each D to Q delay from the first ramp to 2 delays past the last. Every run is made at its steps and at half of them, and halved again while that changes its outcome, at most 3 times, and a run whose outcome never stops changing counts as failing. The scanned figure is the least scanned value from which every larger one passes, and it must lie within one scan step of the search's figure.

The scans come from the run `make latch-scan`, 2026-12-21 00:21 UTC, ngspice-45, commit 1383ffd, on the results of section 8.5. They are listed below, one row for each kind of figure, with the count of runs whose outcome halving never stopped changing.

| cell | corner | slews | figure | scan | search | scan step | within a step | runs unresolved |
|---|---|---|---|---|---|---|---|---|
| DLX_1 | tt_025C_0v50 | 179 ns | setup, D rising | 17.5 ns | 15.4 ns | 17.5 ns | yes | 0 |
| DLX_1 | tt_025C_0v50 | 179 ns | setup, D falling | 209 ns | 206 ns | 19.0 ns | yes | 0 |
| DLX_1 | tt_025C_0v50 | 179 ns | hold, D rising | 35.1 ns | 30.8 ns | 17.5 ns | yes | 0 |
| DLX_1 | tt_025C_0v50 | 179 ns | hold, D falling | -152 ns | -162 ns | 19.0 ns | yes | 0 |
| DLX_1 | tt_025C_0v50 | 179 ns | pulse width, writing 1 | 316 ns | 308 ns | 17.5 ns | yes | 0 |
| DLX_1 | ss_n40C_0v50 | 20.6 us | setup, D rising | 0 s | -1.19 us | 2.02 us | yes | 0 |
| DLX_1 | ss_n40C_0v50 | 20.6 us | setup, D falling | 27.2 us | 25.9 us | 2.26 us | yes | 0 |
| DLX_1 | ss_n40C_0v50 | 20.6 us | hold, D rising | 6.07 us | 4.15 us | 2.02 us | yes | 0 |
| DLX_1 | ss_n40C_0v50 | 20.6 us | hold, D falling | -20.4 us | -21.9 us | 2.26 us | yes | 0 |
| DLX_1 | ss_n40C_0v50 | 20.6 us | pulse width, writing 1 | 36.4 us | 35.6 us | 2.02 us | yes | 0 |
| DLX_1 | ff_100C_0v50 | 6.72 ns | setup, D rising | 4.96 ns | 4.57 ns | 709 ps | yes | 0 |
| DLX_1 | ff_100C_0v50 | 6.72 ns | setup, D falling | 7.65 ns | 7.13 ns | 695 ps | yes | 0 |
| DLX_1 | ff_100C_0v50 | 6.72 ns | hold, D rising | -709 ps | -830 ps | 709 ps | yes | 0 |
| DLX_1 | ff_100C_0v50 | 6.72 ns | hold, D falling | -4.87 ns | -5.30 ns | 695 ps | yes | 0 |
| DLX_1 | ff_100C_0v50 | 6.72 ns | pulse width, writing 1 | 12.8 ns | 12.5 ns | 709 ps | yes | 0 |
| DLX_DICE_1 | tt_025C_0v50 | 211 ns | setup, D rising | 174 ns | 159 ns | 21.7 ns | yes | 0 |
| DLX_DICE_1 | tt_025C_0v50 | 211 ns | setup, D falling | 215 ns | 212 ns | 26.8 ns | yes | 0 |
| DLX_DICE_1 | tt_025C_0v50 | 211 ns | hold, D rising | 21.7 ns | 19.1 ns | 21.7 ns | yes | 0 |
| DLX_DICE_1 | tt_025C_0v50 | 211 ns | hold, D falling | -161 ns | -181 ns | 26.8 ns | yes | 0 |
| DLX_DICE_1 | tt_025C_0v50 | 211 ns | pulse width, writing 1 | 369 ns | 360 ns | 21.7 ns | yes | 0 |
| DLX_DICE_1 | ss_n40C_0v50 | 23.5 us | setup, D rising | 17.3 us | 15.9 us | 2.47 us | yes | 0 |
| DLX_DICE_1 | ss_n40C_0v50 | 23.5 us | setup, D falling | 25.4 us | 25.1 us | 3.17 us | yes | 0 |
| DLX_DICE_1 | ss_n40C_0v50 | 23.5 us | hold, D rising | 2.47 us | 2.17 us | 2.47 us | yes | 0 |
| DLX_DICE_1 | ss_n40C_0v50 | 23.5 us | hold, D falling | -19.0 us | -20.4 us | 3.17 us | yes | 0 |
| DLX_DICE_1 | ss_n40C_0v50 | 23.5 us | pulse width, writing 1 | 41.9 us | 42.1 us | 2.47 us | yes | 0 |
| DLX_DICE_1 | ff_100C_0v50 | 8.27 ns | setup, D rising | 9.42 ns | 9.11 ns | 942 ps | yes | 0 |
| DLX_DICE_1 | ff_100C_0v50 | 8.27 ns | setup, D falling | 9.29 ns | 8.98 ns | 929 ps | yes | 0 |
| DLX_DICE_1 | ff_100C_0v50 | 8.27 ns | hold, D rising | -942 ps | -1.38 ns | 942 ps | yes | 0 |
| DLX_DICE_1 | ff_100C_0v50 | 8.27 ns | hold, D falling | -7.43 ns | -8.16 ns | 929 ps | yes | 0 |
| DLX_DICE_1 | ff_100C_0v50 | 8.27 ns | pulse width, writing 1 | 15.1 ns | 15.2 ns | 942 ps | yes | 0 |
| DLXN_DICE_1 | tt_025C_0v50 | 215 ns | setup, D rising | 176 ns | 181 ns | 22.1 ns | yes | 0 |
| DLXN_DICE_1 | tt_025C_0v50 | 215 ns | setup, D falling | 217 ns | 207 ns | 27.2 ns | yes | 0 |
| DLXN_DICE_1 | tt_025C_0v50 | 215 ns | hold, D rising | -154 ns | -149 ns | 22.1 ns | yes | 0 |
| DLXN_DICE_1 | tt_025C_0v50 | 215 ns | hold, D falling | -81.5 ns | -103 ns | 27.2 ns | yes | 0 |
| DLXN_DICE_1 | tt_025C_0v50 | 215 ns | pulse width, writing 1 | 419 ns | 409 ns | 22.1 ns | yes | 0 |
| DLXN_DICE_1 | ss_n40C_0v50 | 23.9 us | setup, D rising | 22.5 us | 21.9 us | 2.50 us | yes | 0 |
| DLXN_DICE_1 | ss_n40C_0v50 | 23.9 us | setup, D falling | 32.0 us | 30.9 us | 3.20 us | yes | 0 |
| DLXN_DICE_1 | ss_n40C_0v50 | 23.9 us | hold, D rising | -17.5 us | -18.3 us | 2.50 us | yes | 0 |
| DLXN_DICE_1 | ss_n40C_0v50 | 23.9 us | hold, D falling | -22.4 us | -22.5 us | 3.20 us | yes | 0 |
| DLXN_DICE_1 | ss_n40C_0v50 | 23.9 us | pulse width, writing 1 | 52.4 us | 51.2 us | 2.50 us | yes | 0 |
| DLXN_DICE_1 | ff_100C_0v50 | 7.73 ns | setup, D rising | 8.11 ns | 7.65 ns | 901 ps | yes | 0 |
| DLXN_DICE_1 | ff_100C_0v50 | 7.73 ns | setup, D falling | 7.99 ns | 7.55 ns | 888 ps | yes | 0 |
| DLXN_DICE_1 | ff_100C_0v50 | 7.73 ns | hold, D rising | -7.20 ns | -7.12 ns | 901 ps | yes | 0 |
| DLXN_DICE_1 | ff_100C_0v50 | 7.73 ns | hold, D falling | -888 ps | -1.04 ns | 888 ps | yes | 0 |
| DLXN_DICE_1 | ff_100C_0v50 | 7.73 ns | pulse width, writing 1 | 13.5 ns | 13.6 ns | 901 ps | yes | 0 |

Every figure lies within one scan step of the search, and no scan run stayed unresolved. The scan puts 39 of the 45 figures later than the search, since a scanned figure is the first passing point of a grid coarser than the search's last interval.

### 8.7 Sign-off

`signoff run signoff/rolv.toml -j 8`, 2026-12-21 00:19 UTC, on commit 1383ffd, which holds the Liberty and Verilog of the run of section 8.5, judged the latches as listed below.

| check | latch items | passed | not passed |
|---|---|---|---|
| logic | 18 | 18 | none |
| liberty | 48 | 48 | none |
| arcs | 167 | 166 | leakage of DLX_DICE_1 (D&!GATE&Q) at ss_n40C_0v50 |

Sign-off reads a held state's leakage from an operating point with KLU, held by nodesets from its own transient, and found 1.17e-3 pW for that state, where the Liberty gives 8.2e-4 pW from the end of the run of section 8.1, 1.42 times apart against the 1.35 allowed. The other held states and every transparent state agree. In a run of sign-off's own leakage deck on the latch characteriser's branch, between its commits cba4963 and 81c1fea, it gave 1.6e-17 W for such a state with ngspice's default solver against 1.2e-15 W with KLU, and a deck that held each state by nodesets for one operating point, tried on code that was never committed, lost two held states of DLX_DICE_1 with KLU and gave negative DICE leakages with the default solver. At about 1 fW neither reading is resolved, so the end of the transient stands, and the item stays in `signoff/pending` as a miss. The logic check passed with the configuration's 100 us vectors and needed no `[[cell]]` setting in `signoff/rolv.toml`.

Every setup and hold item of the latches works a little past its table value and is disturbed 30% short of it.

Sign-off also runs the constraint bench of each latch, `python3 -m rolv.benches.constraints CELL`, at every corner, and judges three rows of `signoff/rolv.toml` for each. The bench runs all 36 points of the setup and hold tables 5% past the table value, towards the side where the latch must work, by the rules of section 8.3 on the runner of section 8.6, and every run at steps that halving no longer changes. In the run above no point ended on the wrong value or stayed unresolved, and the largest move of a kept Q was 9.29% of VDD for DLX_DICE_1, 9.28% for DLXN_DICE_1 and 9.43% for DLX_1, against the 10% of section 8.3.
