Kenduo mixer core layout
========================

The mixer core is drawn by layout/core.py with klayout.db, from the kit's layers, because sky130A's KLayout PCell library cannot be loaded on the design machines. ``make layout`` writes build/layout/mixer_core.gds, which is never committed. The cell is 47.0 um wide and 77.3 um tall (3633 um2) and holds the ten transistors and four resistors of circuits/mixer_core.spice. The drawing is a mirror image about a vertical axis at x = 0, and symmetry was preferred to area throughout.

.. image:: figures/mixer_core.png
   :width: 45%

The figure is drawn from the GDS by layout/figure.py.

Floorplan
---------

The devices are placed in four rows, one above the other, with a routing channel between each pair of rows. Horizontal tracks in the channels are met2, and the straps that reach them from the rows are met1. A substrate tap ring on met1 surrounds the cell, and tap strips stand at the ends of every transistor strip and between the RF strips, so no n-diffusion is more than a few microns from a tap. The core has one ground, VSS, which is the tap ring.

.. list-table::
   :header-rows: 1

   * - level
     - height (um)
     - contents
   * - ring
     - 0 to 1.5
     - substrate taps, VSS
   * - channel A
     - 2.3 to 4.0
     - LOI pair, I pair sources to the ring
   * - I row
     - 5.2 to 13.2
     - xi_p1, xi_p2, xi_n1, xi_n2
   * - channel B
     - 14.3 to 18.0
     - x pair, LOQ_P left of the axis, LOQ_N right of it
   * - Q row
     - 19.2 to 27.2
     - xq_pa, xq_nb, xq_pb, xq_na
   * - channel C
     - 27.6 to 32.9
     - LOQ_N left, LOQ_P right, tail_a, tail_b
   * - resistor row
     - 33.9 to 53.9
     - xrsb_n, xrsa_p, xrsa_n, xrsb_p
   * - channel D
     - 54.8 to 57.0
     - sa_p and sb_n left, sa_n and sb_p right
   * - RF row
     - 58.2 to 70.7
     - xra_p, xrb_n left, xra_n, xrb_p right
   * - channel E
     - 71.7 to 75.1
     - OUT_N left, OUT_P right, GRF pair
   * - ring
     - 75.8 to 77.3
     - substrate taps, VSS

Every port is labelled on metal in the top cell. The LO ports leave the bottom edge and the RF and IF ports leave the top edge on met3, in mirrored pairs.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - position (x, um)
   * - LOI_P, LOI_N
     - met3, bottom edge
     - -2.5, +2.5
   * - LOQ_P, LOQ_N
     - met3, bottom edge
     - -7.7, +7.7
   * - GRF_P, GRF_N
     - met3, top edge
     - -5.0, +5.0
   * - OUT_N, OUT_P
     - met3, top edge
     - -15.0, +15.0
   * - VSS
     - met1, tap ring
     - whole ring

Devices
-------

The switches are drawn as 8 um fingers, four to a device, and the RF devices as 12.5 um fingers, sixteen to a device. Both widths lie in the kit's model bin for fingers from 7 to 100 um wide. The schematic gives each device its finger count (nf), so ngspice evaluates it finger by finger in the same bin, and a 32 um device with nf=4 draws the same current as four extracted 8 um fingers and the junction areas and perimeters as drawn, with every shared diffusion split equally between the two fingers beside it. Total width and length are those of the circuit design.

Each strip ends in a field-poly dummy 0.1 um beyond the last diffusion. The dummies are kept off the diffusion because Magic gives a shorted diffusion dummy the whole junction area of its net in the extracted netlist, which nearly doubled the junction area of x_p, x_n and the RF sources in a first version.

Gate contacts sit beside the strip on the side where the column next to the finger has no strap. The two I fingers around a drain share one contact below the row. The RF fingers are contacted above the row only, so each RF device has about 63 ohm of gate resistance (48.2 ohm per square poly), which the capacitance-only extraction does not carry.

The degeneration resistors are res_high_po bodies 20 um wide and 1.8 um long, with the current along x. Each 2.2 um head carries 28 contact slots of 0.19 by 2.0 um and a stack of met1, met2 and met3, from which met3 runs to the tracks. RPM, PSDM and NPC cover the four resistors as one region.

Matching
--------

The 1.22 GHz response comes from any difference between the two halves of the LO period, that is between the x_p and x_n sides of the switch network. The I and Q rows and channels A to C are therefore mirrored about the axis with x_p and x_n, LOI_P and LOI_N, and LOQ_P and LOQ_N exchanged, while tail_a and tail_b map onto themselves. The resistor row, the RF row and channels D and E are mirrored with the P and N nets of each RF pair exchanged. Pairs that have pieces on both sides of the axis (LOI, x, LOQ and GRF) cross once at the axis, where one net of the pair passes over the other on met3.

