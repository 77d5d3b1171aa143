# onenodepasizer

A 2.4 GHz on-off-keyed transmitter power amplifier for energy-harvested sensor nodes, in IHP SG13G2 with the 1.2 V lv devices, and `pasizer`, the Python tool that sizes it, renders its netlists and draws its layout through Magic. The circuit is the tuned switching PA with duty-cycle calibration of *A 2.4 GHz Power Amplifier With 40% Global Efficiency at -5 dBm Output for Autonomous Wireless Sensor Nodes* (Sections II and III), redrawn in SG13G2. The off-chip drain inductor and matching network are not part of the block.

## The block

`ook_pa` is made of three cells, each drawn and clean in drc, lvs and pex with rc extraction. The drawn block does not transmit yet, because the loop does not lock on the extracted `ook_pa`: it holds VCTRL at its top and G1 gives no pulse (`signoff/pending`).

| cell | contents |
|---|---|
| `pa_switch` | OOK NAND (RF_IN, DATA), control stage (degenerated NMOS, PMOS mirror, mirror gate MIM), five-stage driver whose first stage is starved by the rise-time PMOS, switch M1 and cascode M2 as multi-finger devices, cascode gate rppd and cap_cmim decoupling |
| `duty_loop` | two sense inverters on G1 and an rppd/MIM filter, four-PMOS reference with a follower and a matched filter on its lowest tap, symmetric amplifier with a PMOS input pair, VCTRL MIM with a PMOS hold switch, NMOS hold switches on the filter and the tap, duty clamp (three-PMOS ladder, comparator, switched sink) and its bias, inside a p+ guard ring on VSS |
| `ook_pa` | `pa_switch`, `duty_loop`, the VDDL filter (rppd into NMOS gate capacitance), VDD decoupling and the ports |

With DATA high the NAND passes RF_IN, and five inverters bring it to the M1 gate (G1) in phase. VCTRL sets the current of an NMOS with an rppd in its source, and a PMOS mirror copies that current into the rise-time PMOS, which feeds the first inverter's pull-up. The rising edge of the first stage is therefore slowed by an amount that VCTRL sets, the four stages behind it square the edge up again, and the pulse at G1 is shorter than half a period. The duty rises with VCTRL. The mirror gate is decoupled to VDDL, so the rise-time PMOS keeps its source-gate voltage when VDDL moves. With DATA low the NAND output stays high and M1 stays off. The NAND, the control stage and the first four stages run from VDDL, the filtered supply, and the last stage runs from VDD. The cascode gate is tied to VDD through the rppd and held by the MIM capacitor.

