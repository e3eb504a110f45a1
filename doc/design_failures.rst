Design failures
===============

Each entry gives a failure met while the first cut was designed, its cause and the fix. Figures are from schematic simulations at the corner named.

Conversion gain below the limit with the planned load
-----------------------------------------------------

The whole circuit gave 5.9 dB at the typical corner (conv bench, tt) with a differential load of 1.7 kohm, against 9.9 dB in the plan's budget. Two causes were found. The RF pair whose tail is switched off keeps conducting while its own current charges its source node (about 0.6 pF with the switch drains), so for much of each 208 ps half period of 2fLO both pairs conduct and their signal currents cancel. A core run with ideal LO squares showed the off pair still carrying 0.05 to 0.1 mA against 0.32 mA in the on pair. In that run, with a fixed gate bias, the same effect also doubled the stack's average current over its static value. In the whole circuit, with the replica setting the bias, the average is 1.1 to 1.2 times the static current (2.5 mA against 2.0 mA at tt). The second cause is that the output resistance of the stack and loads brought the single-ended load to about 0.65 kohm instead of 0.75 kohm. A shorter RF device (200 x 0.15 um or 100 x 0.15 um) gave no more gain than 200 x 0.2 um at equal current, and more stack current gave only 0.3 dB for 20 % and 0.4 dB for 40 % more replica current. The differential load R_D was doubled to 3.4 kohm, which gave 9.36 to 9.66 dB across the three corners with the first LO buffer and 9.05 to 9.75 dB with the wider one.

Polyphase filter with a floating centre node
--------------------------------------------

The four shunt elements of the RC-CR filter were first joined at a floating node. Q_P, Q_N and that node then had no DC path, and the operating point was singular. The shunt elements now return to VSS.

Self-biased inverters without gain at the slow corner
-----------------------------------------------------

With standard devices, a self-biased inverter at ss, 1.62 V and -40 C draws about 1 uA at its trip point, because the two thresholds add up to nearly the supply, so it has no gain at 1.2 GHz. The first two stages of each LO buffer use a low-threshold PMOS, which raises the current to about 11 uA per um of NMOS width.

LO buffer outputs crossing near VSS
-----------------------------------

The first sizing of the LO buffer gave each single-ended output about 39 % duty at the slow corner. The differential duty was exact, but OUT_P and OUT_N crossed at 0.11 V, so both switches of a pair were off at every edge. The stages were rebalanced and the drivers given a PMOS to NMOS ratio of 4.3, which raised the crossing to 0.88 V at ss.

CMFB margin with a smaller Miller capacitor
-------------------------------------------

A 0.24 pF compensation capacitor from the CMFB amplifier output to each IF node left 61 degrees of margin at the slow corner and 7 to 15 % overshoot in the common-mode step, because the IF common-mode pole stays low. The capacitor is 0.45 pF, which gives 86 to 90 degrees.

No node for the loop-gain probe
-------------------------------

The CMFB amplifier output drives the load gates directly, so a bench could place no series probe at that node. A 50 ohm poly link between the amplifier output and the load gates was added, and the cmfb bench puts its probe source across it. The link must stay in the layout.

LO buffer duty error from the trip mismatch of its first two stages
-------------------------------------------------------------------

With the kit's mismatch, the first LO buffer (stages 1 and 2 DC-coupled, one self-bias at stage 1) gave a worst 1.22 GHz rejection of 24.5 dB in 30 samples at tt and 22.3 dB at ff, 105 C, 1.62 V (conv bench on the schematic, 50 to 250 ns window). Runs with mismatch in one block at a time put almost all of the duty error in the buffers (duty sigma 0.61 % and 0.77 % for I and Q at that crossing), and there in the trip mismatch between stages 1 and 2, which A1's swing of about 0.27 V peak turns into a duty error. Stage 2 is now AC-coupled through 0.3 pF and self-biased through 50 kohm, so each stage centres on its own trip point, and the duty sigma fell to 0.15 % and 0.20 %. These runs were made outside CI with ``signoff sim`` (conv and lo_chain benches) on the circuits of commit 4f0888f, the core a schematic, with the buffer changed in place; the run folders were not kept.

Second self-bias moved the gate crossing
----------------------------------------

