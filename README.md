# Kenduo

Kenduo is a subharmonic double-balanced downconversion mixer on SKY130 (sky130A, 1.8 V devices) for a 2.4 GHz direct-conversion receiver. Two cross-coupled, source-degenerated RF pairs sit above a stacked quadrature LO switch network, so the RF is multiplied by a square wave at twice the 1.2 GHz LO. The IF lands at 20 MHz, and LO that leaks into the RF port mixes to 1.2 GHz instead of DC. A production test mode forces the four static I/Q states, offsets the RF pairs by 50 mV and latches the sign of the IF into a four-bit register.

```
 LO_P/N -> lo_ppf -> I -> lo_buffer (I) --\        lo_force (I), lo_force (Q) at the buffers' second stages
                   -> Q -> lo_buffer (Q) ---> mixer_core <- rf_input <- RF_P/N
                                               |  (I pair, Q pairs, RF pairs)
          bias (constant gm, start-up, replica) +
                                               v
                        load_cmfb (PMOS loads, R_D, triode tap, CMFB) -> IF_P/N
                                               v
                     test_ctrl (SystemVerilog) <-> strongarm (test only)
```

## Results

Every figure below is from a run of `.ci/run` in a clean clone of commit 4009fc2 with an empty HOME, which calls `make test`. Both configurations ended SIGNOFF PASS there, the four planted faults were caught and the 379 unit tests passed. The mixer core is drawn (layout/core.py) and simulated from its capacitance-only extraction; the other blocks are simulated from their schematics, with junction areas. So "extracted core" below means the whole circuit with the extracted mixer core. The model rows come from the real-number SystemVerilog model (model/kenduo.sv), whose parameters the model bench takes from block simulations at the same corner. doc/datasheet.rst gives the full electrical characteristics from the same run.

| row | limit | tt | slow | fast | netlist |
|---|---|---|---|---|---|
| conversion gain, RF port to differential IF | at least 6 dB | 9.175 dB | 8.667 dB | 9.093 dB | extracted core |
| 1.22 GHz response below the 2.42 GHz response, nominal | at least 25 dB | 76.9 dB | 78.7 dB | 52.5 dB | extracted core |
| the same, 10 mismatch samples (worst) | at least 25 dB | 35.0 dB | | | extracted core |
| IF offset sigma, 30 mismatch samples | below 8 mV | 5.545 mV | 5.717 mV | 5.087 mV | extracted core |
| test states that latch the expected sign (every sample of 10) | 4 | 4 | 4 | 4 | extracted core |
| supply current, LO running | below 11 mA at tt, 5.5 mA expected | 5.429 mA | | | extracted core |
| start-up ratio, 100 ns ramp | 0.9 to 1.1 | 1.000 | 1.000 | 1.000 | bias schematic |
| start-up ratio, 1 ms ramp | 0.9 to 1.1 | 1.000 | 1.000 | 1.000 | bias schematic |
| IF common mode 400 ns after a 100 ns supply ramp, against a settled run (project row) | within 50 mV | 14.96 mV | 23.97 mV | 8.89 mV | extracted core |
| CMFB phase margin (double injection, whole top, switches frozen) | at least 45 deg | 59.5 deg | 60.0 deg | 62.3 deg | extracted core |
| DSB noise figure, estimate from .noise with the LO switches frozen, referred through the bench's own conversion transient (stretch) | below 15 dB | 24.44 dB | 24.12 dB | 25.11 dB | extracted core |
| IIP3, input-referred in 50 ohm, tones at 2.42 and 2.421 GHz | at least -8 dBm | 11.71 dBm | 9.16 dBm | 13.70 dBm | model |
| model conversion gain against the transistors' | within 1 dB | 0.135 dB | 0.110 dB | 0.154 dB | model, extracted core |
| failures of the logic bench (test_ctrl with the model, Icarus) | 0 | 0 | | | RTL and model |
| outputs unknown after reset, inputs unknown before it (Icarus) | 0 | 0 | | | RTL |
| setup slack, worst of the slow and fast libraries with a 5 % derate | at least 0 | 13.004 ns | | | test_ctrl routed on sky130hd |
| hold slack, the same | at least 0 | 0.145 ns | | | test_ctrl routed on sky130hd |
| routing violations | 0 | 0 | | | test_ctrl routed on sky130hd |

The corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, resistors and capacitors high) and fast (ff, 1.98 V, 105 C, resistors and capacitors low). The logic rows take no process corner. The flow times test_ctrl at the kit's ss_n40C_1v60 and ff_100C_1v95 libraries, one at a time.

signoff/kenduo_core.toml signs off the drawn core alone: DRC in the kit's KLayout deck and in Magic's full rules, LVS, the extraction, and conversion gain with the extracted core in the whole circuit (the same figures as above). signoff/kenduo.toml holds every row of the specification. Both runs ended SIGNOFF PASS, and the four planted faults were caught: a Q-switch finger on the wrong LO line in the layout (LVS), the start-up sense device on the wrong gate line (startup_fast_ramp), an RF gate-bias resistor landing on the other side (model_agreement) and the I and Q state bits exchanged in the test logic (logic_bench). The noise row misses its stretch limit, which gates nothing, and stands in signoff/pending with its figures and three recorded attempts (Kenduo noise figure estimate). In its table signoff labels every row of signoff/kenduo.toml "met on the schematic", the core's as well; the run folders' cells.spice hold the extracted core.