In `duty_loop` two inverters on VDDL copy the G1 pulse in phase, and the rppd/MIM filter averages it to about the duty times VDDL (node F). Four identical diode-connected PMOS, each in a well of its own tied to its source, divide VDDL, and their lowest node sits at a quarter of VDDL. A follower copies that tap into an rppd/MIM equal to the sense filter (node T), so both inputs of the amplifier see a VDDL change with the same time constant. The amplifier has a PMOS input pair, which suits the low common mode, and a symmetric output that drives VCTRL with gm times T less F, so the loop settles where the sensed duty is 25%. The loop study ran on the design of commit 36db2fd. On the committed design (closed-loop runs of commit 6660739 on the specification's board, decks not in the project) VCTRL runs from 0.655 V (ff 85 C) to 1.065 V (ss 0 C), and at ss 0 C the loop settles with its amplifier at its output limit (1.086 V), where the amplifier's gain is 0.55 and the loop no longer regulates. VCTRL is held on a MIM to VSS, 40 by 40 um in four units of 20 by 20 um, because the kit's generator draws no plate larger than 30 um. While DATA is low a PMOS switch, driven from an inverter on DATA, disconnects the amplifier from VCTRL, and two NMOS switches on DATA hold F and T. A second ladder of three PMOS gives a third of VDDL, and when F rises above it a comparator and an inverter switch a current sink onto the amplifier output, which pulls the duty down (clamp near 33%). In `ook_pa` VDDL is made from VDD through an rppd into NMOS gate capacitance.

Ports of `ook_pa`, in netlist order:

| port | use |
|---|---|
| VDD | 1.2 V supply; the same board node feeds the off-chip drain inductor. At ss 0 C with 1.15 V the block stops working: the loop holds VCTRL at its top and G1 gives no pulse (`signoff/pending`, row unbuilt:study:crossings, which names the run) |
| VSS | ground |
| RF_IN | 2.44 GHz rail-to-rail square wave |
| DATA | OOK data, high transmits |
| PA_OUT | drain of M2, to the off-chip drain inductor and match |
| VCTRL | loop control node, brought out for test; left open in use |

`duty_loop` has the ports VDDL, VSS, G1, DATA and VCTRL. The loop's sizes are in the `loop` section of `design/ook_pa.json` and the top cell's in `top`; the loop studies below chose them. Every MOS device wider than 10 um is written in the netlists, and drawn, as equal fingers of at most 10 um (`ng`), so the schematic simulates the devices that are drawn.

Ports of `pa_switch`, in netlist order:

| port | use |
|---|---|
| VDD | 1.2 V supply of the last driver stage and the cascode bias |
| VSS | ground |
| VDDL | filtered supply of the NAND, the control stage and the first four driver stages |
| RF_IN | 2.44 GHz rail-to-rail square wave |
| DATA | OOK data, high transmits |
| VCTRL | gate of the control NMOS, from the loop; the duty rises with it |
| G1 | M1 gate, to the loop's sense inverter |
| PA_OUT | drain of M2, to the off-chip drain inductor and match |

The sizes of M1, M2 and driver stages 2 to 5 in `design/ook_pa.json` are those that `pasizer size` returned (next section): M1 20.02 um in 13 fingers, M2 40.04 um in 26 fingers, lengths 0.13 um, and NMOS/PMOS of 1.50/1.50, 2.73/6.82, 4.96/9.93 and 9.00/18.00 um. The NAND, the control stage and the first stage come from the rise-time study below.

## Sizing

| command | what it does |
|---|---|
| `pasizer tables [--workers N] [--out DIR]` | sweeps sg13_lv_nmos and sg13_lv_pmos in batch ngspice at tt, ss and ff and at 0, 27 and 85 C (L of 0.13, 0.5 and 1 um; Vgs and Vds from 0 to 1.5 V; Vsb to 1.2 V), on a 3 um device of two fingers, and writes ID, gm, gds, Cgg, Cgd and Cdb per um, a threshold table and `manifest.json`, which records the command; an AC run checks the capacitances against the admittance of the device |
| `pasizer power` | runs operating points of the committed `duty_loop` and of the control stage of `pa_switch` at the nine corners and temperatures, with the loop's nodes held at their settled values from `design/loop_start.csv` and G1 low, and writes the loop's standing current with DATA high and low and the control stage's current into the `power` section of the design file (tt 27 C: 31.08 uA, 31.06 uA and 50.80 uA, run of 2026-12-23 in 3 s). With DATA low VDDL is held at its ON value, so the OFF figure reads low |
| `pasizer size --pout -5dBm --vdd 1.2 --freq 2.44GHz` | sizes M1, M2, driver stages 2 to 5 and the off-chip drain network with the driver chain model, prints a table, writes the design file and plots the predicted global efficiency against duty (`build/sizing/efficiency_vs_duty.png`); `--allow-miss RULE` (pout, share, envelope) writes an answer that misses that rule, and the table says by how much |

`--pout` takes dBm, W, mW or uW, `--freq` Hz, kHz, MHz or GHz, and `--vdd` volts with or without the V. `--design` names the design file that the driver, the kit and the power figures are read from, and the answer goes back into it unless `--out` names another file. A supply or frequency outside the tables' range (0 V to 1.5 V with 50 mV to spare for the worst case, 10 MHz to 20 GHz), an unknown or missing unit, a missing or garbled table, a kit other than ihp-sg13g2 (the tests use `nokit`) or a Pout that cannot be reached (the message gives the largest that can) stop it with a message, and nothing is written.

The model: the drain efficiency of a switch of resistance Ron conducting for the duty cycle into a high-Q tuned load is derived in sympy in `pasizer/efficiency.py` and kept as code. The sizing model in `pasizer/model.py` replaces the constant Ron by the tables' current of the M1/M2 stack (M2's threshold with its body effect) and adds the drain current's harmonics through the network's impedance. The network (`pasizer/network.py`) is a feed inductor from the drain to the supply through the 5 ohm shared resistance, a shunt capacitor at the drain, and a series inductor into 50 ohm behind a DC block, at Q 40 for inductors and 200 for capacitors.