The I pair is one strip of units, each unit two fingers around a shared drain, with a 1.5 um source at the axis to leave room for the crossings. Each side is common-centroid on its own::

    p n n p | n p p n          p: drain x_p, gate LOI_P    n: drain x_n, gate LOI_N

The Q devices are two strips of eight fingers, one on each side of the axis. The fingers of the four devices are interleaved so that each device has two fingers on each side and the same centroid in both strips::

    left   x_p  pa  ta  na  x_n  pb  tb  nb  x_p  nb  tb  pb  x_n  na  ta  pa  x_p
    right  x_n  na  ta  pa  x_p  nb  tb  pb  x_n  pb  tb  nb  x_p  pa  ta  na  x_n

where pa is a finger of xq_pa, ta and tb are tail_a and tail_b, and the columns between fingers are listed with them. Each x net has five source columns, two of them at strip ends.

The RF row holds four strips of sixteen fingers, in which pair A and pair B share their drains. The strips left of the axis carry xra_p and xrb_n on OUT_N, and their mirror images carry xra_n and xrb_p on OUT_P, so each pair straddles the axis::

    X_b (sb_n ends) | X_a (sa_p ends) || Y_a (sa_n ends) | Y_b (sb_p ends)
    X_a fingers:  ap bn bn ap  ap bn bn ap  ap bn bn ap  ap bn bn ap
    X_b fingers:  bn ap ap bn  bn ap ap bn  bn ap ap bn  bn ap ap bn

Each finger pattern is centred in its strip, and one strip of each pair begins with each source, so sa and sb have the same number of end columns.

The resistors are mirrored about the axis, with the tail heads of each side facing each other 3 um apart and the source heads facing across the axis::

    [sb_n | tail_b]  [tail_a | sa_p]  ||  [sa_n | tail_a]  [tail_b | sb_p]
       xrsb_n            xrsa_p              xrsa_n            xrsb_p

With tail_a's heads next to tail_b's, each tail sees the same neighbours. With the tail heads toward the axis instead, tail_b's heads faced the sa heads and tail_a's faced each other, and the tails differed by 19 %.

Routing and metal
-----------------

Metal is sized for the average current, against the 2.8 mA/um that the technology LEF of the kit's sky130_fd_sc_hd library gives for met1 and met2 at 90 C. The tails and the x nets carry the whole stack current for half of each period, so their average is about half of the peak.

.. list-table::
   :header-rows: 1

   * - net
     - peak current
     - track
     - average density
   * - VSS
     - 2.5 mA, constant
     - met1 ring 1.5 um, nine 0.29 um source straps
     - 1.7 mA/um (ring), 1.0 mA/um (straps)
   * - x_p, x_n
     - 2.5 mA
     - met2 1.0 um
     - 1.25 mA/um
   * - tail_a, tail_b
     - 2.5 mA
     - met2 1.2 um
     - 1.0 mA/um
   * - OUT_P, OUT_N
     - 1.2 mA
     - met2 1.0 um
     - 1.2 mA/um
   * - sa, sb
     - 1.2 mA
     - met2 0.8 um
     - 0.75 mA/um
   * - resistor heads
     - 1.2 mA
     - met3 2.1 um, via arrays over 19.5 um
     - below 0.6 mA/um

Straps land on their tracks with a column of via1 cuts, three on a 1.0 um or 1.2 um track. A strap that reaches the farther track of a pair is carried across the nearer one as well, and every strap of a channel is drawn to the far edge of its pair, so both tracks of a pair are crossed by the same straps.

Wiring capacitance
------------------

The figures below are read from build/extracted/mixer_core.spice (``signoff extract signoff/kenduo_core.toml mixer_core`` at commit 43187b7, capacitance only; layout/core.py is the same at commit e924376). Each total is the net's capacitance to VSS plus its coupling to every other net.

.. list-table::
   :header-rows: 1

   * - pair
     - total, P / first (fF)
     - total, N / second (fF)
     - to VSS (fF)
     - coupling within the pair (fF)
     - difference
   * - LOI_P, LOI_N
     - 7.82
     - 7.81
     - 5.10, 5.07
     - 1.60
     - 0.1 %
   * - LOQ_P, LOQ_N
     - 11.11
     - 11.30
     - 4.05, 4.16
     - 0.92
     - 1.7 %
   * - x_p, x_n
     - 34.15
     - 34.22
     - 13.10, 13.10
     - 6.18
     - 0.2 %
   * - tail_a, tail_b
     - 35.20
     - 34.97
     - 9.69, 9.32
     - 8.13
     - 0.6 %
   * - OUT_P, OUT_N
     - 76.13
     - 76.12
     - 1.79, 1.79
     - 0.04
     - 0.0 %
   * - GRF_P, GRF_N
     - 42.39
     - 42.34
     - 8.14, 8.08
     - 11.25
     - 0.1 %
   * - sa_p, sa_n
     - 51.13
     - 51.13
     - 6.77, 6.78
     -
     - 0.0 %
   * - sb_p, sb_n
     - 50.93
     - 50.93
     - 8.73, 8.73
     -
     - 0.0 %

