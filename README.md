# putsizer

putsizer is a Tcl sizing tool for the differential cascode RF driver of the
IHP SG13G2 transceiver chips. It characterises the kit's devices in ngspice,
sizes the driver from a preset, writes its netlist, bench values and
predictions, draws the active core in Magic and hands both to `signoff`. The first product is a 1.85 GHz
driver at 1.8 V (preset `base`).

## Set-up on a fresh machine

The project needs the tools of the `chip` machine: Tcl 8.6 with tcltest,
ngspice 45, Magic 8.3, netgen, KLayout with its Python module (`$PYTHON_EXE`), the IHP SG13G2 kit under
`$PDK_ROOT`, and `signoff`, the sign-off command installed on the machine
(`signoff help`). The Debian packages that the project calls on its own are
installed by `.ci/run`.

Two commands, from the root of a fresh clone:

    make          # device tables, bias study, sizing, neutralisation, then schematic, bench values and layout of the base preset
    make test     # the test suite, ending in one line "N passed, N failed"

`make char` alone writes the device tables to `build/char/` (`putsizer
char`, a pool of one ngspice run per core; 6 s wall and 37 s CPU time on 8
cores in the fresh-clone `.ci/run` of the commit that added the bias
study).
`make char-report` writes the committed report `doc/characterisation.rst`
again from those tables.

`make bias` runs the bias reference study on the schematic (`putsizer
bias`), written to `build/bias/`. Three CS bias references run over the
grid of the specification's ranges (process, temperature, supply and
passive corner, 81 points) and again from a held zero-current state to time
their start-up, and the cascode replica runs with the kept reference at
every code at the corners and the slow low-supply points: 243 grid, 25
start-up and 24 replica runs in the same pool. `make bias-report` writes
the committed report `doc/bias_study.rst` from the study and the device
tables, with the budget of the kept reference and the sizing tool's model
of it and of the replica held against the simulation.

`make size` sizes the base preset (`putsizer size base`): the load line,
the CS width from the kept reference's current density, and the cascode
ratio and default cascode code from the `vcas` headroom at ss_hot and
ff_cold, written to `build/base/sizing.tcl` with the interstage level and
saturation margins printed at each corner. `putsizer neutralise base` then
sweeps the neutralisation ratio in `.sp` (36 runs), `putsizer linearize
base` sweeps the cold FET's width and code with the power-sweep bench (144
runs on the schematic) and `putsizer write base` writes the sizes,
the schematic of the top cell `driver_core` (RF core and bias block in one
flat subcircuit), the bias block's device list for the layout, the bench
include and the predictions (`doc/sizing.rst`). `make
linearize-report` writes the committed `doc/linearizer.rst` from that
sweep. `putsizer dac base` then runs the written top cell at every
linearizer code and corner and holds the tool's model of `vlin` against
it (`build/base/dac.tbl`), and `make dac-report` writes the committed
`doc/linearizer_dac.rst`.

`make schematic-rows` runs every bench of `signoff/driver.toml` on the
schematic netlist at the three corners and writes the committed
`doc/schematic_rows.rst`.

Sign-off is a third step on what `make` has built:

    signoff run signoff/driver.toml

`signoff` runs neither current density nor antenna rules, so the project
checks the built layout itself (`doc/layout_checks.rst`):

    make check-layout   # check-current, check-antenna and check-guard

Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`, which CI prints.

## Layout of the repository

| Path | Contents |
|---|---|
| `bin/putsizer` | command-line entry (`putsizer size`, `neutralise`, `linearize`, `write` and `dac PRESET`, `putsizer linearize-report`, `putsizer dac-report`, `putsizer schematic-rows`, `putsizer char`, `putsizer char-report`, `putsizer bias`, `putsizer bias-report`) |
| `tcl/putsizer/` | the package: preset reader, sizing, neutralisation, writers, two-port figures, ngspice runner, corner reader, characterisation, table reader, report writers, bias netlists and study, bias model |
| `presets/` | presets, one Tcl file each |
| `layout/` | Magic Tcl layout script, the guard-ring check, the current-density and antenna checks |
| `benches/` | ngspice decks (`sp`, `pcomp` power sweep, `imd3` two tones, `idd` quiescent current) with their post scripts, and the `predict` command bench |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | tcltest suite, `cases/`, `fixtures/` and planted faults in `faults/` |
| `doc/` | device characterisation, bias reference study, sizing, linearizer sweep and DAC, large-signal benches, rows on the schematic, layout checks and the design review |

Everything that is built goes to `build/`, which is never committed.
