# Mesta

Mesta is a second-order Gm-C bandpass delta-sigma modulator for a 25 MHz IF on IHP SG13G2 at 1.2 V. It is clocked at fs = 100 MHz, so the centre frequency is fs/4, and it delivers a one-bit stream whose quantisation noise is shaped away from a 200 kHz band around 25 MHz. The loop follows the second-order bandpass column of Table I in Shoaie and Snelgrove, "Design and Implementation of a Tunable 40 MHz-70 MHz Gm-C Bandpass Delta-Sigma Modulator" (Section II), with NTF(z) = 1 + z^-2, and its filter is the five-transconductor biquad of Section IV built fully differential.

The modulator is drawn from compact Python layout primitives (`mesta/layout`), which write Magic Tcl, one cell per file. Every device comes from Magic's generators for the kit or is painted directly. Schematics are xschem, benches are ngspice decks, and the sizes come from hand equations in `mesta/sizing.py` with a gm/Id table built from the kit models.

## Layout primitives

Each primitive is a Python function that returns a drawn cell with named terminals, and each has three test cells of its own parameters that are signed off for DRC and LVS. The schematic of a test cell is written from its parameters by code apart from the code that places the devices (`mesta/netlist/primitives.py`).

| primitive | what it draws | test cells |
|---|---|---|
| `diffpair_cc` | a differential pair in one row, ABBA or ABBABAAB, with dummies at every diffusion break | `diffpair_cc_a` to `_c` |
| `mirror_ratio` | interdigitated reference and outputs of a mirror, symmetric for any unit counts | `mirror_ratio_a` to `_c` |
| `guard_ring` | a substrate or n-well ring around a device | `guard_ring_a` to `_c` |
| `via_strap` | a via stack strap between two metals | `via_strap_a` to `_c` |
| `mim_array_cc` | cap_cmim units of one or two floating capacitors in a common-centroid grid, half of each capacitor's units with the top plate on each side, in a ring of dummy units tied to `vss` | `mim_array_cc_a` to `_c` |

The dummy units of `mim_array_cc` have both plates on `vss`, so LVS drops them from both sides and only the layout tests check the ring. The array has no substrate tie of its own, and each unit keeps its own top plate, so a 5 um unit sits on a pitch of 9.96 um by 8.62 um.

## The transconductor

`gm_cell` is the fully differential transconductor that every integrator of the loop filter is made of. It is a folded cascode with an NMOS input pair, split tails and an rppd resistor between the two sources for a linear range of +/-0.3 V differential. A small MIM capacitor across the degeneration resistor adds lead at 25 MHz. It is sized where the spread of the integrator loss over the corners is smallest, and the wiring of the drawn cell adds about as much lead again. PMOS and NMOS cascodes give the output resistance for the resonator's intrinsic Q. Their gate voltages come from the bias current itself: it flows through an rppd bar into the NMOS mirror diode, so the sinks' drains sit at I times R above ground, and a second bar under the PMOS diode sets the PMOS cascode gate the same way. The common-mode feedback senses the outputs on the gates of two NMOS pairs, so it does not load them differentially, and the sense current is mirrored at a quarter into the control node, which keeps its loop at 80 degrees of phase margin or more with the floating integrating capacitor.

| port | direction | description |
|---|---|---|
| `inp`, `inn` | input | differential input, common mode 0.6 V |
| `outp`, `outn` | output | differential output current; positive for inp > inn |
| `vcm` | input | common-mode reference of the outputs, 0.6 V |
| `ibias` | input | 10 uA bias current; the cascode bias depends on it, so it must hold within about 3% at the hot corners |
| `vdd`, `vss` | supply | 1.2 V and ground |

The cell's figures are measured on the extracted netlist (R and C) at the five corners by three benches, `gm` (`benches/gm.sp`), `gm_int` (a free integrator driving the biquad's node load) and `gm_cm` (the common-mode loop with the floating MIM and 30 fF per side), and by the `symmetry` command, which sums the extracted capacitance of each differential net pair. The benches feed the cell a fixed 10 uA bias current. The figures below were read from the bench logs of `signoff run signoff/bpdsm.toml` in the work tree at commit 1fee887.

| figure | tt | ff_cold | ff_hot | ss_cold | ss_hot | row |
|---|---|---|---|---|---|---|
| Gm (uS) | 77.59 | 81.90 | 72.21 | 80.51 | 71.37 | 77.0 to 80.1 at tt, 59.0 to 101.9 everywhere |
| largest incremental Gm deviation over +/-0.3 V (%) | 6.17 | 7.73 | 3.65 | 5.29 | 4.15 | at most 10 |
| output conductance at balance / at swing (uS) | 1.029 / 1.112 | 0.999 / 1.080 | 1.104 / 1.278 | 0.974 / 1.043 | 1.118 / 1.244 | |
| intrinsic Q, Gm / 3 g_out, at balance | 25.1 | 27.3 | 21.8 | 27.5 | 21.3 | at least 18 at tt |
| intrinsic Q with the outputs at +/-0.15 V per side | 23.3 | 25.3 | 18.8 | 25.7 | 19.1 | at least 18 |
| Gm phase at 25 MHz (degrees) | +0.84 | +1.02 | +0.51 | +1.19 | +0.57 | |
| free-integrator excess phase at 25 MHz (degrees) | 1.81 | 2.06 | 1.48 | 2.14 | 1.50 | |
| free-integrator loss, tan of the excess phase (%) | 3.16 | 3.60 | 2.59 | 3.73 | 2.62 | 2.489 to 3.868, the band of the sizing code |
| common-mode phase margin (degrees) | 83.4 | 79.8 | 85.2 | 83.3 | 85.8 | at least 60 |
| output common mode (V) | 0.576 | 0.576 | 0.582 | 0.572 | 0.577 | 0.55 to 0.65 |
| supply current with the bias (uA) | 198.4 | 196.3 | 229.3 | 172.5 | 206.3 | at most 280 |

