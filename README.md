# jolt-bias

jolt-bias is a Python tool that sizes current references and their bias distribution on the IHP SG13G2 process. It characterises the kit's devices in ngspice, sizes the reference with its mirrors, start-up and output legs over corners, and writes xschem schematics and symbols of the block and its parts, the SPICE netlist that xschem makes of them, xschem testbenches, a CACE datasheet, and a layout drawn with the kit's SG13_dev PCells in KLayout. Nothing in the tool is tied to one block, so that a second bias tree can be sized from its own specification.

## 1 The dvbe_bias block

The first block is `dvbe_bias`, a ΔVbe current reference. A self-biased PTAT loop of npn13G2 unit arrays sets a PTAT current, a start-up circuit leaves the loop's zero-current state, and a CTAT generator (a two-stage amplifier that copies the Vbe of an npn13G2 array onto a resistor) sets a CTAT current. Their sum, mixed for a flat temperature response, feeds a cascoded PMOS leg reference and a leg that sources 2 µA into the load. Every MOS device is a sg13_hv device, and the block runs from a 3.3 V supply. The sizing input is `designs/dvbe_bias/spec.toml`, and the locked specification is `signoff/dvbe_bias.limits.toml`.

## 2 Use on a fresh machine

Two commands build and check the project from the repository's root.

| Command | Action |
|---|---|
| `make` | Creates the virtual environment `.venv` if it is missing, installs the package with CACE, and runs the main job on `designs/dvbe_bias/spec.toml` (sizing, schematics, netlist, testbenches, CACE datasheet and layout). |
| `make test` | Runs the unit tests, rebuilds every view and layout from source into `build/`, runs the guard-ring and substrate-tie check on the layout, and runs `signoff run signoff/dvbe_bias.toml` whole, which also checks that the committed sizing result, sizing report, netlist, schematics, testbenches and CACE datasheet equal the rebuilt ones. |

`make datasheet` runs every parameter of the CACE datasheet with CACE and again with plain ngspice, and draws the datasheet's plots from the last sign-off run into `build/datasheet/` (about an hour). `make characterise` rebuilds the device tables in `tables/`, `make signoff` runs sign-off alone, `make rings` runs the guard-ring and substrate-tie check on `build/gds/dvbe_bias.gds`, `make redraw` remakes the circuit, netlist and layout from the committed sizing result without simulating (the build step of the planted faults), `make bench` prints the tool's own wall time and peak memory for dvbe_bias and for a made-up tree of 48 legs (`designs/bench48/spec.toml`), and `make clean` removes `build/`. `make lock` copies the locked specification from the shared folder and is meant for maintainers only.

The steps of `make` call the command line of the package, which is listed below.

| Command | Result |
|---|---|
| `jolt-bias size SPEC` | Sized result `sized.toml` and the sizing report `sizing_report.md` beside SPEC, and the circuit `build/BLOCK/circuit.json` |
| `jolt-bias circuit SIZED` | The circuit `build/BLOCK/circuit.json` of a sized result, without simulating |
| `jolt-bias views CIRCUIT` | xschem schematics and symbols of the block and each of its parts in `xschem/`, their netlist `netlist/BLOCK.spice` made by xschem, the testbenches in `xschem/testbenches/`, and the CACE datasheet `cace/BLOCK.yaml` with its corner files |
| `jolt-bias datasheet [DATASHEET]` | Runs the CACE datasheet (default `cace/dvbe_bias.yaml`) with CACE, or with `--engine ngspice` with plain ngspice, and writes `build/datasheet/ENGINE/BLOCK.md`. With either engine a run that stops on convergence is repeated under the sign-off runner's next solver setting (for CACE through an `ngspice` script that the tool puts first on CACE's PATH). `--parameter`, `--corner`, `--temperature` and `--samples` run a part of it |
| `jolt-bias layout CIRCUIT --gds PATH` | GDS drawn by KLayout, with KLayout's exit status on failure |
| `jolt-bias characterise` | Device tables in `tables/`, from at most three ngspice runs at a time |

Every error is printed as one line starting with `jolt-bias:`, and the command exits with status 1. The guard-ring check is run as `python -m jolt_bias.rings GDS CIRCUIT` under KLayout. It prints one line for each region of the layout (HBT array, core, leg array and the other PMOS devices) and fails, naming the region, unless each is enclosed by closed rings of the right tap type tied to their supply labels. It prints one more line for the substrate ties, and fails where any part of N+ Activ outside NWell lies further than the kit's LU.b distance (20 µm) from every p+ tie, naming where.

## 3 Tools

The following tools must be installed on the machine:

- ngspice 45
- xschem 3.4
- KLayout 0.30
- Magic and Netgen
- the IHP SG13G2 kit under `PDK_ROOT` (kit folder `ihp-sg13g2`)
- `signoff`, the machine's sign-off command
- Python 3.11 or newer and GNU Make
- CACE 2.13.0, which `make` installs from PyPI into `.venv`

The tool sets `PDK` to the kit's name for its own ngspice, xschem and KLayout runs, whatever value the shell holds.

The netlist `netlist/dvbe_bias.spice` is the one that xschem writes from `xschem/dvbe_bias.sch`, and signoff's lvs compares the layout with it. The testbenches share the control scripts in `benches/` (`*.ctl`) with the sign-off decks, and each run's figures are computed by `benches/figures.py` with the same code as the sign-off benches. The loop bench has no testbench, because no row of the specification is measured by it.

## 4 Sign-off

The block is judged by the machine's `signoff` command, which the project configures and never wraps. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed only on items listed in `signoff/pending`, and each row there gives the reason why that item is still open. CI runs `.ci/run`, which calls `make test`, prints `signoff/pending`, and fails unless sign-off ends in SIGNOFF PASS or SIGNOFF OPEN.

## 5 Repository

The repository is laid out as follows. A folder appears once the part that fills it is added.

| Path | Content |
|---|---|
| `src/jolt_bias/` | The tool |
| `designs/dvbe_bias/` | `spec.toml` (the sizing input), `sized.toml` and `sizing_report.md` (generated) |
| `netlist/dvbe_bias.spice` | Generated LVS schematic |
| `xschem/` | Generated schematics, symbols and testbenches |
| `benches/` | ngspice control scripts shared by the sign-off decks and the CACE testbenches |
| `cace/dvbe_bias.yaml` | Generated CACE datasheet |
| `tables/` | Device tables from `make characterise` (npn13G2 Vbe and ΔVbe, rppd resistance, hv MOS operating points and gm/ID) |
| `signoff/` | `dvbe_bias.toml`, the locked limits copy and `pending` |
| `doc/` | Datasheet and design review record |
| `tests/` | Unit tests, with own inputs in `tests/cases/`, files from elsewhere in `tests/fixtures/` and deliberate-bug patches in `tests/faults/` |
| `tools/` | The benchmark of `make bench` and the generator of the TAC current study |
| `.ci/run` | CI entry |
| `build/` | Every built file (GDS, extraction output, logs), never committed |