M1's gate waveform comes from `pasizer/chain.py`, which integrates the whole driver in time from the tables, at T/200: the NAND, the first stage starved by the rise-time PMOS at the current that VCTRL sets through the control stage, every later stage with the next stage's gate and its own drains as load, and on G1 the M1 gate and both sense inverters. VDDL is taken where the chain's own VDDL current, the control current and the loop's standing current (`pasizer power`) meet the VDDL filter's line. The duty is read at VDD/2, and VCTRL is searched for each duty. The chain's VDD and VDDL currents give the drive and loop power, so global efficiency is Pout over the drain power and all the chain's switched charge and standing current. Against ngspice on the committed `pa_switch` of commit d783614 at tt 27 C and 25% (`tests/test_chain.py`), G1 peaked at 1.168 V against 1.154 V, its 10-90% edges were 60.7 and 63.6 ps against 60.4 and 61.3 ps, and the duty 25.01% against 24.57%. One chain run costs 20 ms to 60 ms of CPU.

scipy and a coordinate search maximise global efficiency at tt 27 C and 25% over W1, the second stage, the last stage and the skew of the third stage (stages 3 to 5 on a geometric taper, PMOS twice the NMOS except in stage 3), with the load solved for Pout at the target at ss, under these rules: Pout at the target at ss 0, 27 and 85 C; M2's Vds at most 1.5 V at 30% duty and 1.25 V at every corner and temperature; G1 above 0.9 VDD for two thirds of its width at VDD/2 from 20% to 30% duty at every corner; the envelope moving by at most 1.5% per 10 mV of VDDL at 25% at every corner; and a forced duty from 15% to 45% at tt with VCTRL from 0 V to VDD.

