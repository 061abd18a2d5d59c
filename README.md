# CochargeSizer

CochargeSizer sizes nano-amp in-pixel analog blocks on IHP SG13G2. It renders one file of device sizes into a transistor netlist and a KLayout layout, simulates its own testbenches in batch ngspice over the corners of a locked specification, and hands the result to the sign-off. Its first block is `pixel_fe`, a MOSS-style pixel front-end of 30 nA: source follower, pMOS level shifter into a diode-loaded mirror, common-source stage with folded cascode, a drawn feedback capacitance of 0.11 fF, a 10 pA reset loop and a current discriminator.

## Set-up

The machine provides ngspice, KLayout, Magic, Netgen, the IHP SG13G2 kit under `$PDK_ROOT` and the `signoff` command. The project builds only on ihp-sg13g2: a `PDK` that names another kit (a login shell may set one) is refused by make and by every module in one line, so set `PDK=ihp-sg13g2` or leave it unset.

| Command | What it does |
|---|---|
| `bash .ci/run` | the main job: makes a virtual environment, runs the tests, builds the netlist and the layout from source and runs `signoff run signoff/pixel_fe.toml` |
| `python3 -m venv .venv && .venv/bin/pip install -e ".[test]" && make check PYTHON=.venv/bin/python` | the tests alone |

`make netlist` writes `build/netlist/pixel_fe.spice` (the LVS schematic) and `build/netlist/pixel_fe_prelayout.spice` (the same with Cf and the wiring estimate) from `design/pixel_fe/sizes.toml`, and `make gds` draws `build/gds/pixel_fe.gds` from the same file. The sizes file is checked whole before anything is written, with Cf's drawn length held within 2 % of `cf_ff` by Magic's sidewall rule, and every netlist, table and GDS is renamed into place only once it is complete, so a failed step leaves the previous output as it was. `make signoff` runs the sign-off on both. `make study` reruns the study of the n2 node and rewrites its table in `study/n2_stage.rst`. `make scurve TRIALS=200 CORNERS="tt ff_hot" WORKERS=8` runs the long S-curve, 200 trials a charge, on the extracted netlist of the last sign-off run, with up to WORKERS ngspice runs at once, and draws the curves into `runs/scurve/scurves.svg`.

## Sign-off

The project needs the machine's `signoff` command, which runs the kit's DRC and LVS, extracts the layout and simulates the benches in `benches/pixel_fe/` on the extracted netlist at every corner of `signoff/pixel_fe.limits.toml`. The last line of its output is the verdict, and only SIGNOFF PASS is signed off. Items that are not met yet are listed, each with its reason, in `signoff/pending`, which CI prints.

## Layout of the repository

| Path | Contents |
|---|---|
| `src/cochargesizer/` | kit access, netlist rendering, figure parsing, the Cf check on the extracted netlist (`coupling`), the hand model of the levels (`handmodel`), the area estimate (`area`), the batch ngspice runner (`runner`) |
| `design/pixel_fe/` | `sizes.toml` and the netlist template |
| `layout/` | the KLayout Python generator |
| `benches/pixel_fe/` | ngspice testbenches (quiescent, equilibrium, gain, hit window, loop, threshold and threshold at twice the hit window, hit delay, response, recovery, spurious current), the threshold search that three of them include, and the bias stub |
| `study/` | the study of the n2 node and its generated table |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `tests/` | pytest tests and their inputs in `tests/cases/` |
| `doc/` | design notes, the review table and the CI budget |