The self-biased second stage averages its own nearly rail-to-rail output, so its duty settles near its trip point over VDD, 52 to 55 %. Each switch gate then stayed high longer, the complementary gates crossed higher (0.86 to 1.13 V at the slow corner), both switches of a pair overlapped longer, and the conversion gain fell by 0.5 to 1.2 dB. The driver pull-up was cut from 26 to 16 um, 2.7 times the pull-down, which brought the crossing back to 0.90 to 0.93 V at the slow corner and restored the gain. These figures came from the lo_chain bench (schematics) and the conv bench with the core's schematic, run outside CI on the circuits of commit 4f0888f with the buffer changed in place; the run folders were not kept. The CI run of commit e924376 reads the crossing at 0.93 and 0.89 V at the slow corner.

Force gates behind a coupling capacitor
---------------------------------------

With a capacitor after stage 1, a forced level on the first inverters' inputs no longer reaches the switches, because the second coupling blocks it and stage 2's self-bias pulls its input back to the trip point within a few nanoseconds. The force gates now act on the second stage's inputs, from which the chain is DC-coupled to the switch gates.

Conversion gain window read before the IF settled
-------------------------------------------------

The conv bench started the LO and the RF tone together from the operating point without LO, and read the 50 to 250 ns window. The IF common mode then falls by about 0.3 V at ff, 105 C, 1.62 V, and settles only after about 100 ns through the slew-limited CMFB amplifier, and the differential IF drifts with it by up to 3 mV in a mismatch sample. The drift leaked into the 20 MHz bin, so the rejection with mismatch read 26.6 dB in its worst sample where the settled circuit gives 35.6 dB (run with the RF tone off: 791 uV at 20 MHz in the 50 to 250 ns window, 1.5 uV from 150 ns on). The RF tone now starts 100 ns after the LO, the window is read 50 to 250 ns after the tone starts, and the change of the IF average between the window's two halves is a judged figure (conv.if_drift_mv, at most 0.1 mV). These figures came from ``signoff sim`` of the conv bench outside CI on commit 417e9c0, whose configuration simulates the extracted core; the run folders were not kept.

Dummy fingers that doubled the junction areas
---------------------------------------------

The first core layout ended each transistor strip in a shorted diffusion dummy. The extraction gives a device whose terminals are all one net the whole junction area of that net, so x_p, x_n and the RF sources carried nearly twice their drawn junction area (x_n 49.2 um2 against 26.4 um2). The dummies are now field poly 0.1 um beyond each strip end, which also removed 14 devices from the simulated netlist. The areas are those of the extraction of the first drawing (commit 7dd103a), read outside CI.

Tails mismatched by the resistor order
--------------------------------------

With the degeneration resistors' tail heads toward the axis, tail_b's heads faced the source heads of the other pair while tail_a's faced each other, and the wiring capacitance of the two tails differed by 19 %. The outer resistors were reordered so that the tail heads of each side face each other 3 um apart, which brought the difference to 0.6 %. Both figures are from extractions outside CI, of the first drawing (commit 7dd103a) and of commit 43187b7.

Tap ring corners in the local interconnect
------------------------------------------

The li pieces of the substrate tap ring met at the corners 0.08 um apart, which Magic's rule li.3 refuses. The side pieces now run through the corners.

Time steps beating with the LO
------------------------------

In the CMFB bench's step with the LO running and in the settled power-up run, a 20 ps maximum step beat with the 1.2 GHz LO and put 2.2 mV peak-to-peak of false ripple on the common mode averaged over each LO period, so the settling checks failed. The ripple was 0.68 mV at 15 ps, 0.055 mV at 12.5 ps and 0.027 mV at 10 ps, so those runs use 10 ps. The offset bench keeps 20 ps, because it reads only the differential, where the effect is about 0.01 mV. These runs were made outside CI with ``signoff sim`` on the circuits of commit 4f0888f (the core and the first LO buffer as schematics) with the benches being written; the run folders were not kept.

Common-mode windows that started too early
------------------------------------------

The CMFB step with the LO running was first placed at 150 ns, and at the slow corner its two level windows differed by 0.104 mV, because the IF common mode creeps for about 200 ns after the LO starts, mostly through VB_RF and the RF gate network. The step is now at 250 ns. The power-up bench's settled run first lasted 150 ns and changed by 0.93 mV between its windows at tt, against a 1 mV check, so it now lasts 200 ns. These runs were made the same way, on the circuits of commit 4f0888f with the core as a schematic.