The run of `pasizer size --pout -5dBm --vdd 1.2 --freq 2.44GHz --allow-miss envelope --allow-miss pout --allow-miss share` on 2026-12-23 (7.5 s) gave the committed design. The rules cannot all be met by this circuit, and the tool says so: Pout at ss 85 C is -7.11 dBm (2.11 dB short), G1 never stays above 0.9 VDD at 20% at ss 0 C, and the envelope moves by 62.6% per 10 mV of VDDL at ss 0 C (about 2.4% at tt). The Vds bound (1.495 V) and the forced range (4.6% to 46.2% at tt) are met. At tt 27 C the model gives -3.06 dBm, 44.1% drain and 24.7% global efficiency (under the specification's 25%, row efficiency_tt), an optimum duty of 42.4% and VCTRL at 25% from 0.664 V (ff 85 C) to 1.091 V (ss 0 C), with a drain load of 375 ohm, a feed inductor of 20.14 nH, a shunt of 0.599 pF, a series inductor of 10.17 nH and a DC block of 3.475 pF. Without `--allow-miss` the command stops with these misses and writes nothing. Each miss is listed in `signoff/pending`. The tables take 4.1 MB of CSV; `pasizer tables --workers 4` made them in about 7 s.

The sizing bench of `signoff run` (`benches/sizing.sp`, rendered by `benches/generate.py` from `benches/sizing.sp.j2`, the board template, the design file and the tt 27 C row of `design/loop_start.csv`; run the generator after a change of the design) runs `ook_pa` on the board with VCTRL held through its port, searches VCTRL in the deck for 15%, 20% and so on to 45% at a T/100 step, and `benches/sizing_post.py` compares the measured global efficiency and optimum duty with the model's at the measured duties. `benches/measure.py` holds the Pout, supply power and duty code for the benches to come. On the schematic (`signoff sim signoff/ook_pa.toml sizing --corner tt --schematic`, 2026-12-23, about 2 minutes) the duties reached 15.66% to 44.73%, the model's efficiency was within 6.06% of ngspice at every point and its optimum duty 1.28 points from the simulated one (42.43% against 43.72%), so both rows hold there. On the extracted block of the same design the duty reaches only 1.4% with VCTRL at 1.2 V, because of the wiring of the drawn driver and of VDDL (section Layout, and `signoff/pending`), so neither row can be judged there yet.

## Layout

`pasizer layout` writes the Magic Tcl of the three cells (`--cell` names one; the top cell reads the abstracts that the other two leave beside their scripts), and Magic draws every device with the kit's generators. A first Magic run draws each device alone so that its terminals can be read back, and the placement and wiring are computed from that geometry. A KLayout step then adds the EXTBlock layer that Magic leaves out of the rppd. Every cell is extracted with `parasitics = "rc"`, so wire resistance is in the extracted netlists.

In `pa_switch` the small devices sit in one row, each in its own guard ring, in an order read from the netlist: the control stage, the NAND and the rise-time PMOS (so that the two devices that feed the first stage stand next to it), then the driver chain from the first stage to G1, then the other devices, and M1 and M2 close the row at the PA_OUT edge. Drains, sources and ring taps rise on Metal2 to a channel of Metal3 tracks above the row, gates fall on Metal2 to a second channel below it, and a net that needs both channels crosses the row on Metal2 in a gap between devices. The tracks are packed over what lies under them: a track sits just clear of the devices under its own span, and nets whose spans lie apart share a level, so the straps of the driver's nets stay short. The driver's devices are written and drawn in fingers of at most 4 um for the same reason. Even so, the extracted driver carries 9 to 12 fF of wiring on its slowest nodes (section "Studies", driver wiring). M1 and M2 are drawn with the generator's fingers (the netlist's w is the total, the generator's the width of one finger) and have their own wide Metal3 bars on VSS, on the node between them (X) and on PA_OUT up to the cell edge. The MIM capacitors sit beyond the NAND end of the row.

`duty_loop` is drawn in shelves. Each shelf is a row of devices with a channel of Metal3 tracks below it for the gates and one above it for drains, sources and well ties, reached by Metal2 straps; a fingered device sends every source and drain column up on its own strap. A net with tracks in more than one channel gets one Metal4 trunk, placed where it lengthens its tracks least and kept clear of the MIM plates and via stacks. The trunks are placed first; each channel is then packed like those of `pa_switch`, and the shelves are stacked from the bottom. Where no single trunk reaches a net's tracks in two subcells, because other Metal3 at their level keeps them from growing, two trunks meet on a short track in the gap between the subcells. From the driver side up, the shelves hold the two reference ladders, the clamp comparator, the DATA inverter and the sense inverters (the first one at the right end, above G1); then the bias, the tap buffer, the amplifier and the hold switches; then the two filter MIMs stacked in one column, the four VCTRL units and the two filter rppd lying turned, one above the other. The amplifier's input pair, each reference ladder, the filter and tap hold switches, and the VCTRL hold switch are matched groups: their devices stand side by side with equal wells and guard rings, between two dummies of the same size whose terminals are all on VDDL (PMOS) or VSS (NMOS), which lvs drops. Each reference PMOS keeps its own n-well, tied to its source. A closed p+ ring with contacts and Metal1, 0.6 um wide and 1.2 um outside the devices and channels, surrounds the cell and is tied to the VSS trunk at its bottom and top sides.

`ook_pa` stacks `pa_switch`, `duty_loop` and two shelves of the VDDL filter rppd and the NMOS gate capacitors, joined by Metal4 trunks in the same way. The loop's first sense inverter lies above the switch end of `pa_switch`, so the G1 trunk stays short. Every port is labelled in the top cell on the subcell pin that carries it (VSS and PA_OUT on the switch's Metal3 bars, so an rc netlist's port node sits at the switch), and so are the inner nets that the benches start from or probe. The label of a subcell's inner net is the flat name that extraction gives it (XLOOP/F becomes xloop_f).

| label in `ook_pa` | net |
|---|---|
| G1 | M1 gate |
| VDDL | filtered supply |
| xpa_x | M1 drain, between the switch and the cascode |
| xloop_f | sense filter node F |
| xloop_t | filtered reference tap T |

`pasizer check-guard GDS` (KLayout Python) checks the guard ring on the written GDS. The MOS gates, MIMs and rppd bodies of the `duty_loop` instance must lie in the hole of a closed ring of p+ active, whose Metal1 closes as well, with a contact within 1 um of every point of the ring, and whose Metal1 reaches a VSS label of the top cell through metal and vias. It names the cause and exits non-zero on a missing ring, a gap in the p+ or the Metal1 (one 5 nm grid step is enough), a device outside the ring, missing contacts, a ring off VSS, and a missing or unreadable GDS. `make test` runs it on `build/gds/ook_pa.gds`.

The `signoff run` of `.ci/run` on a fresh clone of commit 5b069e9 (2026-12-23), with the chain-sized taper, gave:

| cell | area (um2) | drc | lvs | wiring in the rc extraction |
|---|---|---|---|---|
| `pa_switch` | 3836.5 (156.6 by 24.5 um) | no violation | 23 devices, 8 ports | 222.8 fF, 704 resistors |
| `duty_loop` | 14450.2 (180.6 by 80.0 um) | no violation | 51 devices, 5 ports | 656.1 fF, 1147 resistors |
| `ook_pa` | 26313.0 (180.6 by 145.7 um) | no violation | 95 devices, 6 ports | 1280 fF, 2873 resistors |

`ook_pa` is within its area goal of 40,000 um2, and the three layout faults were caught. The studies on the extracted cells below ran on the earlier layout of commit ff3fc53, with the taper that the rise-time study chose.

## Set-up

The flow needs ngspice, Magic, Netgen and KLayout with the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3.11 or newer, and `signoff`, the sign-off command of this machine. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

| command | what it does |
|---|---|
| `make` | the main job from the committed design: renders the netlists, writes the Magic Tcl of the three cells, runs Magic and writes `build/gds/pa_switch.gds`, `duty_loop.gds` and `ook_pa.gds` |
| `make test` | installs the Python packages into `.venv`, runs pytest, `pasizer check-guard` on `build/gds/ook_pa.gds`, then `signoff run signoff/ook_pa.toml` |

`make cells` copies freshly rendered netlists over the committed ones in `cells/`, after a change of the design or a template. The `rebuilt` check of `signoff run` fails while they differ.

## Studies

Each study renders its own decks, runs ngspice in batch with one folder and one thread a run, and writes a `results.md` beside its script. The loop studies run the whole `ook_pa` schematic on the board of `pasizer/bench.py` (1.2 V through the shared 5 ohm, the 2.44 GHz RF_IN, the sized drain network with Q 40 and 200 into 50 ohm); the loop study also writes `design/loop_start.csv`, the settled VDDL, tap, filter node and VCTRL at each corner and temperature that the short benches will start from. They need ngspice, the kit and a Python with Jinja2 (the `.venv` of `make test` has it), and they are not part of `make test`: pytest runs their log parsers, duty arithmetic and choices on written cases, and two short runs of the control stage study's deck on the committed cell (the sizing model's VDDL current and its G1 peak at 20%, section Tests).

