# ROLV

ROLV is a SKY130 standard-cell library for a 0.5 V, always-on datapath that must survive single-event upsets, together with adder8, the block that proves it: an 8-bit Sklansky adder with DICE operand latches and a triple-registered, voted carry-out. The kit's sky130_fd_sc_hd cells pull up through hvt pfets and have no hardened storage. ROLV pulls up through pfet_01v8 and pulls down through nfet_01v8_lvt, on its own 12-track site `rolv12t` (0.46 x 4.08 um).

Every cell is a klayout.db PCell (`rolv/layout`). Its transistor sizes come from `cells/sizing.toml`, and the schematic (`cells/`) and the LEF (`lef/`) are generated from that table and the drawn layout. The template is described in `doc/template.md`.

## Set-up

The machine needs the SKY130A kit under `$PDK_ROOT`, Magic, Netgen, KLayout, ngspice and `signoff`, the project's sign-off command. Python 3.11 or later runs the generators.

| command | does |
|---|---|
| `make` | the main job: GDS, schematics and LEF of every drawn cell in `build/`, their extracted netlists, and the Liberty of each corner with the Verilog specify delays |
| `make test` | the tests: pytest, then `make`, then `make signoff` |

`make signoff` runs `signoff run signoff/rolv.toml`. Only its last line decides: SIGNOFF PASS is signed off, and SIGNOFF OPEN, PARTIAL, FAIL or ERROR is not. The items not met yet stand in `signoff/pending`, each with its reason. `signoff/rolv.limits.toml` is the specification's locked part and is never edited.

`make lib` characterises every drawn cell with ngspice on the netlist that `signoff extract` writes, at the three 0.5 V corners of the specification, and writes `build/lib/rolv_CORNER.lib`. It keeps one ngspice session per cell and corner, runs as many sessions as the process may use cores (`ROLV_JOBS` lowers that), and prints each session's runs and CPU seconds. The method is described in `doc/characterisation.md`.

After a change to a cell or to the sizing table, `make update` copies the rebuilt schematics, LEF and Liberty into `cells/`, `lef/` and `lib/`, and rewrites the specify blocks of `verilog/` from the committed typical Liberty. Sign-off holds the committed copies equal to the rebuilt ones, the Liberty within 1%.

CI runs `.ci/run`, which installs what it uses, runs `make test`, and prints each stage's wall and CPU minutes, the pending list and the verdict.