RF device area that bought little offset
----------------------------------------

Doubling the RF devices' gate area was expected to cut their share of the IF offset by about a third, as the kit's threshold mismatch falls with the square root of the area and its short-length factor. It did much less. With 30 fixed-seed samples at tt and every device outside the group frozen by a very large mult, the RF devices alone gave 6.16 mV at 280 x 0.3 um (conversion gain 9.73 dB) and 5.08 mV at 320 x 0.4 um (8.45 dB), where the review's run of 200 x 0.2 um read 7.41 mV. The offset followed the gain more than the area, because each pair keeps conducting after its tail opens while its source node charges, and during that time its devices are near weak inversion, where a threshold difference moves a larger share of their current. A larger device brings more source capacitance and so more of that time. The loads were the group that could still be cut at no gain (next entry). These runs used the offset and conv benches through ``signoff sim --schematic`` on copies of commit 68fbfdd with the sizes changed; the run folders were not kept.

Offset window unsettled with the larger loads
---------------------------------------------

With the loads at 800 um2, raising their degeneration from 120 to 240 ohm cut the loads' share of the offset from 4.18 to 1.70 mV (30 samples, group runs as above), and 120 samples at tt gave 5.44 mV in all, but 109 of the 120 samples moved by more than 0.1 mV between the offset windows, by up to 4.0 mV. The IF common mode starts about 0.27 V high at the operating point without LO, and the CMFB amplifier's 20 uA tail slewed the doubled load-gate capacitance for about 120 ns, so the differential offset was still moving through the window. The tail is now three units (60 uA). In 30 samples at tt the largest change between the windows is 0.0073 mV, and the CMFB phase margin is 63.4 deg at slow and 68.1 deg at fast (cmfb bench, schematic core). These runs were made the same way on copies of commit 0cbb090.

Tail wiring that unbalanced the pairs with RC
---------------------------------------------

In the first redraw each tail reached its two resistors on one side of the axis by feeders of different length, and an RC extraction gave a nominal IF offset of -10 mV at tt, which capacitance-only extraction cannot show. Each tail's resistors now meet on a collector fed only at its midpoint, and the RF gate nets were built the same way after their first trees left -0.6 and then +0.5 mV (``signoff sim`` of the offset bench with ``long/kenduo_rc.toml`` outside CI on the layouts of commits 2d7b0d6 to 8950c1c). The redrawn core still reads 0.553 mV at tt and 0.706 mV at fast, which stands in signoff/pending.

Output wiring and gate-net capacitance under RC
-----------------------------------------------

With the circuits of commit b4ae9e6 (20 pF RF coupling) the RC-extracted core read +0.644 mV of nominal IF offset at tt and +0.835 mV at fast, against -0.018 and -0.032 mV with capacitance only. Runs of the deck with parts of the wiring scaled (mixer core layout manual, Nominal IF offset) found two causes. OUT_P reached its port through 3.24 ohm and OUT_N through 2.49 ohm, because OUT_P's risers climb past the gate rows, and that difference alone gave 0.11 mV. OUT_P's track is now 2.25 um wide, which gives 2.51 ohm on both outputs and +0.530 mV at tt and +0.673 mV at fast (``signoff sim long/kenduo_rc.toml offset --samples 0`` at commit 711bfb1). The rest comes from the extracted netlist, which places a quarter of each gate net's wiring capacitance on one finger's gate terminal, behind about 620 ohm of poly, on a pair A device for GRF_N and on a pair B device for GRF_P. With that quarter moved to the gate tree in the run deck the offset reads 0.061 mV at tt and 0.056 mV at fast. That term does not depend on the wiring's resistance, so no redraw of the gate trees was made for it, and the target of 0.3 mV stays unmet.

Model switching efficiency read from a static gate difference
-------------------------------------------------------------