The largest single terms are the couplings between the RF drains and sources inside the RF strips (29.3 fF from OUT_N to each of sa_p and sb_n) and between OUT and GRF in channel E (8.3 fF and 7.1 fF). The LOQ difference comes from its crossing, where LOQ_N passes over LOQ_P on met3. The extracted netlist holds 100 devices (one per finger and resistor) and 169 capacitors.

Verification
------------

signoff/kenduo_core.toml (kind analog) lists mixer_core alone with its layout and schematic. It checks DRC in the kit's KLayout deck and in Magic's full rules, LVS, a capacitance-only extraction, and the locked row core_conversion_gain (conv.cg_db at least 6 dB) with the extracted core in the whole circuit at tt, slow and fast. Its conv bench is benches/conv.sp, which includes every block's schematic. signoff drops the deck's copy of each listed cell, so the same deck simulates the extracted core here and the listed schematics in signoff/kenduo.toml. In signoff/kenduo.toml, mixer_core has its layout key, so every whole-circuit bench there simulates the extracted core.

The planted fault tests/faults/core_q_gate_on_wrong_lo.patch gives one finger of xq_pa its gate contact on LOQ_N, as a slip in the common-centroid map would. The drawing stays DRC-clean, and LVS fails on the extra device.

Results
-------

The extracted column is the CI run (`.ci/run` in a clean clone) of commit e924376, in which signoff/kenduo.toml simulates the whole circuit with the extracted core and every other block's schematic. The schematic column is the same commit with the core's schematic, run outside CI with ``signoff sim signoff/kenduo.toml conv --schematic --samples 0 --corner tt,slow,fast``, ``signoff sim signoff/kenduo.toml conv --schematic --corner tt`` (the 10 rejection samples) and ``signoff sim signoff/kenduo.toml offset --schematic --corner tt,slow,fast``. Both use the same fixed seeds. signoff/kenduo_core.toml in the same CI run gave the same conversion gains for core_conversion_gain (8.872, 9.128 and 9.072 dB) and ended SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - figure
     - corner
     - schematic
     - extracted
     - limit
   * - conversion gain (conv.cg_db)
     - tt
     - 9.620 dB
     - 8.872 dB
     - at least 6 dB
   * -
     - slow
     - 9.867 dB
     - 9.128 dB
     -
   * -
     - fast
     - 9.848 dB
     - 9.072 dB
     -
   * - 1.22 GHz rejection (conv.lo1_rejection_db)
     - tt
     - 97.0 dB
     - 73.0 dB
     - at least 25 dB
   * -
     - slow
     - 109.0 dB
     - 71.9 dB
     -
   * -
     - fast
     - 53.7 dB
     - 53.8 dB
     -
   * - the same, 10 mismatch samples (worst)
     - tt
     - 35.8 dB (sample 9)
     - 36.1 dB (sample 9)
     -
   * - supply current, LO running (conv.idd_ma)
     - tt
     - 5.915 mA
     - 6.041 mA
     - below 11 mA at tt
   * -
     - slow
     - 3.444 mA
     - 3.531 mA
     -
   * -
     - fast
     - 9.741 mA
     - 9.905 mA
     -
   * - IF offset sigma, 30 samples (offset.vos_mv)
     - tt
     - 7.34 mV
     - 7.25 mV
     - below 8 mV
   * -
     - slow
     - 7.25 mV
     - 7.03 mV
     -
   * -
     - fast
     - 7.21 mV
     - 7.29 mV
     -
   * - time from deck to log of one conv run
     - tt
     - 84 s
     - 126 s
     -

Extraction lowers the gain by 0.74 to 0.78 dB and raises the supply current by 0.09 to 0.16 mA. The nominal rejection at tt and slow falls from about 100 dB to about 72 dB. The nominal schematic is symmetric, while the extracted core's paired nets differ in capacitance (the Q lines by 0.19 fF and the tails by 0.23 fF, in the wiring table above), which is a likely source; no run here splits the change by net. At fast both read about 54 dB. The offset sigmas differ by 0.08 to 0.22 mV, inside the uncertainty of a sigma from 30 samples (about 13 %). The times run from the deck's writing to the log's last write, for single-threaded ngspice runs that shared the 8 cores with other runs.
