# cutmargin-sizer

cutmargin-sizer sizes SRAM bit cells on the SKY130 1.8 V devices of the sky130A PDK. The `cutmargin` tool turns margin targets into transistor W/L, and batch ngspice runs confirm each sizing. The central cell is cm10t, a 10T cell with a separate cross-point write port, laid out in Magic under the kit's ordinary logic rules and signed off after extraction.

## 1 Set-up

A fresh machine needs two commands, run from the project's root.

    make
    make test

`make` first makes a virtual environment in .venv and installs the `cutmargin` package into it as an editable install, so that the environment's `cutmargin` always runs this clone's source. The environment takes the Python packages that the interpreter already has and fetches the rest (numpy, scipy, matplotlib, rich, tomli-w, pytest and dask) from the Python package registry, so the first `make` needs access to that registry. Run `. .venv/bin/activate` to put the environment first on PATH before typing `cutmargin` by hand. A `cutmargin` started in the project's root stops with a one-line error when it is any other copy, such as an older one installed for the whole machine.

`make` then builds every netlist, layout and LEF from source and runs `signoff run signoff/cm10t.toml` on every core that it may use. CI runs the same build and sign-off among its other stages, and the time of `make` on a fresh clone is about that of the signoff stage plus the views, which the tests stage builds first. The next table gives the time of each stage of .ci/run on a fresh clone of commit ffafaba with an empty HOME, run on 2026-12-25 pinned to two cores of the machine with `taskset -c 0,1`. The other six cores ran one short yield run of 100 samples during its tests stage and were otherwise idle.

| Stage | 2 cores (s) |
|---|---:|
| install | 7 |
| tools | 0 |
| tests | 773 |
| build | 0 |
| calibrate | 801 |
| sizes | 104 |
| signoff | 657 |
| characterise | 68 |
| confirm | 156 |
| datasheet | 3 |
| whole run | 2569 |

`taskset -c 0,1 make` keeps make and everything it starts on cores 0 and 1. signoff then takes its core count from nproc, which counts only those cores, and each `cutmargin` command starts one worker for each of those cores unless its --workers option sets another count.

`make test` builds the views and runs the project's own tests with pytest. `make characterise` prints the write-trip, N-curve, read-current and leakage figures of the extracted cell at every corner, which no specification row gates, and the datasheet reads the read current and the leakage from its runs.

## 2 Tools

The project needs the tools in the next table on PATH, and `PDK_ROOT` set to the folder that holds sky130A. `signoff` is not part of this project. It comes installed with the machine as a command on PATH, and `signoff help` describes it.

| tool | used for |
|---|---|
| signoff | the project's sign-off (DRC, LVS, extraction, LEF, specification rows, faults) |
| xschem | schematic netlists in batch |
| magic | layout generation, LEF, extraction |
| netgen | LVS, called by signoff |
| ngspice | every simulation |
| klayout | DRC, called by signoff |
| iverilog, vvp | Icarus Verilog, for the tests of the behavioural model |
| python3 | Python 3.11 with pip and venv, for the `cutmargin` package |

## 3 Sign-off

`signoff run signoff/cm10t.toml` judges the built views against the locked specification. It covers the cell and its two arrays, cm10t_array16 (16 rows by 16 columns) and cm10t_array16x4 (16 rows by 4 columns), which layout/cm10t_array.tcl tiles from the built cell and tools/array_netlist.py types out as schematics. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending, the list of what is not met yet, which CI prints after each run.

## 4 Sizing tool

The `cutmargin` commands are listed below. Each runs from the project's root, and the Makefile targets in the last column run them for both cells. `cutmargin size`, `predict` and `confirm` read the calibration in build/calib, so `make calibrate` must run first. Their Makefile targets run it themselves, and without it these commands stop with a one-line error that names the missing file.

| command | action | target |
|---|---|---|
| cutmargin calibrate | fit the device model at every corner of the specification | make calibrate |
| cutmargin calibrate-mismatch | sigma(Vt) of every calibrated size from 200 instances | make calibrate |
| cutmargin size CELL | write the smallest sizes that meet specs/CELL.toml | make sizes |
| cutmargin compare COMMITTED FRESH | a sizing file or datasheet against its committed copy, exact but for a predicted figure, which may differ by one unit of its last digit | make sizes |
| cutmargin predict CELL | predicted HSNM, RSNM, DRV, sigma(HSNM) and WTI at tt, ss_hot and ff_hot | |
| cutmargin confirm CELL | predictions against the benches in ngspice, with the pending rows checked | make confirm |
| cutmargin characterise CELL | every bench at every corner with 40 mismatch samples, into build/characterise; `--benches` names fewer | make characterise-all |
| cutmargin yield ROW --corner C | mismatch yield of one specification row at one corner in banks of cell instances, into build/yield | make yield |
| cutmargin yield ROW --corner C --method is | failure probability and equivalent sigma of RSNM or WTI by importance sampling of drawn threshold shifts | make yield-is |
| cutmargin datasheet | doc/datasheet.rst and its plots from the sign-off run and the confirm tables | make datasheet |
| cutmargin datasheet --check | the datasheet regenerated into build/datasheet and compared with the committed one | make datasheet-check |

A command that simulates checks its input, the kit under `PDK_ROOT`, the tools it needs on PATH and its output folder before the first simulation, and stops with a one-line error where any of them is wrong. A specification may name its kit with the key kit, which must be sky130A. Where no allowed size meets every target, `cutmargin size` stops with an error that names what the largest size reaches. A specification that sets the key nearest to true, as that of cm6t does, gets instead the nearest size, the candidate whose greatest shortfall past a goal, divided by that target's limit, is least, and its sizing file names each target missed there in a [misses] table. On SIGINT (Ctrl-C) or SIGTERM, calibrate, calibrate-mismatch, confirm, characterise, yield and `make benchmark` end every worker and ngspice run that they started, keep the outputs of earlier runs, and exit with 128 plus the signal's number after a one-line message.