Outside CI, `make iip3-transistors` gave an IIP3 of 9.573 dBm on the transistors with the extracted core at tt (commit 2f9a9cb), against 10.552 dBm from the model (doc/model.rst). With 30 samples the IF offset sigma read 6.36 to 7.30 mV at the four crossings of the ranges (extracted core, `signoff sim crossings/kenduo_crossings.toml offset` at commit 8a2fa1e, doc/crossings.rst). Those runs show the row passing on their seeds, not a margin. Runs of the design review of the landed specification with 120 samples at tt, outside CI, gave 8.29 mV with the extracted core and 7.95 mV with the schematic core, and blocks of 30 seeds ranged from 7.25 to 10.45 mV (extracted core). The redesigned circuit (RF devices 320 x 0.4 um, loads 800 um2 with 180 ohm of degeneration) gives 5.779, 5.819 and 5.429 mV at tt, slow and fast over 120 samples with the extracted core, against the 6.4 mV that keeps any 30 seeds under 8 mV, and 5.914 mV at slow_cold_high_vdd, the crossing with the largest 10-sample figure. Its blocks of 30 seeds read 4.32 to 6.66 mV (`make offset-samples`, and the same target with OFFSET_CONFIG=crossings/kenduo_crossings.toml OFFSET_CORNERS=slow_cold_high_vdd, on the circuits of commit e7df895, outside CI). The same runs on commit fcd4337, which has the core's wiring redrawn for resistance (drawing of bc84044), give 5.779, 5.818, 5.429 and 5.914 mV. With the RC-extracted core, `make rc-conv` gives 7.642 dB at tt and 6.098 dB at fast_passives_high (commit e7df895), the latter below the 7 dB aimed at and listed in signoff/pending. The redraw of the core's wiring in commit bc84044 gives 7.816 dB at tt and 6.283 dB at fast_passives_high (`signoff sim long/kenduo_rc.toml conv_rc`, Kenduo mixer core layout, Series resistance), still below 7 dB at that crossing after three recorded attempts. At the four crossings every row holds except the stretch noise row, with the worst rejection sample at 27.3 dB (Crossings, Results).

## Commands

| command | what it does |
|---|---|
| `make conv` | the main job, the conv bench at the typical corner, nominal (about 2 CPU minutes) |
| `make conv-samples` | the conv bench with the rejection row's 10 mismatch samples at the typical corner |
| `make sim BENCH=cmfb CORNER=slow` | one bench at one corner |
| `make model CORNER=slow` | the model bench at one corner: block simulations, model parameters and the two-tone IIP3 |
| `make agreement CORNER=slow` | the model's conversion gain against the transistors' at one corner |
| `make iip3-transistors` | the two-tone test on the whole circuit at tt, outside CI (about 15 CPU minutes) |
| `make logic` | the logic bench and the reset test in Icarus |
| `make flow` | test_ctrl through the OpenROAD flow on sky130hd, with its slack and routing violations |
| `make layout` | draws the mixer core into build/layout/mixer_core.gds (with `PYTHON_EXE`, which needs the klayout module) |
| `make crossings` | every bench once at the four crossings of the ranges, 10 samples where a row has any (outside CI) |
| `make datasheet COMMIT=... RUN=... PLOT_PYTHON=...` | the datasheet's tables and plots from a sign-off run of kenduo (plots need matplotlib) |
| `make test` | the README's test command, which `.ci/run` calls after installing the tools: both configurations whole, each followed by its benches' time, with the unit tests running beside them |

In the run of 4009fc2 the benches took 793 s in kenduo_core and 6964 s in kenduo (conv 2254 s, offset 1907 s, test 675 s, model 513 s, cmfb 496 s, agreement 417 s, powerup 384 s, noise 220 s, flow 65 s), summed over corners and samples. A deck run is one ngspice thread, and a command bench is counted by its wall time. The whole of `.ci/run` took 19 min 38 s of wall time on 8 cores with no other simulation on the machine. The runs of commits 032f3c6 and 3bde90f, which shared the machine with up to seven other simulations, took 30 min 20 s and 29 min 52 s.

## Tools

The project needs `signoff`, the sign-off command installed on the design machines (`signoff help`), together with ngspice (with its Icarus Verilog co-simulation library), Icarus Verilog (which also runs the model and the logic bench), Python 3 with NumPy and the klayout module (which draws the core), Magic, Netgen and KLayout, which signoff runs for DRC, LVS and extraction, and OpenROAD with Yosys and the OpenROAD flow scripts (`FLOW_HOME`, /opt/orfs/flow on the design machines), which the flow bench runs. The datasheet's plots need matplotlib, which CI does not use. Only a run whose last line reads SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has every failure on the pending list.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and the analog top kenduo.spice |
| layout/ | core.py, which draws the mixer core from kit layers, and figure.py, which draws its PNG from the GDS |
| rtl/ | test_ctrl.sv, the test-mode sequence and register |
| model/ | kenduo.sv, the real-number model of the whole IP, and the testbench top of the model runs |
| flow/ | the OpenROAD flow's design configuration, constraints and slack report for test_ctrl |
| benches/ | ngspice decks run by the sign-off configuration, and the logic bench and reset test |
| scripts/ | measurements that the benches call after a run, the model, agreement, logic and flow benches, the datasheet's generators and the CI time report |
| signoff/ | the two configurations, the locked limits and the pending list |
| crossings/ | the configuration that adds the crossings of the ranges as corners, for `make crossings` |
| long/ | the configuration of benches too long for CI, for `make iip3-transistors` |
| tests/ | unit tests of the measurements, and the planted faults |
| doc/ | the datasheet, design notes, the model, test logic and noise estimate manuals, the review table and the design failures met |
