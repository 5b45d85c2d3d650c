* voter_upset.sp : MAJ3_1 output through single and double input upsets
* ---------------------------------------------------------------------------
* Each input of MAJ3_1 comes from its own INV_1, so every source holds the
* complement of the level wanted on the pin, and X drives the input of BUF_2
* as the voted carry drives the cout port buffer. Phases 0 to 12 start from
* all inputs 0 and phases 13 to 25 from all inputs 1. In each half the inputs
* are written, then A, B and C are upset alone and restored, then A and B,
* A and C, and B and C are upset together and restored. The figures are
* printed by rolv.benches.voter from the two files that the deck writes.

* Phase length. The slowest settling at ss_n40C_0v50 is X falling after A and
* B are upset from all 1: 15.5 us to within 1% of VDD on the schematic, and
* twice that on the first extracted MAJ3_1. A phase is held 26 times the
* schematic's figure, so the extracted cell still settles within a tenth of it.
.param phase  = 400u
.param phases = 26

* least time points in a phase, and the source edge
.param steps  = 1000
.param edge   = 1n

.csparam phase  = {phase}
.csparam phases = {phases}
.csparam vdd    = {vdd}

* voter and its load
xvoter a b c 0 0 vdd vdd x  MAJ3_1
xload  x 0 0 vdd vdd cout   BUF_2

* input drivers
xdrive_a an 0 0 vdd vdd a INV_1
xdrive_b bn 0 0 vdd vdd b INV_1
xdrive_c cn 0 0 vdd vdd c INV_1

vdd vdd 0 {vdd}

* input sequence, complemented
va an 0 pwl(
+ 0           {vdd}
+ {1*phase}   {vdd} {1*phase+edge}  0
+ {2*phase}   0     {2*phase+edge}  {vdd}
+ {7*phase}   {vdd} {7*phase+edge}  0
+ {8*phase}   0     {8*phase+edge}  {vdd}
+ {9*phase}   {vdd} {9*phase+edge}  0
+ {10*phase}  0     {10*phase+edge} {vdd}
+ {13*phase}  {vdd} {13*phase+edge} 0
+ {14*phase}  0     {14*phase+edge} {vdd}
+ {15*phase}  {vdd} {15*phase+edge} 0
+ {20*phase}  0     {20*phase+edge} {vdd}
+ {21*phase}  {vdd} {21*phase+edge} 0
+ {22*phase}  0     {22*phase+edge} {vdd}
+ {23*phase}  {vdd} {23*phase+edge} 0
+ )
vb bn 0 pwl(
+ 0           {vdd}
+ {3*phase}   {vdd} {3*phase+edge}  0
+ {4*phase}   0     {4*phase+edge}  {vdd}
+ {7*phase}   {vdd} {7*phase+edge}  0
+ {8*phase}   0     {8*phase+edge}  {vdd}
+ {11*phase}  {vdd} {11*phase+edge} 0
+ {12*phase}  0     {12*phase+edge} {vdd}
+ {13*phase}  {vdd} {13*phase+edge} 0
+ {16*phase}  0     {16*phase+edge} {vdd}
+ {17*phase}  {vdd} {17*phase+edge} 0
+ {20*phase}  0     {20*phase+edge} {vdd}
+ {21*phase}  {vdd} {21*phase+edge} 0
+ {24*phase}  0     {24*phase+edge} {vdd}
+ {25*phase}  {vdd} {25*phase+edge} 0
+ )
vc cn 0 pwl(
+ 0           {vdd}
+ {5*phase}   {vdd} {5*phase+edge}  0
+ {6*phase}   0     {6*phase+edge}  {vdd}
+ {9*phase}   {vdd} {9*phase+edge}  0
+ {10*phase}  0     {10*phase+edge} {vdd}
+ {11*phase}  {vdd} {11*phase+edge} 0
+ {12*phase}  0     {12*phase+edge} {vdd}
+ {13*phase}  {vdd} {13*phase+edge} 0
+ {18*phase}  0     {18*phase+edge} {vdd}
+ {19*phase}  {vdd} {19*phase+edge} 0
+ {22*phase}  0     {22*phase+edge} {vdd}
+ {23*phase}  {vdd} {23*phase+edge} 0
+ {24*phase}  0     {24*phase+edge} {vdd}
+ {25*phase}  {vdd} {25*phase+edge} 0
+ )

* Trapezoidal integration rings from point to point at ff_100C_0v50 once the
* step reaches phase/steps, by up to 6% of VDD on X, so Gear is used instead.
.option method=gear
.tran {phase/steps} {phases*phase} 0 {phase/steps}

.control
run
set wr_singlescale
set wr_vecnames
wrdata voter_upset_waves.txt v(a) v(b) v(c) v(x)

* phase schedule
* The pin levels are read from the sources in the middle of each phase, so
* the post script sees the sequence that was simulated.
setplot new
let start   = vector(phases) * phase
let end     = start + phase
let middle  = start + phase / 2
setscale middle
let level_a = 1 - interpolate(tran1.v(an)) / vdd
let level_b = 1 - interpolate(tran1.v(bn)) / vdd
let level_c = 1 - interpolate(tran1.v(cn)) / vdd
let supply  = vdd + 0 * start
setscale start
wrdata voter_upset_phases.txt end level_a level_b level_c supply
.endc
.end
