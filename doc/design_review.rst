.. ---------------------------------------------------------------------------
.. doc/design_review.rst : findings of the plan reviews and what covers them
.. ---------------------------------------------------------------------------

========================
ROLV design review table
========================

The plan was reviewed once before design work. A second review of the plan
added four cases, and a review of the plan as changed by them added five more.
Three studies of the first cells and one more review of the plan added the
eight findings of section 4.
Each finding is listed below with its failing case, its severity, the fix that
the design carries and the test, run or pending row that covers it. Where the covering part is not built yet, the build-order step that
builds it is named, and the finding's figure stands in ``signoff/pending``.

1. First review
===============

1.1 Serious findings
--------------------

The eleven serious findings are listed in the order of the review.

.. list-table::
   :header-rows: 1
   :widths: 5 25 25 25 20

   * - id
     - failing case
     - fix
     - covered by
     - state
   * - R1
     - CI skipped characterisation and never built adder8, so a stale Liberty
       table or a missing routed database would still pass.
     - ``make test`` rebuilds every view, characterises every drawn cell and
       runs ``signoff run`` whole. ``[[rebuilt]]`` holds the committed
       schematics, LEF, Verilog and Liberty equal to the rebuilt ones, the
       Liberty within 1% or 0.5 ps.
     - ``.ci/run``; the ``rebuilt`` check for ``cells/*.spice``,
       ``lef/*.lef``, ``lib/*.lib`` and ``verilog/*.v``
     - views and Liberty done; routed block with step 6 (``rolv:routed``)
   * - R2
     - One ngspice process per run spends about 9 s loading the models, some
       21 CPU-hours for the library.
     - One long-lived ngspice session per cell and corner, with about 500 time
       points per edge.
     - ``rolv.spice.Session`` (ngspice in pipe mode), used by
       ``rolv.characterise``; ``make lib`` prints each session's runs and CPU
       seconds
     - done: the step-1 cells take nine sessions and 2.5 CPU-minutes (CI run
       of commit 40d2975), about 8 s of each session being the models' load
   * - R3
     - The default gmin of 1e-12 S sets slow-corner leakage, the supply sweep's
       floor and the hd verdict.
     - gmin in the locked ``[spice]`` options, read by every bench and the
       characteriser, first 1e-15 and now 1e-18 (finding V1). The device study
       compares off currents at the locked gmin and at a thousandth of it.
     - the ``lock`` check; ``doc/device-study.md``
     - lock done. At 1e-18 against 1e-21 every off current of the cells'
       devices at L 0.15 meets 1% where it can be judged, but at ss_n40C_0v50
       the lvt nfet's readings (about 233 aA) lie too close to the study's
       numerical floor (about 1.6 aA) for 1% to be shown. That miss stands in
       ``signoff/pending`` as ``study:device-gmin-ss``.
   * - R4
     - A 10/200 ps strike pulse under a 100 ns maximum step injects no charge,
       so ``dice_flips`` reads 0.
     - Breakpoint at the strike, step at most tr/2 until 5 tf, and the
       integrated charge reported against Q.
     - ``dice_strike_charge`` row
     - step 5 (``rolv:spec:dice_strike_charge``)
   * - R5
     - A cut interlock wire leaves a floating gate, whose voltage ngspice
       chooses, so the fault is caught or missed by chance.
     - The cut is a stuck-open device with its gate tied to the rail that turns
       it off. The fault names the ``dice_flips_xN`` row of the node next to
       the cut.
     - ``[[fault]]`` ``dice_cut_interlock``
     - step 5 (``fault:dice_cut_interlock``)
   * - R6
     - ORFS deletes a cell whose output drives nothing, so ``routed`` fails on
       DLX_1.
     - Every row cell drives a net that reaches an output port, and the netlist
       enters through ``SYNTH_NETLIST_FILES``.
     - the ``routed`` check
     - step 6 (``rolv:routed``)
   * - R7
     - The block had no fast corner, though at 0.5 V the fast end is hot.
     - ``ff_100C_0v50`` is a locked corner, and the block is timed at all three.
     - the ``lock`` check; block STA
     - corner done; timing with step 7 (``adder8:timing``)
   * - R8
     - 32.768 kHz cannot be met at ss and -40 C.
     - The period is locked after the first routed STA as the fastest
       32.768 kHz / 2^k met with margin.
     - block STA
     - step 7 (``adder8:timing``)
   * - R9
     - The supply sweep could report a failing step, or 500 mV when it fails,
       and a fixed window measured the window.
     - Vmin is the lowest step that passes with every step above passing, and
       nothing is printed when 500 mV fails. Each step's window follows its own
       CV/I.
     - ``vmin_ss`` and ``vmin_step`` rows
     - step 7 (``rolv:spec:vmin_ss``)
   * - R10
     - The budget used 120 minutes on 8 cores, where the limit is 60 minutes and
       a later machine may have 2 cores.
     - At most 100 CPU-minutes. ``.ci/run`` prints each stage's wall and CPU
       minutes, and each ring is timed once under ``taskset -c 0,1``.
     - ``.ci/stage``, called by ``.ci/run`` and ``make test``
     - done for ring 1 so far; timed again as each step lands
   * - R11
     - An hd inv_1 at ss and -40 C rises in milliseconds, so a window of
       microseconds reports no hd delay.
     - Windows are a multiple of each cell's own CV/I at each corner.
     - ``rolv.study.hd`` (``make hd-comparison``), whose windows are 12
       times each edge's own CV/I; CI runs it into ``build/doc`` and fails
       when its hand check misses; ``tests/test_hd_study.py``
     - done: hd inv_1 rises in 6.45 ms at ss_n40C_0v50 into 10 fF and
       settles to its rail (ROLV beside sky130_fd_sc_hd, section 3, run of
       commit 86718a9)

1.2 Lesser findings
-------------------

The six lesser findings were accepted with the serious ones.

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 25

   * - id
     - failing case and fix
     - covered by
     - state
   * - L1
     - lvtn drawn around each device broke the lvtn spacing where cells abut.
       The template draws lvtn as one full-width band from y = 0 to 1.56 um.
     - ``test_fixed_well_and_lvtn_edges``; the ``drc`` and ``abutment`` checks
     - done
   * - L2
     - The Sklansky node count (n/2) log2 n holds only for powers of two. The
       count is taken from the construction.
     - the generator's tests
     - step 6 (``adder8:course-identities``)
   * - L3
     - The met1 tracks at y = 0.17 and 3.91 lie under the rails, so a row has
       10 signal tracks.
     - ``test_ten_tracks_clear_of_the_rails``; ``doc/template.md``
     - done
   * - L4
     - A register of two DICE latches clocked through one INV_1 has both latches
       open for an inverter delay. The enables must not overlap, and hold at
       ``ff_100C_0v50`` judges it.
     - block STA at the fast corner
     - step 7 (``adder8:timing``)
   * - L5
     - A fault patch that edits sources needs its views and netlists rebuilt.
       Each ``[[fault]]`` carries ``build = "make views extract"`` or what its
       patch needs.
     - the ``faults`` check
     - steps 4, 5 and 8 (``fault:*`` rows)
   * - L6
     - A DICE latch has no reset, and its operating point can sit at the
       metastable point. Every bench writes the latch through D first.
     - ``dice_strike_control`` row
     - step 5 (``rolv:spec:dice_strike_control``)

2. Second review
================

The second review read the plan and found four cases, none simulated. Each held
for the plan as written and is recorded here as a rule for the part it
concerns. A rule whose part is not built yet stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 25

   * - case
     - what goes wrong
     - rule for the part
     - state
   * - S1
     - DFF_DICE_1 is never struck, so a slave wired as plain cross-coupled
       pairs passes logic, LVS, characterisation and the adder test.
     - ``dice_strike`` strikes all eight DFF_DICE_1 storage nodes, for both
       stored values, with CLK held low and held high, and counts every flip in
       ``dice_flips``.
     - step 9 (``review:dff-dice-strikes``)
   * - S2
     - With open-high operand latches, combinational sums and a carry-out
       registered on the rising edge, the sum and the carry of one addition are
       never valid together. A testbench that holds each operand pair for two
       clocks hides it.
     - adder8 holds its sums in DLXN_DICE_1 latches, open while CLK = 0, so
       sums and carry-out are valid together while CLK = 1. The testbench
       changes operands every cycle.
     - step 6 (``review:sum-carry-alignment``)
   * - S3
     - One particle can upset two same-value DICE nodes whose drains sit side by
       side, and the one-node strike bench cannot show it.
     - The storage devices are placed in the order X1, X2, X3, X4 along both
       diffusion rows, so a drain of the other pair lies between the drains of
       one pair, and same-type drains of one pair are at least 1.5 um apart
       edge to edge. A layout test measures the distances on every DICE cell
       and the datasheet states them.
     - done for DLX_DICE_1 and DLXN_DICE_1: ``rolv.spacing`` measures the
       collection sets on the drawn GDS, stack midpoints included (finding
       W3), and ``tests/test_spacing.py`` holds both cells to the 1.5 um limit
       and fails two planted copies. The drawn figures are in ROLV cell
       template, section 10, and each datasheet. DFF_DICE_1 with step 9
       (``review:dice-node-separation``)
   * - S4
     - An arc characterised only in its slowest side state overstates the
       shortest delay that hold depends on. The review estimated AOI21_1 with
       B1 falling at about 25% faster with both A inputs low than with one.
     - Every side state that sensitises an arc is characterised and written as
       its own ``when`` arc, so STA takes the slowest for setup and the fastest
       for hold.
     - done in ``rolv.characterise.arcs``, tested by
       ``test_every_sensitising_side_state_is_its_own_when_arc``. In the run
       ``make lib``, 2026-12-20 10:39 UTC, commit fd4441b, AOI21_1's three B1
       arcs each have their own ``when`` tables, and B1 rises Y 8% to 16%
       faster with both A inputs low than with one (AOI21_1 datasheet,
       section 5), less than the review's 25%

3. Review of the changed plan
=============================

The fixes of the second review changed the block's clocking and the strike
bench, so the changed plan was reviewed once more. The reviewer struck small
ngspice models of its own sizing on the kit's models with gmin 1e-15. Their
figures describe those models, not the drawn cells, and none was run again
here. All five findings were accepted.

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 25

   * - case
     - what goes wrong
     - rule for the part
     - state
   * - T1
     - One strike of 20 fC (ss, tt) or 40 fC (ff) on the single INV_1 that
       drove the inverted clock of every sum latch and carry master let each
       of them take the next addition, the voted carry-out included.
     - No inverted clock net is shared. Sums are held in DLXN_DICE_1, and each
       carry register and DLX_1 has its own clock branch from its own BUF_2.
       The clock-strike study measures the branch that operands and sums still
       share.
     - step 6 for the branches (``review:sum-carry-alignment``), step 7 for
       the study (``adder8:clock-strike``)
   * - T2
     - With one internal enable for all four write devices, 2 fC (ss) to
       5 fC (tt, ff) on that enable flipped a holding DICE latch whose D
       differed from Q, so the latch was softer than a plain one.
     - Each DICE cell buffers its clock into two enable pairs, G1 and GB1 for
       X1 and X2 and G2 and GB2 for X3 and X4, each from its own inverters.
       ``dice_strike`` strikes every enable node and counts the flips in
       ``dice_flips``. Finding U1 replaced the two pairs with one for each
       node.
     - enables drawn as U1 asks, and ``rolv.writes`` holds the netlists to
       it; the enable strikes with the strike bench
       (``review:dice-split-enables``)
   * - T3
     - The cin to s0 path moved 17.5 to 18.7 ns after CLK while the loaded
       inverted clock crossed mid-rail at 21.1 ns, so the sum latch lost its
       hold race at ff_100C_0v50. The typical corner had 53 ns to spare and
       showed nothing.
     - Local enables inside each latch remove the loaded inverter. The race is
       judged at ff_100C_0v50 with the fastest ``when`` arcs, and the generator
       adds INV_1 pairs on a failing path.
     - steps 6 and 7 (``review:operand-sum-hold``)
   * - T4
     - With 100 fC on X1, 1 fC on X3 flipped the model latch at every corner,
       so the drain spacing is safe only if a drain 1.5 um away collects less
       than 1% of the charge.
     - A paired strike reports ``pair_qcrit_fc``, and the datasheet compares it
       with a cited collection figure for the drawn spacing. A shortfall is a
       listed miss.
     - step 5 (``review:dice-pair-strike``)
   * - T5
     - Sums change after the falling edge and the carry-out after the rising
       edge, so a reader at the rising edge sees two different additions.
     - The plan states that both are valid together only while CLK = 1, and the
       SDC constrains every output against the falling edge.
     - step 7 (``review:output-timing``)

4. Sizing, gmin and the views
=============================

Three studies of the first cells changed the plan: most of the slow-corner
leakage in the first Liberty was gmin, a fan-out-3 chain showed that width
does not speed a stage at 0.5 V and that an L 0.15 pull-up's leakage is most
of a stage's energy when hot, and a new user found the views short of what
flows read. One reviewer then reviewed the changed plan with small ngspice
models of its own on the kit's models with gmin 1e-18. The U findings are
those models' figures, not run again here; the V findings are the studies'.

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 25

   * - case
     - what goes wrong
     - rule for the part
     - state
   * - U1
     - With one enable pair writing X1 and X2, 10 to 100 fC on one enable
       flipped a holding DICE latch whose D differed from Q at ff and tt, since
       two neighbouring nodes written together complete the flip.
     - Each DICE cell buffers its clock into one enable pair for each written
       node, Gn and GBn for Xn, each pair from its own inverters, so no enable
       drives the write devices of more than one node. ``dice_strike`` strikes
       every enable node.
     - done in DLX_DICE_1 and DLXN_DICE_1, held by ``rolv.writes`` (an enable
       that serves two nodes, or a pair that shares an inverter, fails
       ``tests/test_writes.py``); the enable strikes with the strike bench
       (``review:dice-split-enables``)
   * - U2
     - The ring-1 path from a0 to s7 at minimum widths took 105 to 112 us at
       ss_n40C_0v50, too much of 8.192 kHz's 122 us period for two latches.
     - The planning clock is 4.096 kHz until routed STA sets the period, and
       the carry path may be widened to reach 8.192 kHz. The fan-out-3 chain
       of the device study (section 6) takes a twelfth of the 4.096 kHz period
       as its stage budget at ss.
     - chain budget done (ROLV device study, section 6); the period with
       step 7 (``adder8:timing``)
   * - U3
     - DLX_1 and DLX_DICE_1 share function and pins, so with a shared footprint
       the resizer may swap a hardened latch for the plain one, and no check
       would see it.
     - Hardened and plain cells never share a ``cell_footprint``, the flow sets
       ``dont_touch`` on latches, voters and clock-branch drivers, and a test
       holds the routed masters equal to the generated netlist.
     - footprints done: every family has its own ``cell_footprint``, and
       ``tests/test_liberty.py`` holds the committed Liberty to it. The
       ``dont_touch`` settings and the routed-master test with step 6
       (``review:footprints``)
   * - U4
     - A minimum-width D buffer could not write a 1 into a model DICE latch at
       ss_n40C_0v50, where the lvt keepers outpull the pfet about seven to one.
     - Devices that overpower a keeper are sized from the ss current ratio
       with a stated margin, or the write is made non-ratioed. The supply
       sweep's 500 mV step covers it too.
     - done: every latch writes without a fight (finding W1), so no device
       overpowers a keeper. The write of both values at the three corners is
       in ROLV latch writes, section 2, run ``make write-study``,
       2026-12-20 12:22 UTC, commit 00cabd2, where every storage node of the
       three latches reaches its rail and every stored value holds
   * - V1
     - gmin 1e-15 added 0.5 fA per reverse-biased junction against 0.23 to
       0.36 fA of device leakage, most of INV_1's ss leakage.
     - gmin = 1e-18 in the locked specification.
     - done: the ``lock`` check. A ``make lib`` of INV_1's first widths at
       commit 12e1171 with the copied lock gave an ss leakage of 82 aW, where
       the committed Liberty of 1e-15 gave 331 aW. The gmin comparison stands
       in ``study:device-gmin-ss``
   * - V2
     - Widening a fan-out-3 stage's pull-up does not speed it at 0.5 V, because
       its load grows with it.
     - Minimum widths unless a load outside the cell needs more.
     - done: ROLV device study, section 6.2, where INV_1's first widths were
       slower at ss than minimum widths; INV_1 and BUF_2's first stage redrawn
       at minimum widths (``cells/sizing.toml``)
   * - V3
     - An L 0.15 pull-up's leakage is nearly all of a stage's energy per
       operation at ff_100C_0v50.
     - L 0.18 fits the pitch and is allowed off the carry path and the clock
       branches, and every datasheet gives the energy per operation at
       4.096 kHz beside the ss delay.
     - done: ROLV device study, section 6.3; section 7 of every datasheet, held
       equal to its generator by ``tests/test_datasheet.py``
   * - V4
     - The views lacked antenna areas in LEF, output limits and footprints in
       Liberty, and carried a LEF statement that OpenROAD warns on.
     - The views carry what flows read, as the kit's do.
     - done: antenna areas from the layout (``tests/test_views.py``), output
       limits, ``default_max_transition``, footprints and ``related_pg_pin``
       (``tests/test_liberty.py``), and ``make readback``, run by CI, reads
       the committed LEF in OpenROAD and the Liberty in OpenROAD, OpenSTA and
       Yosys and fails on any warning

5. Latch writes and mismatch
============================

A mismatch run on the kit's ``ss_mm``, ``tt_mm`` and ``ff_mm`` sections
showed that a ratioed latch write cannot be sized at 0.5 V, so every latch now
writes without a fight. One reviewer then built its own clocked-feedback DICE
model on the kit's models with gmin 1e-18 and found three more faults. The W
figures are that model's and the mismatch run's, not run again here. A check
of the block's clock load against the committed Liberty added X1.

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 25

   * - case
     - what goes wrong
     - rule for the part
     - state
   * - W1
     - At ss_n40C a minimum lvt nfet's on current spreads over 0.11 to 6.0
       times its mean, a minimum lvt nfet lost to a minimum pfet in 31 of 500
       pairs, and a lone nfet pass device wrote no 1 in 100 samples, so no
       ratioed write can be sized.
     - While a node is written, its keeper is cut off by that node's enable
       pair in series with it, and data enters the node through its own
       clocked inverter. No write fights a keeper, so every latch device takes
       the smallest width.
     - done for DLX_DICE_1, DLXN_DICE_1 and DLX_1: ``rolv.writes`` (run by
       ``make views``, tested by ``tests/test_writes.py`` with a transmission
       gate, a lone pass device, an uncut keeper and a shared enable) holds the
       records to it. The mismatch study of the write comes with the
       strike bench (``study:dice-mismatch``)
   * - W2
     - With X1 and X3 written through transmission gates on one D net, 50 fC
       on that net wrote both same-value nodes and flipped the latch at every
       corner.
     - Data nets reach only gates, and the strike bench strikes the D and DB
       nets with both charge signs, with D equal to and different from Q.
     - structure done (``rolv.writes``, the data-net rule); the strikes with
       the strike bench (``rolv:spec:dice_single_node_strikes``)
   * - W3
     - 100 fC on the midpoint between X1's keeper and its enable raised X1
       almost as far as a direct strike, and 1 fC more on X3 then flipped the
       latch. A midpoint can sit nearer the partner than the drain that the
       spacing rule measured.
     - A node's collection set holds every diffusion that conducts to it in
       hold, stack midpoints included, and the 1.5 um rule applies between
       collection sets. Keeper stacks face their rail contact away from the
       partner, and every midpoint is labelled (XnKP, XnKN, XnWP, XnWN).
     - spacing: ``rolv.spacing``, tested by ``tests/test_spacing.py`` on both
       DICE cells and on two planted copies; the midpoint and paired strikes
       with the strike bench (``review:dice-pair-strike``)
   * - W4
     - Fifty clean mismatch samples bound the miss rate only below 5.8%, while
       adder8's 248 node and value cases need under 4.2e-4 per case for 90%
       of blocks to be clean.
     - Each mismatch sample gives a continuous margin, a fitted tail gives the
       miss rate per case against a bar of 4e-4, and every strike follows a
       transient write with a stated settle time.
     - with the strike bench (``study:dice-mismatch``)
   * - X1
     - Each DICE latch takes one inverter input on its clock pin for each of
       its four enable pairs, so the 25 operand and sum latches load one
       clock buffer with about 113 fF before wiring, past BUF_2's 64 fF
       ``max_capacitance``.
     - Equal clock branches of at most six latches, each from its own BUF_2.
     - step 6 (``review:clock-branches``)
   * - Y1
     - Constraint runs judged Q alone, six units after the last edge, at
       unchecked steps, passing half-written DICE latches and unresolved hold
       glitches.
     - Q and every storage node settle, and halved steps keep each outcome.
     - done (``rolv.benches.constraints``)
