# Mesta

Mesta is a second-order Gm-C bandpass delta-sigma modulator for a 25 MHz IF on IHP SG13G2 at 1.2 V. It is clocked at fs = 100 MHz, so the centre frequency is fs/4, and it delivers a one-bit stream whose quantisation noise is shaped away from a 200 kHz band around 25 MHz. The loop follows the second-order bandpass column of Table I in Shoaie and Snelgrove, "Design and Implementation of a Tunable 40 MHz-70 MHz Gm-C Bandpass Delta-Sigma Modulator" (Section II), with NTF(z) = 1 + z^-2, and its filter is the five-transconductor biquad of Section IV built fully differential.

The modulator is drawn from compact Python layout primitives (`mesta/layout`), which write Magic Tcl, one cell per file. Every device comes from Magic's generators for the kit or is painted directly. Schematics are xschem, benches are ngspice decks, and the sizes come from hand equations in `mesta/sizing.py` with a gm/Id table built from the kit models.

## The transconductor

`gm_cell` is the fully differential transconductor that every integrator of the loop filter is made of. It is a folded cascode with an NMOS input pair, split tails and an rppd resistor between the two sources for a linear range of +/-0.3 V differential. A small MIM capacitor across the degeneration resistor offsets part of the phase lag of the folding nodes at 25 MHz. PMOS and NMOS cascodes give the output resistance for the resonator's intrinsic Q. Their gate voltages come from the bias current itself: it flows through an rppd bar into the NMOS mirror diode, so the sinks' drains sit at I times R above ground, and a second bar under the PMOS diode sets the PMOS cascode gate the same way. The common-mode feedback senses the outputs on the gates of two NMOS pairs, so it does not load them differentially, and the sense current is mirrored at a quarter into the control node, which keeps its loop at about 72 degrees of phase margin with the floating integrating capacitor.

| port | direction | description |
|---|---|---|
| `inp`, `inn` | input | differential input, common mode 0.6 V |
| `outp`, `outn` | output | differential output current; positive for inp > inn |
| `vcm` | input | common-mode reference of the outputs, 0.6 V |
| `ibias` | input | 10 uA bias current; the cascode bias depends on it, so it must hold within about 2% at the hot corners |
| `vdd`, `vss` | supply | 1.2 V and ground |

The cell's figures are measured on the extracted netlist (R and C) at the five corners by three benches, `gm` (`benches/gm.sp`), `gm_int` (a free integrator driving the biquad's node load) and `gm_cm` (the common-mode loop with the floating MIM and 30 fF per side), and by the `symmetry` command, which sums the extracted capacitance of each differential net pair. The benches feed the cell a fixed 10 uA bias current. The figures below were read from the bench logs of `signoff run signoff/bpdsm.toml` in the work tree at commit 70496ed.

| figure | tt | ff_cold | ff_hot | ss_cold | ss_hot | row |
|---|---|---|---|---|---|---|
| Gm (uS) | 77.74 | 82.02 | 72.35 | 80.63 | 71.52 | 77.0 to 80.1 at tt, 59.0 to 101.9 everywhere |
| largest incremental Gm deviation over +/-0.3 V (%) | 5.78 | 7.12 | 3.48 | 4.18 | 3.94 | at most 10 |
| output conductance at balance / at swing (uS) | 1.014 / 1.089 | 0.987 / 1.063 | 1.083 / 1.232 | 0.962 / 1.026 | 1.100 / 1.209 | |
| intrinsic Q, Gm / 3 g_out, at balance | 25.6 | 27.7 | 22.3 | 27.9 | 21.7 | at least 18 at tt |
| intrinsic Q with the outputs at +/-0.15 V per side | 23.8 | 25.7 | 19.6 | 26.2 | 19.7 | at least 18 |
| Gm phase at 25 MHz (degrees) | +1.20 | +1.35 | +0.71 | +1.71 | +0.93 | |
| free-integrator excess phase at 25 MHz (degrees) | 2.19 | 2.42 | 1.68 | 2.70 | 1.87 | |
| free-integrator loss, tan of the excess phase (%) | 3.82 | 4.22 | 2.93 | 4.72 | 3.26 | 0.288 to 1.868 from the sizing code, not met and not yet a row |
| common-mode phase margin (degrees) | 72.4 | 71.1 | 73.6 | 72.7 | 74.0 | at least 60 |
| output common mode (V) | 0.579 | 0.579 | 0.587 | 0.575 | 0.581 | 0.55 to 0.65 |
| supply current with the bias (uA) | 200.2 | 198.3 | 231.3 | 174.1 | 208.0 | at most 280 |

