# ROLV

ROLV is a SKY130 standard-cell library for a 0.5 V, always-on datapath that must survive single-event upsets, together with adder8, the block that proves it: an 8-bit Sklansky adder with DICE operand latches and a triple-registered, voted carry-out. The kit's sky130_fd_sc_hd cells pull up through hvt pfets and have no hardened storage. ROLV pulls up through pfet_01v8 and pulls down through nfet_01v8_lvt, on its own 12-track site `rolv12t` (0.46 x 4.08 um).

Every cell is a klayout.db PCell (`rolv/layout`). Its transistor sizes come from `cells/sizing.toml`, and the schematic (`cells/`) and the LEF (`lef/`) are generated from that table and the drawn layout. The template is described in `doc/template.md`.

## Using the library

A place-and-route flow reads the views in the order below. Every path but the first is in this repository, and the LEF files read in OpenROAD with no warning.

| order | file | holds |
|---|---|---|
| 1 | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef` | the kit's technology LEF: layers, vias and routing pitches |
| 2 | `lef/rolv12t_site.lef` | the site `rolv12t`, 0.46 x 4.08 um |
| 3 | `lef/CELL.lef` | one abstract per cell, with antenna areas on every signal pin |
| 4 | `lib/rolv_CORNER.lib` | timing and power, one file per corner |
| 5 | `verilog/CELL.v` | behavioural models with typical specify delays, for simulation |

The three corners are all at 0.5 V. Use `ss_n40C_0v50` for setup, `ff_100C_0v50` for hold and `tt_025C_0v50` for typical figures.

| corner | process, temperature | use |
|---|---|---|
| `ss_n40C_0v50` | ss, -40 C | setup and maximum delay |
| `tt_025C_0v50` | tt, 25 C | typical delay, power and leakage |
| `ff_100C_0v50` | ff, 100 C | hold, minimum delay and worst leakage |

Liberty times are in ns and capacitances in pF, as in the kit's libraries. Near threshold the cells are slow when cold, so a stage that drives three INV_1 inputs takes about 11 us (11,000 ns) at ss, -40 C, about 100 ns at tt, 25 C and about 4 ns at ff, 100 C (INV_1 datasheet, section 7). Every output carries `max_capacitance` and `max_transition` from the top of its characterised grid, and the resizer swaps only cells that share a `cell_footprint`, which a hardened cell never shares with a plain one (`doc/characterisation.md`, section 4). Where more than one side state sensitises an input, as in MAJ3_1, each state has its own `when` arc, so STA takes the slowest for setup and the fastest for hold.

The cells have no taps of their own. Place TAP with OpenROAD's `tapcell -distance 14` or less. The latch-up rules LU.2 and LU.3 allow up to 14.72 um, as worked out in section 9 of `doc/template.md`. TAP, FILL_1, FILL_2 and FILL_4 are `dont_use` in the Liberty.

The generators are a Python package. Install it from a clone with `python3 -m pip install -e ".[test]"`. The current sign-off state is the last line of `make signoff` (only SIGNOFF PASS is signed off), and every item not met yet is listed in `signoff/pending` with its reason. The datasheets in `doc/cells/` give each cell's pins, sizes, delay, energy and leakage at the three corners.

## Set-up

The machine needs the SKY130A kit under `$PDK_ROOT`, Magic, Netgen, KLayout, ngspice and `signoff`, the project's sign-off command. Python 3.11 or later runs the generators.

| command | does |
|---|---|
| `make` | the main job: GDS, schematics and LEF of every drawn cell in `build/`, their extracted netlists, and the Liberty of each corner with the Verilog specify delays |
| `make test` | the tests: pytest, then `make`, then `make signoff` |

`make signoff` runs `signoff run signoff/rolv.toml`. Only its last line decides: SIGNOFF PASS is signed off, and SIGNOFF OPEN, PARTIAL, FAIL or ERROR is not. The items not met yet stand in `signoff/pending`, each with its reason. `signoff/rolv.limits.toml` is the specification's locked part and is never edited. Its specification rows are judged on the decks in `benches/`, which sign-off runs on the extracted netlists at every corner: `nologic.sp` for the cells without logic, and `voter_upset.sp`, whose figures `python3 -m rolv.benches.voter` reads, for MAJ3_1 as the carry-out voter.

`make lib` extracts the netlists first where they are missing or older than the sources, so it runs on a fresh clone. It characterises every drawn cell with ngspice on the netlist that `signoff extract` writes, at the three 0.5 V corners of the specification, and writes `build/lib/rolv_CORNER.lib`. It keeps one ngspice session per cell and corner, runs as many sessions as the process may use cores (`ROLV_JOBS` lowers that), and prints each session's runs and CPU seconds. The method is described in `doc/characterisation.md`.

After a change to a cell or to the sizing table, commit it, then run `make update` in a clean tree. It refuses a tree with local changes, because the run it names must be a commit, and it copies the rebuilt schematics, LEF and Liberty into `cells/`, `lef/` and `lib/`, and rewrites the specify blocks of `verilog/` from the committed typical Liberty. Sign-off holds the committed copies equal to the rebuilt ones, the Liberty within 1%.

Each cell has a datasheet in `doc/cells/`. Its prose is written by hand and its tables, between `begin` and `end` markers, are generated by `make datasheets` from the committed Liberty and the device currents, and a test holds them equal. `make device-study` measures the devices at 0.5 V and a fan-out-3 inverter chain of them, whose energy per operation sets the cells' sizes (`doc/device-study.md`, with the currents that the datasheets cite in `doc/device-currents.json`), and `make hd-comparison` sets the cells beside the kit's hd cells (`doc/hd-comparison.md`). CI runs the hd study into `build/doc/`, so its hand check is judged on every run.

CI runs `.ci/run`, which installs what it uses, runs `make test`, and prints each stage's wall and CPU minutes, the pending list and the verdict.