| command | what it found (its own run, ngspice-45) |
|---|---|
| `python3 studies/vddl_filter/run.py` | a 20 ns VDDL filter passes 22.75 mV of the 100 mV, 50 MHz aggressor at typical passives and 27.72 mV at best case, against a 10 mV budget; 50 ns at typical passives passes 9.37 mV |
| `python3 studies/rise_pmos/headroom.py` | the saturation-edge output range of a five-transistor loop amplifier with its inputs at 0.75 VDDL, for three sizings, and the hold PMOS threshold, at the 18 conditions of the control stage study; for the widest sizing (pair 1/1 um, 10 uA) the range is 0.23 V to 0.44 V wide, with its floor highest at ff 85 C (0.624 V at VDDL = 1.1 V) |
| `python3 studies/rise_pmos/run.py` | duty against VCTRL for four control stages at tt, ss and ff with their passives, 0, 27 and 85 C, and VDDL of 1.1 V and 1.2 V; the chosen stage (NMOS 4/0.5 um over 5 kohm, mirror 8/0.13 um) needs 0.582 V to 0.958 V for 25%, gives at most 1.85 points per 10 mV there and G1 pulses of at least 1.14 V there, but its 20% to 30% span leaves the amplifier range by up to 195 mV (run of 2026-12-23 on the sized last stage, about 29 minutes on six workers) |
| `python3 studies/reference_tap/run.py` | the lowest tap of the four-PMOS ladder is 0.2500 VDDL and the clamp tap 0.3333 VDDL at 18 conditions, and three PMOS give 0.3333; the tap buffer's offset is -3.16 mV to +2.07 mV, and the ladder's output resistance reaches 13.7 Mohm at ss 0 C, which is why the tap is buffered |
| `python3 studies/sense_accuracy/run.py` | the sensed duty against the duty at G1 at 20%, 25% and 30% for nine sense and driver candidates; the chosen first sense inverter, 10.8/7.2 um, reads within -0.79 to +0.88 points at all nine conditions, and G1 then peaks under 0.9 VDD at 25% at ss (run at commit 7f0c59a) |
| `python3 studies/supply/run.py` | open-loop duty per 10 mV of VDDL and VDD, and the 50 MHz aggressor with VCTRL held, for three VDDL filters; the committed one (203.5 ohm into 10 gates) moves the duty by up to 6.26 points at ss, against 3 (run on the netlists of commit 7f0c59a) |
| `python3 studies/vddl_load/run.py` | VDDL drop at full load 66 mV to 72 mV (68.2 mV at tt 27 C, limit 100 mV), the ON/OFF step of 50 mV to 55 mV, gate capacitance of 12.6 fF/um2 and its leakage (same netlists as the supply study) |
| `python3 studies/loop/run.py` | on the design of commit 36db2fd, power-up from the rails on the board at all nine conditions: the loop locks at 23.96% to 24.42% (within 1 point of 25% except at ss 85 C, 1.04 points low) and settles in 303 ns to 590 ns; phase margin 56.7, 63.2 and 63.6 degrees at tt 27 C, ss 0 C and ff 85 C; with VCTRL started at its top the duty reaches 41.7%; writes `design/loop_start.csv` (full run about 42 minutes on three workers; the committed file comes from a `--reuse` run that took those power-ups) |
| `python3 studies/hold/run.py` | on the design of commit 36db2fd, a 1 us OFF bit at ss 0 C and ff 85 C at two DATA phases: VCTRL moves by 0.4 mV to 0.5 mV, but the first periods after restart read up to +2.75 points at ss 0 C against a limit of 2, while VDDL is 65 mV high; tt not run |
| `python3 studies/clamp/run.py` | on the design of commit 36db2fd, power-up at tt 27 C, ss 0 C and ff 85 C from three starts: the widest single pulse after 10 ns stays under 35% except with VCTRL started at the top (45.09% at ff 85 C); within the first 100 ns of an ideal supply step G1 is held high and M2 reaches 1.553 V at ss 0 C, and from 100 ns on every MOS device stays within 1.283 V |
| `python3 studies/driver_wiring/run.py --extracted build/extracted_ff3fc53 --layout-commit ff3fc53` | `pa_switch` alone, open loop, duty against VCTRL on the schematic, on the extracted cell, and on the extracted cell with the wiring of its front-end nets scaled to a quarter, at tt 27 C, ss 0 C and ff 85 C: the wiring (12.0 fF on the NAND output, 9.0 fF on D1, 8.8 fF on RS) moves 25% from VCTRL 0.769 V to 1.009 V at tt 27 C and out of reach up to 1.10 V at ss 0 C; at a quarter of that wiring 25% comes at 0.688 V (run on the layout of commit ff3fc53, 2 minutes on four workers) |
| `python3 studies/duty_range/run.py` | the forced duty of `pa_switch` with VCTRL held from 0 V to 1.2 V, for the committed control stage and twelve changes of it and of the sharpening stages, at tt 27 C, ss and ff at 0 and 85 C, with VDDL at its loaded value and at 1.2 V: the committed cell tops out at 42.97% at tt (40.48% at 1.2 V); widening the rise-time PMOS and its mirror to 16 um with 6 kohm of degeneration (rise_16_r6k) gives 45.51% and keeps the gain at 25% at most 1.92 points per 10 mV, and no change that keeps the gain rule reaches 45% at VDDL 1.2 V (run of 2026-12-23, 62.6 minutes on two workers) |