| pair | extracted capacitance (fF) | imbalance (%) | row |
|---|---|---|---|
| outp / outn | 25.46 / 26.00 | 2.11 | at most 3 |
| inp / inn | 9.04 / 8.94 | 1.08 | at most 3 |
| f1 / f2 | 63.15 / 62.91 | 0.38 | at most 3 |
| g1 / g2 | 30.04 / 29.45 | 1.96 | at most 3 |
| s1 / s2 | 38.46 / 37.44 | 2.70 | at most 3 |

Two figures of the repairs are not met, and neither is a row yet, because the locked pending list admits no new row. The free integrator's loss is 2.9 to 4.7% on the extracted cell against the band of 0.288 to 1.868% that the sizing code derives for Q of at least 30 with the Q cell at half the tt loss. The schematic reads 0.33 to 1.78%, so the extraction adds about 2.8% of loss (1.6 degrees of lead) at every corner, and the spread over the corners (1.8%) is wider than the band (1.58%). The layout is 37.45 um by 58.90 um (2206 um2 as signoff measures it) against 1200 um2, because the rows and folded resistors of the repaired circuit (401 um2 of gates, 117 um of rppd) take about 1400 um2 before any packing. The `floating_nodes` row stands open as a fault of the extraction: Magic gives the body of every rppd segment a node of its own, and the own check of the drawn layout finds no floating metal.

You print the headroom of every device with `python3 -m mesta.headroom`, which runs the schematic netlist at the five corners at balance and with the outputs held at +/-0.15 V per side and fails below 50 mV. At commit 70496ed the smallest margin on the schematic is 53.6 mV (XMC1 at ff_hot, outputs at -0.15/+0.15 V). `python3 -m mesta.cm_loop` compares the `gm_cm` bench with a loop gain taken by voltage and current injection on the schematic, which reads 3.5 to 4 degrees more. The hand sizing is printed by `python3 -m mesta.sizing gm_cell`. Its calibrations are checked by `tests/test_sizing.py` against the committed extracted figures in `data/gm_cell_extracted_tt.csv`, which you make again with the command in its first lines after any change to the layout of `gm_cell`.

## Loop design in z and s

The loop is designed in z and mapped to s by the pulse-invariant transform of Shoaie and Snelgrove (Section II). `mesta/loop/transform.py` maps a discrete loop H(z) to the continuous filter H(s) for NRZ, RZ and HZ DAC pulses and for any rectangular pulse within the clock period, with single and repeated poles. The clock period is normalised to T = 1. Every result is checked by sampling its pulse response at t = nT against h(n) of H(z) for n up to 64, to 1e-9. `mesta/loop/biquad.py` holds the node equations of the biquad with the sign convention of the transconductor table, and its tests show that the NRZ-sampled response at W is 0, 1, 0, -1 and that the damping changes sign where gQ reaches g1 + g2.