| pair | extracted capacitance (fF) | imbalance (%) | row |
|---|---|---|---|
| outp / outn | 29.90 / 30.46 | 1.85 | at most 3 |
| inp / inn | 9.85 / 9.74 | 1.11 | at most 3 |
| f1 / f2 | 46.39 / 45.73 | 1.43 | at most 3 |
| g1 / g2 | 19.50 / 18.99 | 2.66 | at most 3 |
| s1 / s2 | 41.45 / 41.55 | 0.25 | at most 3 |

The band of the integrator loss is the one that `python3 -m mesta.sizing gm_cell` prints for a Q of at least 30 at every corner with positive damping, when the Q cell of the loop filter is set to 0.75 of the node loss at tt and may be 10% high. It is anchored to the loss that the extracted cell has at tt, and the loss falls inside it at every corner with about 0.1% to spare at ff_hot and ss_cold. One figure of the repairs is not met: the layout is 29.65 um by 71.47 um (2119 um2 as signoff measures it) against 1200 um2. The row `gm_cell_area` prints it as a stretch row, because the locked pending list admits no new row. The rows and folded resistors (336 um2 of gates, 110 um of rppd) come to that with their dummies, contact strips, rings and routing, and narrower devices would cost the 50 mV margins at 125 C. The `floating_nodes` row stands open as a fault of the extraction: Magic gives the body of every rppd segment a node of its own, and the own check of the drawn layout finds no floating metal.

You print the headroom of every device with `python3 -m mesta.headroom`, which runs the schematic netlist at the five corners at balance and with the outputs held at +/-0.15 V per side and fails below 50 mV. At commit 1fee887 the smallest margin on the schematic is 51.8 mV (XMC1 at ff_hot, outputs at -0.15/+0.15 V). `python3 -m benches.studies.cascode_window` drives the cascodes' gates from ideal sources and prints the gate windows that keep those margins at 8.5, 10 and 11.5 uA of bias beside the voltages that the cell's own bias gives. At 125 C the windows are only 5 to 59 mV wide, which is why the bias current must be held close to 10 uA there (design review, rows V3 and V4). `python3 -m benches.studies.gm_trim_options` compares two ways of trimming the Gm with a 4-bit code, switched degeneration and output current steering, on the schematic netlist. At tt, ff_cold and ss_hot it prints the Gm, the largest incremental Gm deviation over +/-0.3 V, the Gm phase and the free-integrator loss at 25 MHz for codes 0 to 15. It also prints the code that brings f0 nearest to 25 MHz with the MIM at 0.9, 1 and 1.1 times its value, and the devices that each trim adds. `python3 -m mesta.cm_loop` compares the `gm_cm` bench with a loop gain taken by voltage and current injection on the schematic. The hand sizing is printed by `python3 -m mesta.sizing gm_cell`. Its calibrations are checked by `tests/test_sizing.py` against the extracted figures in `data/gm_cell_extracted_tt.csv`, which `python3 -m mesta.extracted` writes again after a `signoff run`. Run it after any change to the layout of `gm_cell`.

## The bias cell

`bias` gives the loop filter its six 10 uA bias currents and the 0.6 V common-mode reference. Its core is a constant-gm reference in weak inversion with a ratio K = 8 between the NMOS pair (XM1 and XM2, 40 and 320 um at L = 2 um) and an rsil resistor of 507.9 um in 20 folded segments. The current of such a core is about UT ln K / R, which rises as absolute temperature, and rsil rises at +3100 ppm/K, so the two nearly cancel. A cascode diode and follower (XM3, XM4) hold the drain of XM2 well above its source at 125 C, where the gate of XM1 is only about 0.13 V. The PMOS mirror (XM5, XM6 and the outputs XMO1 to XMO6, 20 by 3 um) is cascoded, and the cascodes take their gate from an rppd bar under the mirror's diode branch, so every mirror device sees the same source-drain voltage. A weak PMOS pull-up, a sense device and an injector (XS1 to XS3) start the core and turn off once it runs. Two equal rppd bars divide the supply for `vcm` at 5 uA.

| port | direction | description |
|---|---|---|
| `ib1` to `ib5` | output | 10 uA sourced into the `ibias` inputs of gmx, gmf, gmb0, gmb1 and gmQ |
| `ib6` | output | 10 uA for the DAC |
| `vcm` | output | 0.6 V, half the supply, for the CMFB gates only |
| `vdd`, `vss` | supply | 1.2 V and ground |

