# Kenduo

Kenduo is a subharmonic double-balanced downconversion mixer on SKY130 (sky130A, 1.8 V devices) for a 2.4 GHz direct-conversion receiver. Two cross-coupled, source-degenerated RF pairs sit above a stacked quadrature LO switch network, so the RF is multiplied by a square wave at twice the 1.2 GHz LO. The IF lands at 20 MHz, and LO that leaks into the RF port mixes to 1.2 GHz instead of DC. A production test mode forces the four static I/Q states, offsets the RF pairs by 50 mV and latches the sign of the IF into a four-bit register.

```
 LO_P/N -> lo_ppf -> I -> lo_buffer (I) --\        lo_force (I), lo_force (Q) at the buffers' first inverters
                   -> Q -> lo_buffer (Q) ---> mixer_core <- rf_input <- RF_P/N
                                               |  (I pair, Q pairs, RF pairs)
          bias (constant gm, start-up, replica) +
                                               v
                        load_cmfb (PMOS loads, R_D, triode tap, CMFB) -> IF_P/N
                                               v
                     test_ctrl (SystemVerilog) <-> strongarm (test only)
```

## Results

Every figure below is from the CI run (`.ci/run` in a clean clone, which calls `make test`) of commit e924376. The mixer core is drawn (layout/core.py) and simulated from its capacitance-only extraction; the other blocks are simulated from their schematics, with junction areas. So "extracted core" below means the whole circuit with the extracted mixer core. The real-number model is not built yet.

| row | limit | tt | slow | fast | netlist |
|---|---|---|---|---|---|
| conversion gain, RF port to differential IF | at least 6 dB | 8.872 dB | 9.128 dB | 9.072 dB | extracted core |
| 1.22 GHz response below the 2.42 GHz response, nominal | at least 25 dB | 73.0 dB | 71.9 dB | 53.8 dB | extracted core |
| the same, 10 mismatch samples (worst) | at least 25 dB | 36.1 dB | | | extracted core |
| IF offset sigma, 30 mismatch samples | below 8 mV | 7.25 mV | 7.03 mV | 7.29 mV | extracted core |
| test states that latch the expected sign (every sample of 10) | 4 | 4 | 4 | 4 | extracted core |
| supply current, LO running | below 11 mA at tt | 6.04 mA | 3.53 mA | 9.91 mA | extracted core |
| start-up ratio, 100 ns ramp | 0.9 to 1.1 | 1.000 | 1.000 | 1.000 | bias schematic |
| start-up ratio, 1 ms ramp | 0.9 to 1.1 | 1.000 | 1.000 | 1.000 | bias schematic |
| IF common mode 400 ns after a 100 ns supply ramp, against a settled run (project row) | within 50 mV | 0.011 mV | 0.592 mV | 0.092 mV | extracted core |
| CMFB phase margin (double injection, whole top, switches frozen) | at least 45 deg | 92.2 deg | 94.2 deg | 90.1 deg | extracted core |
| DSB noise figure, estimate from .noise with the LO switches frozen (stretch) | below 15 dB | 18.7 dB | 17.4 dB | 20.2 dB | extracted core |
| model IIP3 | at least -8 dBm | not built | | | |
| model against extracted conversion gain | within 1 dB | not built | | | |

The corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, resistors and capacitors high) and fast (ff, 1.98 V, 105 C, resistors and capacitors low). signoff/kenduo_core.toml signs off the drawn core alone: DRC in the kit's KLayout deck and in Magic's full rules, LVS, the extraction, and conversion gain with the extracted core in the whole circuit (the same 8.872, 9.128 and 9.072 dB); that run ended SIGNOFF PASS. signoff/kenduo.toml ended SIGNOFF OPEN: the model, agreement, logic and flow rows are not built, and the noise figure misses its stretch limit. All of these stand in signoff/pending, with the IF offset at the crossings of the ranges (Crossings, in doc/), which reads up to 8.33 mV with 10 samples. In its table signoff labels every row of signoff/kenduo.toml "met on the schematic", the core's as well; the run folders' cells.spice hold the extracted core.

## Commands

| command | what it does |
|---|---|
| `make conv` | the main job, the conv bench at the typical corner, nominal (about 2 CPU minutes) |
| `make conv-samples` | the conv bench with the rejection row's 10 mismatch samples at the typical corner |
| `make sim BENCH=cmfb CORNER=slow` | one bench at one corner |
| `make layout` | draws the mixer core into build/layout/mixer_core.gds (with `PYTHON_EXE`, which needs the klayout module) |
| `make crossings` | every bench once at the four crossings of the ranges, 10 samples where a row has any (outside CI) |
| `make test` | the README's test command, which `.ci/run` calls after installing the tools: unit tests, then both configurations whole, each followed by its benches' CPU time |

In the CI run of e924376 the benches took 352 s of single-thread ngspice time in kenduo_core and 3708 s in kenduo (conv 1555 s, offset 1206 s, test 384 s, cmfb 288 s, powerup 254 s), and the whole of `.ci/run` took 11 min 49 s of wall time on 8 cores.

## Tools

The project needs `signoff`, the sign-off command installed on the design machines (`signoff help`), together with ngspice (with its Icarus Verilog co-simulation library), Icarus Verilog, Python 3 with NumPy and the klayout module (which draws the core), and Magic, Netgen and KLayout, which signoff runs for DRC, LVS and extraction. Only a run whose last line reads SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has every failure on the pending list.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and the analog top kenduo.spice |
| layout/ | core.py, which draws the mixer core from kit layers, and figure.py, which draws its PNG from the GDS |
| rtl/ | test_ctrl.sv, the test-mode sequence and register |
| benches/ | ngspice decks run by the sign-off configuration |
| scripts/ | measurements that the benches call after a run, and the CI time report |
| signoff/ | the two configurations, the locked limits and the pending list |
| crossings/ | the configuration that adds the crossings of the ranges as corners, for `make crossings` |
| tests/ | unit tests of the measurements, and the planted faults |
| doc/ | design notes, the review table and the design failures met |