The model bench read the switching efficiency from the 2fLO drain current with a static difference on the RF gates. With the larger RF devices that reading no longer holds for a signal, because a static difference is carried through each pair's overlap at the 2fLO edges while an RF tone is cancelled there, the same effect that raises the RF devices' share of the offset. The model then read 9.87 dB at tt against 8.51 dB on the transistors, and the agreement row missed at every corner (1.35, 1.64 and 1.10 dB at tt, slow and fast; CI run of commit 7551919, fast from a rerun after the IF-load window moved). The switch run now puts a 10 mV tone at 2.42 GHz on the gates and reads the 20 MHz drain current in two successive windows of one IF period, which gives 0.236, 0.205 and 0.263 dB (``signoff sim`` of the model and agreement benches outside CI). The running-load run in the same bench was still moving by 0.4 % at fast between its windows, so its windows start 50 ns later.

Power-up that outran the RF gate bias
-------------------------------------

With the RF coupling at 10 pF, the CI run of commit 7206d89 read 969 mV on the power-up row at the slow corner, against 50 mV: 400 ns after the supply ramp the IF sat near 0 V. VB_RF carries about 30 pF once the coupling capacitors are counted through the gate-bias resistors, and the replica feed of 0.1 mA charged it at about 2.3 mV/ns, after a bias core that itself started 50 to 100 ns after the ramp at ss and -40 C. While the stack stayed off, the CMFB amplifier drove the load gates toward VDD, and when the stack came on near the end of the run it had to slew them back. A precharge in the bias now adds about 0.2 mA into VB_RF until a wide detector device sees VB_RF some 0.2 V under its working level, and the start-up kick is twice as wide, so the bias core starts within 60 ns of the ramp. The same bench then read 14.2 mV at slow with 10 pF, and 26.6, 16.7 and 9.8 mV at slow, tt and fast with the 20 pF coupling of commit b4ae9e6 (``signoff sim signoff/kenduo.toml powerup`` outside CI, extracted core; the first figure from a run deck with the bias changed). The settled operating point did not move (IF common mode 0.9675 V at slow in both runs).

Loads in triode at the hot, low-supply crossing
-----------------------------------------------

With 240 ohm of load degeneration, ``make crossings`` on the circuits of commit b4ae9e6 gave a conversion gain of 5.868 dB at fast_hot_low_vdd (ff, 105 C, 1.62 V), below the specification's 6 dB, where the earlier circuit with 120 ohm gave 8.09 dB. The stack carries the most current there, so each degeneration resistor dropped about 0.4 V, and with the IF common mode at 0.6 VDD the loads were left about 0.25 V across their channels, less than their overdrive, so they ran in triode and their output resistance fell. The same bench's model and CMFB runs at that crossing also stopped on IF levels that had not settled. The degeneration is now 180 ohm. ``signoff sim crossings/kenduo_crossings.toml conv --corner fast_hot_low_vdd --samples 0`` gave 7.807 dB with 180 ohm and 7.294 dB with 200 ohm, on copies of commit 6d06fb2 with the resistor changed (extracted core, outside CI), and the crossings' other figures below are of 180 ohm (commit e7df895).

Wiring shunts whose capacitance cost more gain than their resistance gave
-------------------------------------------------------------------------

The redraw of commit 5a5c2c4 lowered the RC-extracted tails by 1.1 and 1.6 ohm and x_p and x_n by 0.7 ohm with met2 and met3 shunts on the switch columns and taller tail tracks, but it added about 27 fF to each x net and 35 fF to each tail. With the capacitance-only core the conv bench at fast_passives_high then gave 7.387 dB against 7.651 dB, a loss of 0.26 dB against about 0.1 dB that the resistance was worth, and the RC-extracted core gave 6.089 dB against 6.098 dB (``signoff sim long/kenduo_rc.toml conv_rc --corner fast_passives_high --samples 0``). The shunts and the taller tracks were removed in commit 6d631c1, and commit d3b35bb lowered the tails instead by moving their feeders from met2 to met3 on the same footprint, which adds less than 1 fF to each tail. Across the axis, though, the met3 feeders coupled 0.21 fF more to LOQ_N than to LOQ_P through the LOQ crossing, and the 1.22 GHz rejection at tt fell from 77.0 to 63.0 dB in the sign-off run of commit 4bc4ac1. Commit bc84044 keeps the feeders on met2 between their innermost straps, which restores 76.9 dB at the same series resistance (mixer core layout manual, Series resistance). Wider switch columns with two columns of licon cuts did not help either, because Magic places each column's node at its centre and charges the wider diffusion out to the gate, so a single switch strip read 11.5 ohm a column at 0.65 um against 10.3 ohm at 0.4 um.