The sizing is printed by `python3 -m mesta.sizing bias`. It gives the hand current, its temperature slope and the hand sigma of one output from the Pelgrom coefficients of the kit's mismatch models (3.9 mV um and 0.5 % um for the NMOS, 2.2 mV um and 0.33 % um for the PMOS). The budget is 1 % per output, with the core's share and the output mirror's own share added. The resistor is sized so that the hot corners land on 10 uA on the extracted cell, so tt and the cold corners sit 4 to 8 % lower, well inside the 10 % that gm_cell was designed for (design review, row B3). The folds of the rsil and the wiring of the drawn cell add about 740 ohm to the straight bar of the schematic, so the schematic runs about 10 % higher than the extracted cell.

The `bias` bench (`benches/bias.sp`) loads each output with the input of a gm_cell, its rppd bar XRN over its NMOS diode XMB, and prints the six currents, their least and greatest, `vcm` and the supply current. The `bias_swing` bench (`benches/bias_swing.sp`) holds the six outputs at 0.5 V and then at 0.85 V and prints the largest change of an output current. The figures below are from `signoff sim signoff/bpdsm.toml bias` on the extracted netlist (R and C) of the cell drawn at about the height of a transconductor, at commit 3575e6d with the wider shelves of this section. The output change is from the first layout of the cell, at commit cf6fa8f with the cell's changes.

| figure | tt | ff_cold | ff_hot | ss_cold | ss_hot | row |
|---|---|---|---|---|---|---|
| least output current (uA) | 9.593 | 9.331 | 10.134 | 9.248 | 9.974 | at least 9.7 hot, 9.0 everywhere |
| greatest output current (uA) | 9.614 | 9.354 | 10.154 | 9.271 | 9.992 | at most 10.3 hot, 11.0 everywhere |
| `vcm` (V) | 0.59989 | 0.59989 | 0.59988 | 0.59989 | 0.59988 | 0.57 to 0.63 |
| load voltage at `ib1` (V) | 0.507 | 0.491 | 0.424 | 0.578 | 0.509 | |
| supply current (uA) | 83.9 | 82.6 | 88.0 | 81.3 | 86.2 | at most 100 |
| output change from 0.5 to 0.85 V (%) | 0.14 | 0.11 | 0.33 | 0.11 | 0.36 | at most 1, stretch |

Over 40 seeded mismatch samples at tt (rows `bias_ib1_mismatch` to `bias_ib6_mismatch`, sigma over mean of at most 1 %) the six outputs read 0.62 to 0.75 % on the extracted cell, against 0.66 % by hand.

Note that the R and C extraction of the same layout does not give the same netlist every time, and the rsil chain of the core then reads slightly differently. Over six extractions ss_cold read 9.217 or 9.297 uA, and one extraction in six read 1.59 % instead of 0.36 % on the `bias_swing` bench at ss_hot. In that netlist two rsil segments of the chain dropped 3.39 and 6.41 mV at one current, against 4.39 mV for the other eighteen. The C-only extraction reads 0.37 % and the schematic 0.43 %, so `bias_swing` is a stretch row until the cause is found.

The cell is 66.96 by 68.70 um (4600 um2), most of it the pair (720 um2 of gates), the PMOS mirror and the 466 um of rppd in the divider. Its floorplan tries shelves up to 100 um wide, where the transconductor's stop at 46 um, and the smallest that routes is about as tall as a transconductor, so it stands in a row of the loop filter. `tests/test_bias.py` checks the sizing's refusals, the bench's reading of its figures, and the hand current, temperature rise and sigma against runs of the schematic. `tests/test_bias_layout.py` checks the drawn cell against its sizing table, its rings, dummies, ports, floating metal and shorts.

The floorplan is the one of `gm_cell` (`mesta/layout/blocks/gm_cell.py`), which takes the nets of any block, here with no differential pairs. The rsil comes from Magic's generator (`generated_rsil`), which draws its EXTBlock itself, so the build adds EXTBlock over the rppd bodies only.

## The Q cell

`gm_q` is the Q cell of the loop filter. It connects W to W with the + sign, so it is a negative differential conductance gQ that cancels most of the node losses, and a 3-bit code sets gQ in equal steps. An NMOS pair in deep weak inversion on split 5 uA tails, with 134 kohm of rppd between its sources, drives two PMOS diodes. Each diode is mirrored onto its output by a fixed base of 13 units and by slices of 2, 4 and 8 units, so the code adds two units of 27 per step. A slice that the code leaves out keeps its current: its gate is switched from its side's diode to a replica diode at the same current density, so it carries the same DC current without signal, and the DC current at each output changes little with the code. The outputs return their current through NMOS sinks cascoded from an rppd bar under the bias diode, as in `gm_cell`. The slices and the pair share the degeneration, so every code has the same linear range and the same tracking of Gm over the corners.

