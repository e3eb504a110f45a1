Design review
=============

The architecture was reviewed before design work began. Each finding below names the case that failed on paper, how serious it was, what the design does about it and the run that covers it. Findings C1 and C2 came from a second review of the plan and were checked by simulation here.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Standard pfet_01v8 loads need their gates near 0.05 V at ss, 1.62 V, -40 C, below the range of a five-transistor CMFB amplifier, so the IF common mode collapses.
     - blocks function
     - Loads are pfet_01v8_lvt with poly source degeneration.
     - cmfb bench at every corner, which prints the load-gate voltage and the amplifier's output range.
   * - R2
     - A standard-threshold triode tap with its gate on VSS is below threshold at 0.6 VDD, so the sense node sits behind megohms.
     - blocks function
     - The tap is pfet_01v8_lvt, at least five times R_D.
     - cmfb bench, which prints the tap resistance at the slow and fast corners.
   * - R3
     - A resistor replica scales its drop as 1/(mu R) across corners and cuts the RF pairs off at ff, 105 C.
     - blocks function
     - No tail source. The I pair sits on VSS and the bias block's replica copies one whole conducting path.
     - conv bench at every corner.
   * - R4
     - With the switch sources at 0.35 V, complementary gates crossing near 0.5 V leave both switches of a pair off at every edge at the slow corner.
     - breaks a row
     - Switch sources at VSS and more buffer gain.
     - lo_chain bench at the slow corner, which prints the minimum gate high level and the crossing level; conv at the slow corner.
   * - R5
     - Force gates ahead of the coupling capacitors let a forced state decay in about 12 ns.
     - blocks the test mode
     - The force gates act after the last coupling capacitor, on nodes that lo_buffer brings out as ports (now the second stage's inputs, see A1).
     - test bench at every corner with mismatch, which prints the four force-node levels as each of the four strobes starts, and each state's lowest forced-high and highest forced-low level.
   * - R6
     - A plain loop break at the CMFB amplifier output unloads the dominant pole and gives a false margin.
     - breaks a row
     - Tian's double injection at that node, and a closed-loop common-mode step.
     - cmfb bench at every corner, with the step's overshoot printed beside the margin.
   * - R7
     - The offset budget ignored the kit's mismatch multipliers at short length and the poly head resistance mismatch.
     - breaks a row
     - RF devices of 40 um2, degeneration resistors 20 um wide, load devices of at least 400 um2.
     - offset bench, 30 samples at every corner.
   * - R8
     - Body effect with sources near 0.5 V caps Gm near 7.9 mS and leaves no gain margin at the worst corner.
     - costs margin
     - Sources near 0.1 V, Rs = 50 ohm.
     - conv bench at every corner.
   * - R9
     - With 2 x 100 ohm degeneration the noise figure estimate is 16 to 17 dB.
     - costs margin (stretch row)
     - Rs = 50 ohm.
     - noise bench, printed met or not.
   * - R10
     - The CPU budget left out the model fault, the analog configuration and the other faults.
     - costs margin (CI limit)
     - Short benches, the offset bench on a fixed short window, and each bench's time printed in the CI log. The planted circuit fault reruns the agreement bench rather than the model bench, because no plausible slip outside the drawn core moves the model's intercept past its limit (Kenduo real-number model, Planted fault).
     - CI log.
   * - C1
     - The 1.22 GHz response comes from asymmetry, mostly the duty error of the switching waveforms, yet the conv bench runs without mismatch. A mean of m in the I switching function gives a response of about m, so 25 dB needs m below 0.056 (a duty error of 2.8 %). The nominal conv runs read 44 to 104 dB.
     - breaks a row (false pass)
     - A project row holds the rejection at 25 dB over 10 fixed-seed mismatch samples at the typical corner, with the LO buffers and the core both varied. The first LO buffer gave 25.6 dB in its worst sample, with a duty error sigma of 0.9 % (I) and 0.7 % (Q) in the lo_chain bench. Stages 1 to 3 of the buffer are now twice as wide, which gives 0.55 % and 0.43 % and a worst sample of 30.9 dB.
     - conv bench, row lo_rejection_mismatch; lo_chain bench with mismatch samples outside CI.
   * - C2
     - An RF device of at least 0.5 um length at 15 mS holds about 1 pF at its source, so the pair whose tail opens keeps conducting for much of the 208 ps half period and cancels the other pair.
     - breaks a row
     - Found in simulation as well (see the design failures). The RF devices are 200 x 0.2 um, which keeps the 40 um2 area, and the differential load was raised to recover the gain. The offset was rerun with the kit's mismatch at that length.
     - conv bench at every corner; offset bench, 30 samples at every corner.

Review of the first cut
-----------------------

The first whole circuit was read against its netlists, benches and CI run, and each case below was shown by a run. Finding A1 is the change of the LO buffer that F4 led to, which moves the force gates, and it was checked against the cases of findings R4, R5 and C1. The figures in the fix column come from runs outside CI whose folders were not kept: F1's from the offset bench run out to 200 ns on the circuits of commit 4f0888f (the core and the first LO buffer as schematics), A1's from the lo_chain and conv benches on the same circuits with the buffer changed (schematics), and F4's as its line says. The rows in the last column ran in the CI run of commit e924376, whose figures are in the last section.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - The offset bench averaged over 20 to 40 ns, before the IF had settled. In 10 samples at tt the average moved by up to 2.8 mV by 80 to 100 ns, and the sigma rose from 5.72 to 6.09 mV.
     - breaks a row (false margin)
     - The run lasts 120 ns and reads the offset over 105 to 120 ns. The change from the window 90 to 105 ns is a judged figure in every sample, at most 0.1 mV. In 30 samples at each corner out to 200 ns, the worst sample settled to 0.1 mV between 60 and 67 ns.
     - offset bench, rows if_offset, if_offset_corners and if_offset_settled, 30 samples at every corner.
   * - F2
     - The CMFB loop's margin was shown around a stand-in stack at 1 mA a side, not the mixer core at about 1.24 mA a side with its tails and switches.
     - breaks a row (unshown)
     - The double injection and a 10 mV reference step run on the whole circuit with the switches frozen by the force gates, and the step runs again with the LO running. The reference is driven through 1 kohm against the divider's 24 kohm, which moves the amplifier's reference input and leaves the loop itself unchanged. Levels are averaged over whole LO periods and overshoot is read on a one-period running average.
     - cmfb bench at every corner, row cmfb_stability, with both overshoots printed.
   * - F3
     - Only conv had been run at the crossings of the ranges.
     - costs margin (unshown)
     - Every bench was run at four crossings with 10 samples where a row has any. The IF offset sigma of 10 samples read 8.33 mV at one crossing, above the limit, and 7.90 and 7.99 mV at two others. With 30 samples it read 6.36 to 7.30 mV at the four crossings (commit 8a2fa1e, extracted core). No row for the offset at the crossings stands on the pending list, and neither count shows margin, since 120 samples at tt read 8.29 mV with the extracted core in runs of the design review of the landed specification (Crossings, Results).
     - ``make crossings``, recorded in the crossings note.
   * - F4
     - The 1.22 GHz rejection with mismatch read 30.9 dB worst of 10 at tt and 26.2 dB at ff, 105 C, 1.62 V. Worst of 30, it read 24.5 and 22.3 dB.
     - costs margin
     - The LO buffer's second stage is AC-coupled and self-biased (A1), which cut the duty sigma at that crossing from 0.61 and 0.77 % to 0.15 and 0.20 % (I and Q). The conv bench read part of its window before the IF had settled, so the RF tone now starts 100 ns after the LO and the drift across the window is judged. Worst of 30 samples with the extracted core it now reads 36.1 dB at tt (sample 9) and 35.1 dB at ff, 105 C, 1.62 V (sample 10), from ``signoff sim`` of the conv bench with ``--samples 30`` on the circuits of commit 080ac77, outside CI.
     - conv bench, rows lo_rejection_mismatch and conv_settled_mismatch, 10 samples at tt in CI; 30 samples at tt and at the crossing outside CI.
   * - F5
     - No run showed the whole circuit reaching its operating state from a supply ramp.
     - breaks a row (unshown)
     - A power-up bench ramps the supply of the whole circuit over 100 ns with the LO running and compares the IF common mode 400 ns after the ramp with a run started from the operating point.
     - powerup bench, rows powerup_if_cm and powerup_settled at every corner.
   * - F6
     - Three readers of wrdata files with different checks stood beside the tone reader.
     - style
     - One reader in scripts/measure.py serves every post script and keeps every check that the four made.
     - unit tests of scripts/measure.py and of each post script.
   * - A1
     - With stage 2 AC-coupled, a force on the first inverters' inputs no longer reaches the switches, the stage-2 self-bias is a second slow node after the LO starts, and its own duty of 52 to 55 % lengthened the gates' overlap and cost 0.5 to 1.2 dB of gain.
     - blocks the test mode
     - The force gates act on the second stage's inputs, from which the chain is DC-coupled to the switches. The driver pull-up was cut from 26 to 16 um. The stage-2 node settles to 0.3 mV within 20 ns of the LO starting, well inside the offset and conv windows.
     - test bench, rows test_states and test_states_corners, 10 samples at every corner; lo_chain bench rows on the gate levels; offset and conv settling rows.


Review of the landed specification
----------------------------------

With every row built and signed off, the landed state was reviewed again, and each case below was shown by a run outside CI. The fix column gives the figures of runs on the redesigned circuit, where they were made, and says what is still unmet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - G1
     - The offset row passed on its seed set: 120 samples at tt gave 8.29 mV with the extracted core, and blocks of 30 seeds ranged from 7.25 to 10.45 mV. The RF devices set about 70 % of the variance.
     - breaks a row (false pass)
     - RF devices 320 x 0.4 um as four binned instances each, RF degeneration 40 um wide, loads 800 um2 with 180 ohm of degeneration, and a CMFB tail of three units so the offset window stays settled (design failures, RF device area and offset window). ``make offset-samples`` on the circuits of commit e7df895 (load degeneration 180 ohm) gives 5.779, 5.819 and 5.429 mV at tt, slow and fast over 120 samples with the extracted core, against 6.4 mV, and 5.914 mV at slow_cold_high_vdd, the worst crossing; the blocks of seeds 1-30, 31-60, 61-90 and 91-120 stay within 4.32 to 6.66 mV. With 240 ohm (commit b4ae9e6) the same runs gave 5.593, 5.760, 4.861 and 5.884 mV, and with the wiring redrawn for resistance (commit fcd4337, the drawing of bc84044) 5.779, 5.818, 5.429 and 5.914 mV.
     - ``make offset-samples`` outside CI; rows if_offset, if_offset_corners and if_offset_settled with 30 samples in CI.
   * - G2
     - Capacitance-only extraction leaves out about 10 ohm in series with each degeneration resistor, so with RC the stack carried 20 % less current.
     - costs margin
     - The bias replica feeds one twentieth of the stack and carries an estimate of the series resistance read from an RC extraction of the core as drawn for the landed specification, 9.6 ohm beside each degeneration resistor and 13 ohm in the switch and ground path, scaled like the replica. The core's wiring was redrawn for resistance (commit bc84044: three licon cuts on every RF gate pad, two on the switch pads, tail feeders on met3), which leaves 4.1 and 4.5 ohm on the tails and about 35 ohm from each gate port to a device's fingers in the RC extraction, most of it in the diffusion contacts and the lumped finger poly. With the RC-extracted core the conv deck gives 7.816 dB at tt and 6.283 dB at fast_passives_high, against 7 dB (``signoff sim long/kenduo_rc.toml conv_rc`` on the drawing of bc84044; 7.642 and 6.098 dB on e7df895). Metal shunts on the switch columns lowered the resistance further but added capacitance and gave 6.089 dB, so they were not kept (design failures). Three attempts are recorded and the crossing stays unmet.
     - ``make rc-conv`` outside CI, under a bench of its own with a 60-minute bound; fast_passives_high listed in signoff/pending as rc_conversion_gain.
   * - G3
     - One VSS label at a corner of a thin ring, the stack current returned at the bottom, RF taps on the top and each output's RF devices on one side gave -1.55 mV of nominal offset at tt with RC.
     - costs margin
     - A VSS pin on the axis under the I pair, the RF taps on a tie of their own that meets VSS only at that pin, OUT_N strips outermost and OUT_P inner on both sides, resistors as mirrored halves, and tail and gate collectors fed at their midpoints (layout manual). The OUT_P track is widened so that both outputs have the same wiring resistance. The nominal RC offset is +0.539 mV at tt and +0.694 mV at fast on the drawing of bc84044 (+0.530 and +0.689 mV on the drawing of 711bfb1 with the circuits of e7df895), above the 0.3 mV aimed at, and the run decks show that the rest comes from where the RC netlist puts the gate nets' wiring capacitance (+0.083 and +0.085 mV with the terminal's share moved to the gate ports, layout manual).
     - ``signoff sim long/kenduo_rc.toml offset --samples 0`` at tt and fast, outside CI; tests/test_layout_centroid.py; listed in signoff/pending as rc_offset_nominal, a tool row.
   * - G4
     - Two via2 cuts carried 1.22 to 1.76 mA on each IF port against 0.48 mA a cut at 90 C, and the LO and RF ports had one cut.
     - breaks the product (electromigration)
     - Every port and stack net is budgeted at the fast corner and 105 C with a 1.25 margin (layout manual, port budget), with at least two cuts on every port.
     - tests/test_layout_ports.py, with a planted case of too few cuts.
   * - G5
     - RF gates contacted on one side left about 63 ohm of gate poly a device, not extracted.
     - costs margin (stretch row)
     - Every RF finger is contacted at both ends, which leaves about 8.0 ohm a device, carried as an estimate in the noise figure.
     - noise bench, gate_resistance_ohm printed.
   * - G6
     - The noise estimate was referred through the frozen gain at 100 MHz and left out the flicker that stays at the IF.
     - breaks a row (false figure)
     - The noise bench reads .noise at 20 MHz with the switches frozen and refers it through its own conversion transient, with the contributors and what it leaves out in the noise manual. It gave 23.19, 22.42 and 23.77 dB at tt, slow and fast with the core before its redraw (commit 719a0d5), and three recorded attempts left the best at 22.62 dB (schematic, tt). With the present circuits (commit e7df895) CI gives 24.44, 24.12 and 25.10 dB (run of .ci/run on commit 3bde90f).
     - noise bench at every corner; stretch row listed in signoff/pending.
   * - G7
     - The RF devices (w=200 nf=16) and the loads (w=400) found no bin in the kit's standard ngspice library.
     - breaks the product (integration)
     - Every device is inside a bin, split into separate instances. Without LO the buffers' coupling capacitors leave their latch state to the solver, so the point where every switch gate sits near VDD (IF common mode near 0.86 V) is also a solution of the operating point. ngspice reached it with its own defaults up to commit b4ae9e6 and with the kit's initialisation at b4ae9e6, and reaches a latched state, with the IF common mode at 0.6 VDD, in both modes at commit e7df895, where the test holds both.
     - tests/test_kit_library.py in CI.
   * - G8
     - Records claimed more than their runs showed (the crossings' offset, a 9 % margin, the force levels at each strobe).
     - breaks the record
     - The records say what their runs show, the margin claims give the 120-sample figures, and the test bench measures the force nodes at all four strobes.
     - test bench figures; the crossings note and the README.
   * - G9
     - The typical supply was 6.04 mA against the 5.5 mA expected.
     - costs margin
     - LO buffer stages 1 and 2 at half width and a smaller third stage. The extracted core gives 5.427 mA at tt in the runs of .ci/run on commits 032f3c6 and 3bde90f, and 5.429 mA in the run on commit 4009fc2, with the wiring of bc84044.
     - row supply_current_expected in CI; lo_chain rows on the gate levels.

Figures the review asked for
----------------------------

These figures are printed in the run logs of the benches named, in the CI run (`.ci/run` in a clean clone) of commit e924376. The offset, test, cmfb, conv, powerup and noise benches simulate the whole circuit with the extracted mixer core and the other blocks' schematics. The lo_chain bench is the LO chain alone (schematics), loaded by discrete switch devices of the core's sizes, without the core's gate wiring. The worst of 30 rejection samples that F4 asked for was run outside CI (Review of the first cut, F4).

.. list-table::
   :header-rows: 1

   * - finding
     - figure
     - tt
     - slow
     - fast
   * - R1
     - PMOS load-gate voltage (cmfb)
     - 0.880 V
     - 0.630 V
     - 1.115 V
   * - R1
     - CMFB amplifier output range (cmfb)
     - 0.18 to 1.79 V
     - 0.06 to 1.62 V
     - 0.32 to 1.96 V
   * - R2
     - resistance of one tap device (cmfb)
     - 12.7 kohm
     - 30.0 kohm
     - 9.6 kohm
   * - R4
     - lowest high level of the switch gates (lo_chain)
     - 1.852 V
     - 1.676 V
     - 2.012 V
   * - R4
     - crossing of the complementary I and Q gates (lo_chain)
     - 1.156 and 1.156 V
     - 0.930 and 0.895 V
     - 1.240 and 1.249 V
   * - R5
     - force nodes at the first and fourth strobes, high and low (test, sample 1; that run measured those two strobes only)
     - 1.741 and 0.028 V
     - 1.557 and 0.023 V
     - 1.921 and 0.034 V
   * - R6, F2
     - phase margin, double injection on the whole circuit with the switches frozen (cmfb)
     - 92.2 deg
     - 94.2 deg
     - 90.1 deg
   * - R6, F2
     - overshoot of a 10 mV common-mode step, switches frozen and LO running (cmfb)
     - 0.96 % and 0.45 %
     - 0.62 % and 0.13 %
     - 1.34 % and 0.83 %
   * - R7, F1
     - IF offset sigma, 30 samples, window 105 to 120 ns (offset)
     - 7.25 mV
     - 7.03 mV
     - 7.29 mV
   * - F1
     - largest change of the offset between the windows 90 to 105 ns and 105 to 120 ns, worst of the 90 samples (offset)
     -
     - 0.0195 mV (sample 4)
     -
   * - F4
     - 1.22 GHz rejection, worst of 10 samples (conv)
     - 36.1 dB (sample 9)
     -
     -
   * - F5
     - IF common mode 400 ns after a 100 ns supply ramp, against a settled run (powerup)
     - 0.011 mV
     - 0.592 mV
     - 0.092 mV
   * - R9
     - DSB noise figure estimate (noise, referred through the frozen gain at 100 MHz as the bench of that run did, since corrected in Kenduo noise figure estimate)
     - 18.7 dB
     - 17.4 dB
     - 20.2 dB
   * - R10
     - bench time, summed over every run (CI log)
     - kenduo 3708 s in all (conv 1555 s, offset 1206 s, test 384 s, cmfb 288 s, powerup 254 s), kenduo_core 352 s; 11 min 49 s of wall time on 8 cores for the whole of .ci/run. With the model, agreement, logic and flow benches and four planted faults, the CI run of commit 589e320 took kenduo 6388 s (model 506 s, agreement 421 s, flow 69 s, logic 3 s, command benches by their wall time), kenduo_core 459 s and 20 min 8 s of wall time
     -
     -