`mesta/loop/modulator.py` is the behavioural modulator: the discrete loop, the biquad integrated exactly between clock edges (its bitstream equals the discrete loop's over 4096 samples), and a general rational H(s) loop. It takes finite Q, detune, excess loop delay, DAC imbalance, noise at X and W and a transconductor's large-signal curve from a table. It stops a run and flags it as `stalled` or `overloaded` after 256 clocks, as the `mod` bench will. `mesta/measure/spectrum.py` takes the 2048-point coherent FFT, the in-band SNR (bins 510 to 514, tone at bin 513) and the best of several levels.

Three generated pages record what the module found. You regenerate all three with `make loop-docs`.

| page | generator | content |
|---|---|---|
| `doc/loop/printed_coefficients.md` | `python3 -m mesta.loop.printed` | every printed coefficient of the paper against the recomputed one, with the disagreements; the signal gain at f0, pi/(2 sqrt 2) |
| `doc/loop/paper_snr.md` | `python3 -m mesta.loop.paper_snr` | the paper's SNRs of Section II against the behavioural modulator |
| `doc/loop/snr_statistics.md` | `python3 -m mesta.loop.snr_statistics` | the spread of one SNR reading, of the best of three levels and of fitted SNR-against-level curves |

Two results of the statistics page bear on the `mod` bench that is still to be written. With a rectangular window, leakage of the shaped out-of-band noise sets an in-band floor that caps the reading near 46 to 50 dB as soon as the loop carries noise. At -40 dBFS a loop with Q of 15 to 100 can settle into a pattern with no power in band, held at one level or alternating every clock, so a toggle count alone does not show that the tone passes.

## Running it

You need the tools listed below and the kit, and `PDK_ROOT` must name the folder that holds `ihp-sg13g2` (on the project's machines, `export PDK_ROOT=/opt/pdk`). Every command that needs the kit fails with a message when `PDK_ROOT` is unset or holds no `ihp-sg13g2`. With that set, two commands do everything on a fresh machine:

| command | what it does |
|---|---|
| `make` | builds every layout and netlist from source and runs `signoff run signoff/bpdsm.toml` |
| `make test` | runs the unit tests (`python3 -m pytest`) |

The first of them creates a virtual environment in `build/venv` and installs the packages of `requirements.txt` into it (`make install`). It sees the system site packages, so the KLayout module of the image stays importable. The environment is made again only when `requirements.txt` changes or after `make clean`. Make puts `build/venv/bin` first on `PATH`, so the bench commands that the sign-off runs with `python3` use it too.

`.ci/run` checks that the machine's tools and the kit are there, runs both commands with an empty temporary `HOME` and prints `signoff/pending`. It takes `PDK_ROOT` from its environment and stops when it is unset. Other targets are `make loop-docs` (regenerates the pages of the loop module), `make gmid` (rebuilds the committed gm/Id table `data/gmid_sg13_lv.csv` with ngspice), `make sizes` (writes the sizes of `mesta/sizing.py` into the xschem schematics, which carry a note saying so) and `make check-sizes`.

The two studies of the second review run from the project's root with `python3 benches/studies/idle_lock.py` and `python3 -m benches.studies.run_deck benches/studies/constant_gm_tempco.sp`, which writes into `build/studies/` and sets the kit's ngspice start-up whatever `PDK` your shell holds.

## Sign-off

The project needs the `signoff` command of its machine, which judges DRC, LVS, extraction and the specification rows at every corner. Its last line is the verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which holds every row, cell and fault of the specification that is not built or not met yet. The specification table is the locked file `signoff/bpdsm.limits.toml`, which is never edited.

## Tools

| tool | version |
|---|---|
| IHP SG13G2 open PDK | 0.3.0, under `$PDK_ROOT/ihp-sg13g2` |
| ngspice | 45 |
| Magic | 8.3.629 |
| Netgen | 1.5.321 |
| KLayout | 0.30.8 (Python module 0.30.12) |
| xschem | 3.4.7 |
| signoff | 1.6c |
| Python | 3.11, with numpy 2.4.6, scipy 1.17.1, sympy 1.14.0, pytest 9.2.0, jinja2 3.1.6, matplotlib 3.11.2 |

Every Python package of `requirements.txt` is served by the package registry, so no substitute is used.

## Repository

| path | content |
|---|---|
| `mesta/sizing.py` | hand equations |
| `mesta/gmid.py` | gm/Id table generator and lookup |
| `mesta/loop` | pulse-invariant transform, biquad node equations, behavioural modulator, generators of the loop pages |
| `mesta/measure` | coherent FFT and SNR, capacitance symmetry of extracted netlists |
| `mesta/headroom.py`, `mesta/cm_loop.py`, `mesta/spice.py` | headroom table, common-mode loop gain on the schematic, shared ngspice runner |
| `mesta/layout` | Tcl writer, primitives, cell floorplans, router, own layout checks (floating metal, lone cuts, shorts), Magic runner |
| `mesta/netlist` | schematics of the primitive test cells, written from their parameters |
| `mesta/schematic.py` | sizes into xschem, netlisting |
| `xschem/` | schematics and symbols |
| `benches/` | ngspice testbenches |
| `signoff/` | configuration, locked limits, pending list |
| `tests/` | unit tests, with own inputs in `tests/cases` |
| `doc/` | design review, CI budget, loop pages (`doc/loop`, generated) |