| port | direction | description |
|---|---|---|
| `inp`, `inn` | input | W, common mode 0.6 V |
| `outp`, `outn` | output | W again (outp = wp, outn = wn in the biquad); the current is pushed into outp for inp > inn |
| `ibias` | input | 10 uA bias current, into the rppd bar and NMOS diode; the pin sits at 0.46 to 0.64 V |
| `qtrim0` to `qtrim2` | input | Q trim code, qtrim0 the least significant bit, CMOS levels |
| `vdd`, `vss` | supply | 1.2 V and ground |

The figures below are from the `gm_q` bench (`python3 -m mesta.measure.gm_q_bench`) on the extracted cell (R and C) at the five corners, read from the logs of `signoff run signoff/bpdsm.toml` in the work tree at commit cf6fa8f with the Q cell's changes. The bench holds the outputs at the inputs' voltages, so gQ is what the cell adds at W, net of its own output conductance. It feeds the cell a fixed 10 uA bias current. The share of Gm is taken against the Gm of `gm_cell` at the same corner (table of the transconductor).

| figure | tt | ff_cold | ff_hot | ss_cold | ss_hot | row |
|---|---|---|---|---|---|---|
| gQ at code 0, at balance (uS / % of Gm) | 3.304 / 4.26 | 3.491 / 4.26 | 3.137 / 4.34 | 3.399 / 4.22 | 3.063 / 4.29 | |
| gQ at code 7, at balance (uS / % of Gm) | 7.157 / 9.22 | 7.598 / 9.28 | 6.777 / 9.39 | 7.396 / 9.19 | 6.619 / 9.27 | |
| step per code, least to largest (uS) | 0.550 to 0.551 | 0.586 to 0.587 | 0.520 | 0.571 | 0.508 | 0.47 to 0.63 |
| real part of gQ at 25 MHz, code 0 and 7 (% of Gm) | 5.40 / 11.05 | 5.24 / 10.97 | 5.56 / 11.16 | 5.32 / 11.07 | 5.64 / 11.21 | |
| largest incremental gQ deviation over +/-0.3 V, worst code (%) | 3.51 | 3.56 | 2.74 | 4.65 | 3.27 | at most 10 |
| output conductance at code 0 (uS) | 0.283 | 0.334 | 0.255 | 0.315 | 0.247 | |
| input / output capacitance per side (fF) | 80.2 / 54.0 | 79.5 / 53.4 | 82.1 / 53.3 | 78.6 / 55.6 | 81.5 / 54.5 | |
| DC current pushed into each side of W, code 0 to code 7 (uA) | 0.36 to 0.61 | 0.43 to 0.69 | 0.60 to 1.01 | 0.16 to 0.25 | 0.36 to 0.64 | -2 to 2, the largest |
| supply current with the bias (uA) | 32.0 | 32.2 | 35.2 | 29.4 | 32.5 | at most 36 |