## 5 Folders

The folders of the project are listed below.

| folder | contents |
|---|---|
| src/cutmargin | the tool and its bench commands |
| specs | margin targets of each cell |
| cells | cell descriptions (ports, devices, bench roles) |
| sizing | device sizes of each cell |
| xschem | cell and array schematics and symbols, testbenches in xschem/tb and bench periphery in xschem/periphery |
| layout | Magic Tcl generators |
| views | committed LEF views and the behavioural Verilog model |
| benches | ngspice deck templates of the calibration, and the write-and-read pattern files |
| signoff | sign-off configuration, locked limits copy, pending list |
| tools | short generators |
| tests | pytest, with inputs in tests/cases and planted faults in tests/faults |
| doc | the cm10t datasheet and its plots, design review, calibration and reports of runs outside CI |

## 6 Testbenches

Every bench is an xschem testbench under xschem/tb, written by tools/testbenches.py from the cell descriptions in cells/, the write schedules of src/cutmargin/stimulus.py and the pattern files, which tools/pattern.py writes. Each opens in xschem and simulates there with the kit's models at tt. `make benches` netlists them into build/benches, where signoff runs them on the extracted cells and `cutmargin confirm` on the schematic netlists. The DC testbenches of one cell draw it with Q and QB as pins (xschem/CELL_nodes.sym), with a source on every line at its level in the bench's mode, and tests/test_testbenches.py holds those levels to the cell description. Each of cm10t and cm6t has the DC testbenches in the next table.

| testbench | circuit | figures |
|---|---|---|
| CELL_hsnm | hold butterfly, Q and then QB forced and swept, the forward sweep repeated | hsnm_upper_left_mv, hsnm_lower_right_mv, hsnm_mv |
| CELL_rsnm | read butterfly, read port open, bit lines at VDD | rsnm_upper_left_mv, rsnm_lower_right_mv, rsnm_mv |
| CELL_ncurve | write port open, Q forced and swept, current into Q | svnm_mv, sinm_ua, wtv_mv, wti_ua |
| CELL_wtrip | cell holding Q = 1, write port open, BL swept from VDD down | wtp_mv |
| CELL_drv | hold butterflies from drv_top down in steps of drv_step | drv_snm_mv, drv_mv |
| CELL_retention | write, hold at vhold, restore and read of 1 and of 0 | retention_lost |
| CELL_iread | cell holding Q = 0, read port open, bit lines held at VDD, current drawn from each bit line | iread_bl_ua, iread_blb_ua, iread_ua |
| CELL_leak | cell holding Q = 0, every word line at VSS, bit lines at VDD, GMIN at 1e-15 S | leak_pa, leak_bl_pa, leak_blb_pa |

The iread and leak benches fail without a figure when the cell no longer holds Q = 0 at its operating point. leak_pa is the current from VDD into the cell and leaves out the bit-line currents, which leak_bl_pa and leak_blb_pa give. The drv bench runs CELL_drv twice, in 100 mV steps from VDD and then in 10 mV steps below the last supply with two open lobes, and runs CELL_retention at the DRV it found. The testbenches of cm10t alone are listed below.

| testbench | circuit | figures |
|---|---|---|
| cm10t_halfsel | 2 x 2 tile with precharge, write drivers and line drivers of kit devices | disturbed, hs_min_mv |
| cm10t_wdelay | 16 cells on one bit-line pair, writes into the far cell | delay_1_ps, delay_0_ps, delay_ps |
| cm10t_drift | one cell with Q and QB as pins, hold butterflies at -40 C and 125 C | hsnm_cold_mv, hsnm_hot_mv, hsnm_drift_pct |
| cm10t_array16x4_pattern | cm10t_array16x4 with precharge, write drivers and line drivers, the write-and-read pattern of benches/patterns | errors, read_split_min_mv, halfselected |
| cm10t_array16_pattern | the same on cm10t_array16, run outside CI by `make pattern16` | errors, read_split_min_mv, halfselected |

## 7 Runs outside CI

The runs below take too long for CI. Each writes a committed report under doc/reports, which names the commit and date of its run.

| target | run | report |
|---|---|---|
| make pattern16 | the pattern bench on the extracted cm10t_array16 at every corner | doc/reports/pattern16.rst |
| make confirm-full | `cutmargin confirm` of both cells at every corner, with 200 mismatch samples at tt and at the corners of each mismatch target | doc/reports/confirm.rst |
| make crossings | the shortest bench of each block at every corner of signoff/cm10t_crossings.toml | doc/reports/crossings.rst |
| make yield | 1,000-sample yields of RSNM and WTI and a 200-sample yield of DRV | doc/reports/yield.rst |
| make yield-is | importance sampling of RSNM and WTI at their worst corners, with its check against plain Monte Carlo | doc/reports/yield.rst, section 6 |
| make characterise-all | `cutmargin characterise` of both cells | none, the table stays in build/characterise |
| none | the read current and leakage of both cells, their hand checks by `python3 tools/hand_checks.py`, and the read current of the previous sizes | doc/reports/read_leak.rst |
| make benchmark | 200 mismatch samples of RSNM at sf_hot run one process a sample, batched in sessions and in banks | doc/reports/banks.rst |
