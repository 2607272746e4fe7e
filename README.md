# spoolsizer

spoolsizer sizes a MOS-only floating active inductor on SKY130 and draws it. The block is the symmetrical form of the three-NMOS core in "Novel Positive and Negative Active Inductor Circuit Designs" (chapters 2 and 3), biased by a constant-gm reference and placed in a deep n-well with a guard ring. The tool reads device sizes from a TOML file under `sizing/` and writes each cell's SPICE subcircuit, GDS layout (through gds21) and LEF abstract (through lef21) from one typed struct per cell. Every device is drawn by the tool from the kit's rule values; no kit macro or PCell output is used.

## 1 Commands

The project runs on a Debian machine with ngspice, Magic, Netgen, KLayout, OpenROAD, the Rust toolchain and sky130A under `PDK_ROOT`. The two commands below do all the set-up from a plain login shell, even with an empty HOME, because the Makefile gives `RUSTUP_HOME`, `PDK_ROOT` and cargo's folder the defaults of such a machine where they are not set. Cargo fetches the crates from the crate registry on the first build.

| command | what it does |
|---|---|
| `make views` | the main job: builds the tool and writes `cells/inductor_core.spice`, `lef/inductor_core.lef` and `gds/inductor_core.gds` from `sizing/inductor_core.toml`, `cells/constant_gm_bias.spice` from `sizing/constant_gm_bias.toml`, and `cells/active_inductor.spice` from those two and `sizing/active_inductor.toml` |
| `make test` | the tests: `cargo test`, fresh tables, sizes, trim table and views under `build/`, the model check, then `signoff run signoff/spoolsizer.toml` whole, and the pending list |
| `make tables` | sweeps the kit's transistors and passives in ngspice into `build/tables` (`spoolsizer characterize`) |
| `make sizing` | sizes the core for 9.5 uH, 2 pF and 1 to 10 MHz against the block's own loading from those tables and rewrites `sizing/inductor_core.toml` (`spoolsizer size`) |
| `make trim` | writes the bias's trim table into `bench/trim_table.inc` and its datasheet (`spoolsizer trim`) |
| `make bias-study` | runs the bias_gm bench with the resistor TC of libs.tech/ngspice, outside CI (`bench/bias_tc_study.sh`) |
| `make model-check` | predicts the sized core's impedance and poles at tt, ss_cold and ff_hot and compares them with ngspice (`spoolsizer predict`) |
| `make passives` | simulates C1 and Rz of the core at tt and 27 C (`bench/passives.sp`) |

`.ci/run` installs what CI uses and runs `make test` and then `make views`, both from a plain login shell with an empty HOME.

`spoolsizer size --inductance 9.5u --capacitance 2p --band 1meg,10meg --block sizing/active_inductor.toml` picks the lengths, fingers, currents and level shift of the core from the tables, prints the chosen point and every margin at its worst corner, checks the result with an ngspice operating point and ac run of the core's netlist, and writes the sizing file only when every margin holds. A target it cannot meet is refused with the constraints that fail. The method and the figures of the committed sizing are in the Sizing datasheet. `spoolsizer characterize --help` lists the sweep's options, which also made the small tables in `tests/cases/tables`.

`spoolsizer predict --corners tt,ss_cold,ff_hot` builds the core's small-signal network from an ngspice operating point, forms Z(s) = N(s) / D(s) by fraction-free elimination, prints the coefficients, the largest differences of |Z| and phase from ngspice's ac over 1 to 10 MHz against 15 %, and the poles with V1 open and held, and fails on a miss that the pending list does not hold (`--pending`). The model and its figures are in the Impedance model datasheet.

`spoolsizer trim` measures the bias's replica resistor at tt and 27 C in ngspice and writes the table that maps RTEST to the trim code, with the output branch and replica core device that the bias benches use. The bias itself, its trim and its benches are described in the constant_gm_bias datasheet.

`spoolsizer views --sizing DIR --out OUT` reads one sizing file a cell from DIR (default `sizing`) and writes every view under OUT, in `cells/`, `lef/` and `gds/`. The default OUT is the current folder, so `make views` rewrites the committed SPICE and LEF views; `gds/` is not committed. `constant_gm_bias` and `active_inductor` have no layout yet, so they get their SPICE views only, and the view of `active_inductor` holds its subcells' subcircuits once each. All views are written or none: each goes to a temporary file first, and on any failure the old views are left as they were. A size is refused with the file and line that hold it when it is off the 5 nm grid, below a rule of the kit, or larger than the block's area limit of 30000 um2 allows for a single device. `spoolsizer --help` lists the commands and their options.

## 2 Tools the project needs

The following tools are used where the machine keeps them.

| tool | use |
|---|---|
| `signoff` | the project's sign-off: DRC in Magic and KLayout, LVS in Netgen, extraction, LEF, specification rows and the check that committed views equal fresh ones |
| Rust 1.95 with cargo | builds the tool |
| ngspice 45 | the characterisation sweeps, the sizing's check and the benches |
| OpenROAD | reads the LEF in one test |
| sky130A under `$PDK_ROOT` | rule values, layer numbers and device models |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, which names what is not met or not built yet.

## 3 Crates

gds21 and lef21 are used at 3.0.0-pre.2, the newest versions that the crate registry serves. lef21 3.0.0-pre.2 writes the MACRO statement with a trailing semicolon, which OpenROAD's LEF parser refuses, so the LEF writer removes it. The command line is parsed by clap 4.

## 4 Repository

The repository is arranged as listed in the following table.

| path | contents |
|---|---|
| `src/` | the tool: `pdk` (layers and rule values), `device` (Nfet, Pfet, MimCap, PolyResistor, DiffusionResistor, GuardRing, DeepNwell), `cell` (InductorCore, ConstantGmBias, ActiveInductor), `trim` (the trim law and its table), `view` (SPICE, GDS, LEF), `ngspice` (batch runs and their output), `characterize` (sweep decks and tables), `sizing` (the solver and its check), `model` (the small-signal network, Z(s), its poles and the reference's first-order form) |
| `sizing/` | device sizes that the cells read, written by `spoolsizer size` |
| `cells/`, `lef/` | generated SPICE and LEF views, committed |
| `bench/` | ngspice decks, sign-off's benches of the bias and the block, the generated trim table and the TC study |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheets and the project's design-review table |
| `tests/` | integration tests, their cases and the planted faults of sign-off (`tests/faults`) |