The real part of gQ at 25 MHz is 20 to 30 % above its value at balance on the extracted cell, against 4 % below it on the schematic, because the capacitance of the source nodes and their wiring bypasses part of the 134 kohm. At 25 MHz, where the Q trim is to be searched after the f0 code, code 0 stays below the least node loss of the corners and code 7 above the largest (2 lambda by hand, the free-integrator loss of the transconductor's table with 0.7 % for the feed-in cell: 6.6 % at ff_hot, 8.9 % at ss_cold), and each step is 0.67 to 0.84 % of Gm. The input capacitance is mostly the pair's gate to the substrate. The pair's gate sits at 0.45 V with 0.15 V per side, and at ss_cold only a gate-source voltage near 0.3 V leaves its tail 50 mV, which takes 56 um of gate in weak inversion. The supply current exceeds its aim of 30 uA at four corners. The replica takes 1.7 uA, and the tails' drains sit above their diode's, which raises their current most at 125 C. The layout is 102.4 um by 48.9 um (5011 um2).

You print the headroom of every biased device with `python3 -m mesta.measure.gm_q_bench --headroom --corner CORNER`, which runs the schematic netlist at balance and with +/-0.15 V per side on the joined inputs and outputs and fails below 50 mV. The slice switches and the trim inverters are not judged, as they carry no bias current. On the schematic in the same work tree the smallest margin is 56.9 mV (XMK1 at ff_hot, W at -0.15/+0.15 V). `--widths 2` doubles every device width of the cell first, as the planted fault `q_cell_doubled` will. On the schematic that gives gQ at code 0 of 7.9 to 8.1 % of Gm at balance at every corner, above the node loss at tt, ff_hot and ss_hot but short of the 9.5 % that would exceed it at every corner. On the extracted netlist with its widths doubled and its wiring kept, the real part at 25 MHz reads 8.7 % at tt and ff_hot. The hand sizing is printed by `python3 -m mesta.sizing gm_q`, and `tests/test_gm_q_sizing.py` compares its gQ, output conductance, input capacitance and supply current with the bench on the schematic at tt. The layout reuses the floorplanner and router of `gm_cell` with the Q cell's net tables (`mesta/layout/blocks/gm_q.py`). The slices, their switches and the inverters are joined into wider blocks there, so that the router finds room for their columns.

## The feed-in transconductor

`gm_feed` is the feed-in cell of the loop filter (gmb0 and gmb1). It is the circuit of `gm_cell` at half its Gm, 39.27 uS, drawn by the same generator from the table that `python3 -m mesta.sizing gm_feed` prints. Its tail carries 30 uA and its sinks 20 uA per side, so it has about half the currents and output conductance of `gm_cell`. The top sources are drawn in 5 uA units (seven per side), so that they carry exactly the tail and sink current less the 15 uA of the common-mode diodes. Because the outputs then settle about 6 mV lower than those of `gm_cell` at 125 C, XRN is 40.5 um instead of 41 um, which splits the saturation window between XMK and XMN again. The ports are those of `gm_cell`.

| port | direction | description |
|---|---|---|
| `inp`, `inn` | input | differential input, common mode 0.6 V, full scale +/-0.158 V (V_FS = 0.3 V/1.9) |
| `outp`, `outn` | output | differential output current; positive for inp > inn |
| `vcm` | input | common-mode reference of the outputs, 0.6 V |
| `ibias` | input | 10 uA bias current |
| `vdd`, `vss` | supply | 1.2 V and ground |

The figures were measured on the extracted cell (R and C) with a fixed 10 uA bias by the `gm_feed` bench (`benches/gm_feed.sp`, the `gm` bench with the linearity taken over the full scale) and the `symmetry_feed` command, with `signoff sim signoff/bpdsm.toml gm_feed symmetry_feed` in the work tree at commit cf6fa8f with the changes that add the cell.

| figure | tt | ff_cold | ff_hot | ss_cold | ss_hot | row |
|---|---|---|---|---|---|---|
| Gm (uS) | 40.41 | 42.57 | 37.53 | 41.91 | 37.26 | 37.3 to 41.2 at tt |
| Gm over that of `gm_cell` | 0.521 | 0.520 | 0.520 | 0.521 | 0.522 | |
| largest incremental Gm deviation over +/-0.158 V (%) | 1.83 | 2.32 | 1.06 | 2.26 | 1.17 | at most 10 |
| output conductance at balance / at swing (uS) | 0.498 / 0.551 | 0.479 / 0.531 | 0.541 / 0.639 | 0.465 / 0.509 | 0.546 / 0.619 | |
| output conductance at balance over the integrators' Gm of 78.54 uS (%) | 0.63 | 0.61 | 0.69 | 0.59 | 0.70 | |
| Gm phase at 25 MHz (degrees) | +1.65 | +1.88 | +1.29 | +2.09 | +1.33 | |
| output common mode (V) | 0.571 | 0.574 | 0.571 | 0.571 | 0.567 | 0.55 to 0.65 |
| supply current with the bias (uA) | 121.4 | 120.6 | 139.9 | 105.8 | 125.8 | at most 160 |

| pair | imbalance (%) | row |
|---|---|---|
| outp / outn | 0.33 | at most 3 |
| inp / inn | 0.73 | at most 3 |
| f1 / f2 | 0.87 | at most 3 |
| g1 / g2 | 2.23 | at most 3 |
| s1 / s2 | 1.87 | at most 3 |

The Gm of `gm_feed` follows that of `gm_cell` within 0.2 % over the corners, so the signal gain of the loop holds without a trim of its own. The layout is 1733 um2 as signoff measures it. `python3 -m mesta.headroom --cell gm_feed` runs the headroom table on its schematic, where the smallest margin is 50.2 mV (XMK1 at ff_hot, outputs at -0.15/+0.15 V). LVS compares 27 merged MOS devices, as for `gm_cell`. The extracted netlist holds 194 MOS instances, one a finger with the dummies, against 216 for `gm_cell`.

## The trimmed transconductor

`gm_trim` is the cell of the integrators gmx and gmf, whose Gm sets f0. It is `gm_cell` with XRD replaced by switched degeneration, as the trim study chose (design review, row V7). Each side holds a fixed rppd half and four binary rppd halves in series from its source node to the centre node `rm`, the most significant bit outside. Each switched half is shorted by its own NMOS switch (4 um, L = 0.13 um, 8 fingers) whose gate is the trim bit, so a set bit raises Gm. The code is trim0 + 2 trim1 + 4 trim2 + 8 trim3, and the bits are driven at CMOS levels. The tail carries 60 uA and the sinks 50 uA per side, sized for the highest Gm that a corner needs, which keeps the Gm error at the needed codes within 4.7 %. All eight switches are the same size, and each half is sized so that its bit takes exactly its binary share off the chain with the switch's on-resistance in parallel.

| port | direction | description |
|---|---|---|
| `inp`, `inn`, `outp`, `outn`, `vcm`, `ibias` | | as for `gm_cell` |
| `trim0` to `trim3` | input | trim code, least significant bit first, 1.2 V or 0 V; a set bit raises Gm |
| `vdd`, `vss` | supply | 1.2 V and ground |

`python3 -m mesta.sizing gm_trim` prints the table and the hand Gm of every code, and it refuses a table whose largest step passes 4 %, whose tt code is not 6 or 7, or that leaves a corner without a code within 1.5 % of its aim. The hand model, Gm = 1.377 / (chain + 5.75 kohm) with a switch of 1062 ohm um / (W - 0.21 um), is a fit of 1/Gm over the 16 codes of two chains on the schematic at tt. The drawn cell adds 150 ohm in series with the chain and 92 ohm to each switch, from a fit to the first layout. The aim of each corner comes from the Gm of the extracted `gm_cell` at that corner and the MIM factor of the kit's cornerCAP sections (0.9 at the ff corners, 1.1 at the ss corners).

The generator draws the chain as one mirror-symmetric block of ten rppd bars in series, with a Metal2 bar on every node, and each bit's two switches as one pair row on the axis. The rows of bits 1 and 0 stand below the chain and those of bits 3 and 2 above it.

The `gm_trim` bench (`python3 -m mesta.measure.gm_trim_bench`) takes the Gm of every code from a DC sweep of the code with the outputs held, picks the code that brings Gm/(2 pi C) nearest 25 MHz with C = 0.5 pF times the corner's MIM factor, and measures the largest incremental Gm deviation over +/-0.3 V and the free-integrator loss (the node load of the `gm_int` bench) at that code. With `--every-loss` it measures the loss at every code, one run each. The figures below were measured on the extracted cell by `signoff sim signoff/bpdsm.toml gm_trim symmetry_trim` in the work tree at commit cf6fa8f with the changes that add the cell.

| figure | tt | ff_cold | ff_hot | ss_cold | ss_hot | row |
|---|---|---|---|---|---|---|
| Gm at codes 0 / 15 (uS) | 67.91 / 97.54 | 71.45 / 104.80 | 62.97 / 88.80 | 70.46 / 102.49 | 62.74 / 86.87 | |
| aim, 2 pi 25 MHz 0.5 pF times the MIM factor (uS) | 78.54 | 70.69 | 70.69 | 86.39 | 86.39 | |
| code nearest the aim | 7 | 0 | 6 | 9 | 15 | 6 or 7 at tt |
| error of f0 at that code (%) | -0.27 | +1.08 | -0.25 | -1.12 | +0.55 | -2 to 2 |
| largest step over all 16 codes (%) | 3.45 | 3.91 | 2.98 | 3.77 | 2.81 | 0 to 4 |
| largest incremental Gm deviation over +/-0.3 V at that code (%) | 3.09 | 2.65 | 1.91 | 3.25 | 4.63 | at most 10 |
| free-integrator loss at that code (%) | 3.45 | 5.09 | 3.23 | 3.63 | 1.48 | 2.489 to 3.868, stretch |

Steps above 3 % occur only into codes 11 to 15 at tt and the cold corners, which use codes 0 to 9. The loss of the free integrator falls with the code, because the lead of the source-node capacitance grows with the degeneration it sees. `python3 -m mesta.measure.gm_trim_bench --every-loss` on the extracted netlists of the same run gave, in percent:

| code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 4.78 | 4.59 | 4.41 | 4.20 | 4.05 | 3.85 | 3.66 | 3.45 | 3.38 | 3.16 | 2.95 | 2.72 | 2.54 | 2.31 | 2.09 | 1.85 |
| ff_cold | 5.09 | 4.90 | 4.73 | 4.52 | 4.40 | 4.19 | 4.00 | 3.79 | 3.77 | 3.55 | 3.35 | 3.11 | 2.95 | 2.72 | 2.50 | 2.26 |
| ss_hot | 4.42 | 4.24 | 4.06 | 3.87 | 3.69 | 3.50 | 3.30 | 3.10 | 2.95 | 2.75 | 2.54 | 2.33 | 2.12 | 1.91 | 1.69 | 1.48 |

The corners that need the end codes therefore move away from `gm_cell`: ff_cold, which needs code 0, has 5.09 % against 3.60 %, and ss_hot, which needs code 15, has 1.48 % against 2.62 %. The spread of the loss over the corners is 3.6 points against 1.14 for `gm_cell`, wider than the Q trim of the loop filter allows (about 4 to 9.5 % of Gm for twice the node loss), so the row stands as a stretch row.

| pair | extracted capacitance imbalance (%) | row |
|---|---|---|
| outp / outn | 2.25 | at most 3 |
| inp / inn | 0.21 | at most 3 |
| f1 / f2 | 0.93 | at most 3 |
| g1 / g2 | 0.93 | at most 3 |
| s1 / s2 | 0.80 | at most 3 |
| ra1 / ra2, rb1 / rb2, rc1 / rc2, rd1 / rd2 | 0.11, 1.48, 1.30, 2.29 | at most 3 (the largest of all pairs) |

The layout is 2726 um2 as signoff measures it (34.69 um by 78.57 um). LVS compares 35 merged MOS devices, 8 more than `gm_cell`, and the extracted netlist holds 318 MOS instances, one a finger with the dummies, against 216 for `gm_cell`.

## The loop filter

`biquad` is the loop filter, the five-transconductor biquad of the plan: gmx and gmf are `gm_trim` cells, gmb0 and gmb1 are `gm_feed` cells, gmQ is `gm_q`, and `bias` feeds all five and makes vcm. The two integrating capacitors float across X and across W in one common-centroid array, `mim_int`, eight units of cap_cmim each with half of them turned over, inside a ring of dummy units on vss. Its connections are one table, `mesta/blocks.py`, from which `python3 -m mesta.schematic block biquad` writes the committed schematic and symbol (`xschem/biquad.sch`, `xschem/biquad.sym`) and the floorplan (`mesta/layout/blocks/biquad.py`) places the cells. The transconductors and the bias stand in a lower row and the capacitors and the Q cell in an upper one. Every net runs on a Metal4 bus in the band between the rows, reached from each port by a stub on the port's own metal and a Metal3 track in the channel beside its cell, and the two sides of X and of W lie on neighbouring buses of equal length between quiet nets.

| port | direction | description |
|---|---|---|
| `up`, `un` | input | differential input of the feed-in cells, common mode 0.6 V |
| `xp`, `xn` | inout | node X, the first integrator |
| `wp`, `wn` | inout | node W, the second integrator, which the comparator reads |
| `trim0` to `trim3` | input | Gm trim code of gmx and gmf, CMOS levels |
| `qtrim0` to `qtrim2` | input | Q trim code of the Q cell, CMOS levels |
| `ibdac` | output | the bias cell's sixth 10 uA output, for the DAC |
| `vdd`, `vss` | supply | 1.2 V and ground |

The cell is 274.98 by 154.05 um and clean in DRC, LVS and extraction (`signoff run signoff/bpdsm.toml --only drc,lvs,pex` at commit e5259e8). The symmetry command on its extracted netlist reads 0.71 % between xp and xn (238.7 and 237.0 fF) and 1.36 % between wp and wn (325.1 and 320.7 fF). The cells and wiring add 0.26 to 0.27 pF to the effective capacitance of each node, far more than planned, so each MIM is 233 fF (`python3 -m mesta.sizing mim_int`, from `C_NODE_DRAWN`).

`python3 -m mesta.measure.loop_bench` searches the trim code whose f0 lies nearest 25 MHz with the Q cell at code 0, then the lowest Q code whose Q reaches 60 at that trim code, and checks the DC differential at X and W there with the hold inductors open (at most 5 mV). `--fixed TRIM,QTRIM` runs one pair of codes. The operating point of the extracted filter does not converge from zero at tt or at the cold corners, so the bench solves ss_hot from zero, then tt from there, then its own corner, and starts every AC run from that point. The codes hold only at the temperature at which they were searched. At a held pair of codes f0 leaves 25 MHz +/-2 % between -40 and 125 C and the damping can turn negative (design review, row W1), so you search both codes again at the operating temperature. On the extracted netlist of commit e5259e8 it gave:

| corner | trim code | f0 (MHz) | Q code | Q | DC at X / W (mV) |
|---|---|---|---|---|---|
| tt | 6 | 24.98 | 0, 1, 2 | 32.2, 42.9, 64.9 | stalled at Q code 3 |
| ff_cold | 1 | 24.87 | 0, 1 | 20.1, 24.4 | stalled at Q code 2 |
| ff_hot | 7 | 24.81 | 1 | 60.8 | 0.26 / 0.29 |
| ss_cold | | | | | stalled before the first code |
| ss_hot | 12 | 25.17 | 0 | 113.3 | 0.19 / 0.21 |

With the Q cell at code 0 the top trim codes oscillate at every corner, because the integrator loss of `gm_trim` falls with its code and gQ only rises with the Q code, so no Q code makes them stable (design review, row W13). The trim codes that the search picked in the table are stable. The stalls keep the `loop` and `loop_mc` benches out of the sign-off, so the rows of the loop filter stay in `signoff/pending` (design review, rows W1 to W15). `python3 -m mesta.sizing biquad` prints the hand sigma of f0 from the cells' and the bias cell's mismatch, 0.52 %.

## Loop design in z and s

The loop is designed in z and mapped to s by the pulse-invariant transform of Shoaie and Snelgrove (Section II). `mesta/loop/transform.py` maps a discrete loop H(z) to the continuous filter H(s) for NRZ, RZ and HZ DAC pulses and for any rectangular pulse within the clock period, with single and repeated poles. The clock period is normalised to T = 1. Every result is checked by sampling its pulse response at t = nT against h(n) of H(z) for n up to 64, to 1e-9. `mesta/loop/biquad.py` holds the node equations of the biquad with the sign convention of the transconductor table, and its tests show that the NRZ-sampled response at W is 0, 1, 0, -1 and that the damping changes sign where gQ reaches g1 + g2.

`mesta/loop/modulator.py` is the behavioural modulator: the discrete loop, the biquad integrated exactly between clock edges (its bitstream equals the discrete loop's over 4096 samples), and a general rational H(s) loop. It takes finite Q, detune, excess loop delay, DAC imbalance, noise at X and W, a transconductor's large-signal curve from a table and uniform dither of +/-D V_FS at the comparator (the `dither` option of a run, drawn from the run's seed and added to the decision only). It stops a run and flags it as `stalled` or `overloaded` after 256 clocks, as the `mod` bench will. `mesta/measure/spectrum.py` takes the 2048-point coherent FFT, the in-band SNR (bins 510 to 514, tone at bin 513) and the best of several levels.

Four generated pages record what the module found. You regenerate all four with `make loop-docs`.

| page | generator | content |
|---|---|---|
| `doc/loop/printed_coefficients.md` | `python3 -m mesta.loop.printed` | every printed coefficient of the paper against the recomputed one, with the disagreements; the signal gain at f0, pi/(2 sqrt 2) |
| `doc/loop/paper_snr.md` | `python3 -m mesta.loop.paper_snr` | the paper's SNRs of Section II against the behavioural modulator |
| `doc/loop/snr_statistics.md` | `python3 -m mesta.loop.snr_statistics` | the spread of one SNR reading, of the best of three levels and of fitted SNR-against-level curves |
| `doc/loop/dither_q.md` | `python3 -m mesta.loop.dither_study` | a -40 dBFS tone and the SNR at -6 and -3 dBFS over Q and comparator dither, and the least Q that passes both |

Two results of the statistics page bear on the `mod` bench that is still to be written. With a rectangular window, leakage of the shaped out-of-band noise sets an in-band floor that caps the reading near 46 to 50 dB as soon as the loop carries noise. At -40 dBFS a loop with Q of 15 to 100 can settle into a pattern with no power in band, held at one level or alternating every clock, so a toggle count alone does not show that the tone passes. The dither page finds that comparator dither frees the tone, and that Q = 60 with D = 0.4 V_FS is the least Q of the study at which the tone passes within 0.8 to 1.2 of its level at every seed while the peak SNR meets the 45 dB row.

## Running it

You need the tools listed below and the kit, and `PDK_ROOT` must name the folder that holds `ihp-sg13g2` (on the project's machines, `export PDK_ROOT=/opt/pdk`). Every command that needs the kit fails with a message when `PDK_ROOT` is unset or holds no `ihp-sg13g2`. With that set, two commands do everything on a fresh machine:

| command | what it does |
|---|---|
| `make` | builds every layout and netlist from source and runs `signoff run signoff/bpdsm.toml` |
| `make test` | runs the unit tests (`python3 -m pytest`) |

The first of them creates a virtual environment in `build/venv` and installs the packages of `requirements.txt` into it (`make install`). It sees the system site packages, so the KLayout module of the image stays importable. The environment is made again only when `requirements.txt` changes or after `make clean`. Make puts `build/venv/bin` first on `PATH`, so the bench commands that the sign-off runs with `python3` use it too.

`.ci/run` checks that the machine's tools and the kit are there, runs both commands with an empty temporary `HOME` and prints `signoff/pending`. It takes `PDK_ROOT` from its environment and stops when it is unset. Other targets are `make loop-docs` (regenerates the pages of the loop module), `make gmid` (rebuilds the committed gm/Id table `data/gmid_sg13_lv.csv` with ngspice), `make sizes` (writes the sizes of `mesta/sizing.py` into the xschem schematics, which carry a note saying so) and `make check-sizes`.

The two studies of the second review run from the project's root with `python3 benches/studies/idle_lock.py` and `python3 -m benches.studies.run_deck benches/studies/constant_gm_tempco.sp`, which writes into `build/studies/` and sets the kit's ngspice start-up whatever `PDK` your shell holds. The studies of the loop filter's parts run the same way: `python3 -m benches.studies.gm_trim_options` (about 3 minutes) compares two Gm trims of gm_cell, `python3 -m benches.studies.flat_bias` (about 10 seconds) compares three bias references over the corners, the supply and mismatch, and `python3 -m benches.studies.resonator_q` (about 4 minutes a corner on the extracted cell) fits f0 and Q of a resonator of two gm_cells with no Q cell (design review, rows V7 to V9).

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
| `mesta/measure` | coherent FFT and SNR, capacitance symmetry of extracted netlists, resonance fit and trim search of the loop filter, the reading of the bias bench, the `loop` bench command (`python3 -m mesta.measure.loop_bench`), and the Q cell's bench (`python3 -m mesta.measure.gm_q_bench`) |
| `mesta/headroom.py`, `mesta/cm_loop.py`, `mesta/spice.py` | headroom table (`--cell` for a variant of gm_cell), common-mode loop gain on the schematic, shared ngspice runner |
| `mesta/extracted.py` | writer of `data/gm_cell_extracted_tt.csv`, the extracted figures that the sizing tests read |
| `mesta/layout` | Tcl writer, primitives, cell floorplans, router, own layout checks (floating metal, lone cuts, shorts), Magic runner |
| `mesta/netlist` | schematics of the primitive test cells, written from their parameters |
| `mesta/schematic.py` | sizes into xschem, block schematics from a connection table, netlisting |
| `mesta/blocks.py` | connection table of the loop filter, which its schematic and its layout both read |
| `xschem/` | schematics and symbols |
| `benches/` | ngspice testbenches; `benches/studies` holds the studies of the design review (idle lock, constant-gm tempco, cascode windows, Gm trim options, flat bias, resonator Q) |
| `signoff/` | configuration, locked limits, pending list |
| `tests/` | unit tests, with own inputs in `tests/cases` |
| `doc/` | design review, CI budget, loop pages (`doc/loop`, generated) |