The loop, clamp, sense accuracy, reference tap, VDDL load and supply studies take `--extracted FOLDER`, a folder with the netlists that `signoff extract signoff/ook_pa.toml pa_switch duty_loop ook_pa` writes, named after the layout's commit (build/extracted_ff3fc53). They then run their tt 27 C cases on the schematic and on the extracted cells through the same decks and readers and write `extracted.md` beside `results.md`. `pasizer.extracted` moves the decks' hierarchical names onto the flat cells (XLOOP/F becomes xloop_f) and maps each MIM unit's inner node, and both sides run with ngspice's KLU solver, which took about a quarter of the time of the default on the extracted `ook_pa`. The loop's gain on extraction is taken with the loop opened at the VCTRL pins between `pa_switch` and `duty_loop`, because the AC method of `results.md` edits the netlist.

The runs on the extraction of the layout of commit ff3fc53 (each study's `extracted.md`, with its command) show the wiring of the drawn block at work. The reference tap holds, but the slower driver leaves the loop short of its lock:

| figure at tt 27 C | limit | schematic | extracted | study |
|---|---|---|---|---|
| loop lock error from the rails (points) | within 1 | -0.65 | -7.43, VCTRL at the amplifier's top (1.064 V) | loop |
| phase margin, loop opened at the VCTRL port (deg) | at least 45 | 56.6 | 67.1 | loop |
| sense error at 20%, 25%, 30% (points) | within 1 | +0.37, +0.50, +0.34 | -7.38, -3.70, -1.26 | sense accuracy |
| lowest G1 peak at 25% (V) | at least 1.08 | 1.170 | 0.913 | sense accuracy |
| VCTRL for 25%, open loop (V) | none | 0.7749 | 1.0004 | supply |
| full-load VDDL drop (mV) | at most 100 | 74.6 | 112.0 | VDDL load |
| aggressor move down / up (points) | at most 3 | 1.94 / 1.89 | no reading, G1 pulses in about half the periods | supply |
| largest single-period duty from 10 ns, VCTRL started high (%) | at most 35 | 41.84 | 32.35 | clamp |
| largest \|Vds\| in the power-up (V) | at most 1.5 | 1.501 (M2) | 1.503 (M2) | clamp |
| lowest tap over VDDL at 1.1 V and 1.2 V | 0.25 within 0.005 | 0.2500, 0.2500 | 0.2499, 0.2498 | reference tap |

Each figure past its limit is listed in `signoff/pending` (`miss:extracted:...`) with both values.

`doc/design_review.rst` keeps the tables of the reviews of the plan and what these studies mean for the loop.

## Tests

`.ci/run` installs the system packages it needs, runs `make test` and prints `signoff/pending`. It fails when pytest, the guard-ring check or `signoff run` fails.

pytest covers the design file's bad inputs (missing or garbled file, missing key, zero or negative size, a fractional finger count, an even stage count, a sense path of other than two inverters, a ladder of fewer than two PMOS, the kit name `nokit`), every template rendered with one variable removed, the ports, device counts and wiring of the three rendered netlists (the reference ladder's bulks on their sources with four and with three PMOS, the sense path in phase with G1, the amplifier's sense, the hold switches), the flattened MOS list of `ook_pa` that the Vds measurements will use, the finger and MIM unit rules of the netlists (at and just past 10 um and 30 um), the Magic file reader, finger handling and row order of `pa_switch`, the shelf layout (turned shapes, stacking rules, one trunk for each net in two channels, trunks kept apart and off keepouts, the guard ring and its ties, port labels), the loop's floorplan (every device once, matched groups between equal dummies, a device that no shelf names refused), the drawn `ook_pa` within 200 by 200 um with its ports and probed nets labelled, the guard-ring check on layouts built in code (a gap of one 5 nm grid step in the p+ and in the Metal1, a device outside, missing contacts, a ring off VSS, the best of two rings in both orders, missing and garbled GDS), the EXTBlock step, the ngspice runner and result parser, the pulse reader, and the studies' measurement code and choices, each with a case just past its limit, unequal values in both orders where a worst is picked, and missing or garbled logs and waveforms. One figure of each kind that a loop study reports is checked against a hand figure or a second run: an ideal pulse through the sense path, equal resistors in place of the ladder, the VDDL drop against its current times the rppd, the RC ripple against 100 mV tanh(T/4RC), a leak of known current on a capacitor, and the AC gain of the opened loop against the slope of a DC sweep.

For the sizing tool, pytest compares the tables' NMOS ID, gm and Cgg with a direct ngspice operating point at a grid point (within 1%) and at a cell centre (within the interpolation error that the table's own curvature bounds), compares the sympy drain result with a numerical integration of the switch current at three points and with hand calculations (the Ron to 0 limit and one finite Ron), runs `pasizer size` against the committed design and times it, refuses each kind of bad input, picks the worst Vds and the smallest Pout from unequal values in both orders, and puts the Vds bound just past its limit. `tests/test_switch_check.py` runs the sized M1/M2 with the tool's network in ngspice, first with an ideal 25% gate pulse and then driven by the last stage, and holds the model's swing and Pout within 5% of the run's, its drive power within 15%, its edges within 30%, and its Vds peak between the run's and 0.1 V above it. Two more runs check the front end's VDDL current that the model adds to the budget: the step that a wider last stage brings (within 30% of ngspice), and the whole figure against the committed cell at the rise-time study's check point (within 15%). A last run puts the committed driver chain at 20% duty at ss 0 C with VDDL at 1.1 V against 0.9 VDD; it peaks at 1.057 V. That case, the RC-edge model's edges and Pout with the sized last stage, the design file's front-end current budget against the cell, and the chain's loaded VDDL against its filter line at 25% fail on the sized design, and each is kept as an expected failure (`xfail`, strict) under its `miss:` row in `signoff/pending`, so that it fails CI once it passes and the row must go.

`tests/test_chain.py` holds the chain model to a run of the committed `pa_switch` at tt 27 C (G1 peak within 2%, 10-90% edges within 20%, duty within 2 points, VDDL and VDD currents within 15%), and checks the control current, the rppd resistance, the shape and runt rules just past their limits and bad sizes. `tests/test_sizing.py` puts each sizing rule just past its limit and picks the worst condition from unequal values in both orders. `tests/test_sizing_bench.py` covers the bench's post script: a case just past 20% and 5 points, the largest error and the three best points in both orders, missing and garbled waveforms, the parabola's vertex against a hand figure, and Pout, efficiency and duty from known waveforms. `tests/test_standing.py` checks `pasizer power` against a hand figure of the control current and on written logs.

The three planted faults of the layout are in `tests/faults/` and are run by `signoff run` on a copy of the project: a cascode gate shorted to its drain in the layout only, caught by lvs; a via2 cut too close to another, caught by drc; and `duty_loop` drawn without its guard ring, caught by `make check-guard`.

CI time on two cores: 242 s wall clock, from one run on 2026-12-23 of `env HOME=<empty folder> taskset -c 0,1 bash .ci/run` in a fresh clone of commit 5b069e9. The apt packages were already installed on that machine, so their download is not in the figure; the Python packages were installed into a new `.venv`. pytest took 94 s (1511 cases and five expected failures), drc, lvs and pex of the three cells 31 s, the three layout faults 30 s, and the sizing bench 79 s, which stops after its first search because the extracted block gives no 25% pulse. With a bench that sweeps the whole range, one run at commit bbe4a75 took 361 s, 198 s of it in the sizing bench on the extracted `ook_pa`. Both ended in SIGNOFF OPEN, with the lock not applicable because the clone had no `../shared` beside it. The limit is 60 minutes; the tran, duty, supply and ook benches still to come will take most of it.
