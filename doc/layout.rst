Kenduo mixer core layout
========================

The mixer core is drawn by layout/core.py with klayout.db, from the kit's layers, because sky130A's KLayout PCell library cannot be loaded on the design machines. ``make layout`` writes build/layout/mixer_core.gds, which is never committed. The cell is 90.5 um wide and 103.75 um tall (9389 um2) and holds the 112 transistor fingers and eight resistor bodies of circuits/mixer_core.spice. The drawing is a mirror image about a vertical axis at x = 0. The switch rows are mirrored with the P and N nets of each pair exchanged, and the RF quad and the degeneration resistors are mirrored with the same nets on both sides, so that every RF device and every resistor has half of itself on each side of the axis.

.. figure:: figures/mixer_core.png
   :width: 60%

   The mixer core as drawn at commit bc84044, from its GDS by layout/figure.py (diffusion green, taps brown, poly red, resistor bodies orange, li violet, met1 blue, met2 pink, met3 cyan).

Floorplan
---------

The devices are placed in four rows, one above the other, with a routing channel between each pair of rows. Tracks in the channels are met2, except the two tail feeders in channel C, which are met3 outside their innermost straps. The switch rows reach their tracks on met1 straps, and the RF strips and the resistor heads reach theirs on met3. A ring of substrate taps on met1 surrounds the cell.

.. list-table::
   :header-rows: 1

   * - level
     - height (um)
     - contents
   * - ring
     - 0 to 1.5
     - substrate taps on the tap tie, VSS pin at the axis
   * - return bar
     - 1.85 to 3.5
     - met1 from the I pair's sources to the VSS pin
   * - channel A
     - 3.8 to 5.5
     - LOI pair, I pair sources down to the return bar
   * - I row
     - 6.7 to 14.7
     - xi_p1, xi_p2, xi_n1, xi_n2
   * - channel B
     - 15.8 to 20.3
     - x pair, LOQ_P left of the axis, LOQ_N right of it
   * - Q row
     - 21.5 to 29.5
     - xq_pa, xq_nb, xq_pb, xq_na
   * - channel C
     - 29.9 to 39.3
     - LOQ_N left, LOQ_P right, tail_a and tail_b feeders, tail_a and tail_b collectors
   * - resistor row
     - 40.3 to 60.3
     - the eight halves of xrsa_p, xrsa_n, xrsb_p and xrsb_n, shield at the axis
   * - channel D
     - 60.7 to 69.2
     - a shield, sb_n, sa_n, sa_p, sb_p, a shield
   * - RF row
     - 69.5 to 88.4
     - gate buses, 16 um fingers, gate buses
   * - channel E
     - 88.7 to 101.45
     - a shield, OUT_N, GRF_N feeder, GRF_N collectors, GRF_P collectors, GRF_P feeder, OUT_P
   * - ring
     - 102.25 to 103.75
     - substrate taps on the tap tie

Every port is labelled on met3 in the top cell.

.. list-table::
   :header-rows: 1

   * - port
     - edge
     - position (x, um)
     - lands on
   * - VSS
     - bottom, met1 to met3
     - -1.6 to +1.6
     - the return bar and the tap ring
   * - LOI_P, LOI_N
     - bottom
     - -3.2, +3.2
     - channel A
   * - LOQ_P, LOQ_N
     - bottom
     - -8.1, +8.1
     - channel B
   * - GRF_P, GRF_N
     - top
     - -1.2, +1.2
     - channel E
   * - OUT_N, OUT_P
     - top
     - -39.1, +39.1
     - channel E

The VSS pin is the core's ground connection, and the level above must connect VSS there and nowhere else. It is a 3.2 um by 1.5 um stack of met1, met2 and met3 on the axis under the I pair, joined by 40 via1 and 24 via2 cuts.

Ground
------

The core has one ground net, VSS, drawn as two conductors that meet only at the VSS pin, because two grounds that both tap the substrate are shorted. The stack return carries the whole stack current: the I pair's source columns drop on met1 straps to the return bar, which meets the pin on a 3.2 um met1 neck at the axis. The tap tie carries no DC current: it is the tap ring, the tap strips at the ends of every transistor strip and the met1 straps from the RF taps to the top of the ring. Every substrate tap is on the tap tie, so the RF devices' bodies see the pin's potential wherever they sit, whatever the stack current. tests/test_layout_ground.py draws the core, cuts the pin out of its metal and holds that every tap is then on one conductor and the I pair's sources on another.

The 14 dummy poly lines at the strip ends are tied to VSS, on li to the nearest tap strip or, for the two inner Q dummies, to a met1 strap on the axis from the I pair's centre source. The strap continues up to a 1.5 um met1 shield between the innermost resistor heads and to the shield below the source tracks. The shield above the source tracks and the shield below the output tracks hang on the RF tap straps. The dummies stay off the diffusion, because Magic gives a dummy shorted on diffusion its whole net's junction area.

Devices
-------

The switches are drawn as 8 um fingers, four to a device, on 0.4 um diffusion columns, and the RF devices as 16 um fingers, twenty to a device, on 0.3 um columns. The finger widths lie in the kit's model bins for 7 to 100 um, the bins of the schematic's instances (w=32 nf=4 and w=80 nf=5). The RF finger width, length and count are constants at the top of layout/core.py, and ``python3 layout/core.py --schematic circuits/mixer_core.spice`` writes the drawn sizes, junction areas and perimeters into the schematic, every shared diffusion split equally between the two fingers beside it. tests/test_layout_schematic.py holds the schematic to what that command writes. Each RF device is four instances of w=80 nf=5, which LVS merges.

The RF strips have drains at both ends and the two devices' sources alternating between them, so every source column feeds two fingers of one device and all four RF devices have the same junction areas (ad=13.2, as=12 um2 an instance). Every RF gate is contacted at both ends of its finger, through a pad over each source column that joins its two fingers and holds three licon cuts side by side. Pair A's pads reach a met1 bus beyond the pads, and pair B's pads a met2 bus over them, at both ends of the strip, and a met3 riser ties each bus pair to its gate net in channel E. With both ends contacted a finger's gate resistance is a twelfth of its 40 squares of poly, 160 ohm at 48 ohm a square, so each RF device has about 8.0 ohm of distributed gate resistance, against about 63 ohm when the fingers were contacted at one end. The kit's models have rgatemod = 0, so the capacitance-only netlist carries none of it, and a noise estimate must add it by hand. The RC extraction puts about 35 ohm between a GRF port and the 20 fingers of one device (see Series resistance), which holds the pads' contacts, the buses and a lumped share of the finger poly up to the terminal that Magic places in each finger, so it is not the distributed figure. The switch pads that join two fingers hold two licon cuts, and those of a single finger one.

The degeneration resistors are res_high_po bodies 4.85 um long with the current along x. Each 50 ohm resistor is two parallel halves 20 um wide, one on each side of the axis, which LVS merges into the schematic's w=40. Each 2.2 um head carries 28 contact slots of 0.19 by 2.0 um and a stack of met1, met2 and met3. RPM, PSDM and NPC cover the eight halves as one region.

Matching
--------

The I and Q rows and channels A to C are mirrored about the axis with x_p and x_n, LOI_P and LOI_N, and LOQ_P and LOQ_N exchanged, while tail_a and tail_b map onto themselves. The LOI and x pairs and the LOQ lines cross once at the axis, where one net of the pair passes over the other on met3.

The I pair is one strip of units, each unit two fingers around a shared drain, with a 1.5 um source at the axis to leave room for the crossings::

    p n n p | n p p n          p: drain x_p, gate LOI_P    n: drain x_n, gate LOI_N

The Q devices are two strips of eight fingers, one on each side of the axis, interleaved so that each device has two fingers on each side and the same centroid in both strips::

    left   x_p  pa  ta  na  x_n  pb  tb  nb  x_p  nb  tb  pb  x_n  na  ta  pa  x_p
    right  x_n  na  ta  pa  x_p  nb  tb  pb  x_n  pb  tb  nb  x_p  pa  ta  na  x_n

where pa is a finger of xq_pa and ta and tb are the tail_a and tail_b columns.

The RF row holds four strips of twenty fingers. The OUT_N strips are outermost on both sides and the OUT_P strips inner, and the right half is the mirror image of the left with the same nets, so every RF device has ten fingers on each side of the axis and the two devices on each output share one centroid. Read from each strip's outer end, with D a drain column and each device a pair of fingers around its source column::

    OUT_N strips   D ap D bn D ap D bn D ap D bn D ap D bn D ap D bn D     ap: xra_p on sa_p    bn: xrb_n on sb_n
    OUT_P strips   D an D bp D an D bp D an D bp D an D bp D an D bp D     an: xra_n on sa_n    bp: xrb_p on sb_p

The resistor halves are mirrored the same way, OUT_N resistors outer and OUT_P resistors inner::

    [tail_b|sb_n] [sa_p|tail_a] [tail_b|sb_p] [sa_n|tail_a] shield [tail_a|sa_n] [sb_p|tail_b] [tail_a|sa_p] [sb_n|tail_b]

Each RF strip stands centred over the facing source heads of its own two resistors, so the four strips reach their resistors by the same route and the two sources of each pair see the same wiring resistance. The tail side needs the same care, because the outer resistor of a pair lies farther from the Q switches at the axis than the inner one. On each side of the axis, the two tail heads of each tail (tail_a's from -25.0 to -2.0 um, tail_b's from -42.5 to -19.5 um) join on a collector track that is fed from the Q switches at its midpoint alone, through a riser 2.4 um wide, so both resistors of a pair reach the switches through the same wiring. The feeders of both tails run out to the farther midpoint, so the tails carry the same length of track. tail_b's risers are met3, and tail_a's pass under tail_b's feeder on met2. Each tail strap of the Q strips widens to 0.9 um where it lands on its own feeder, on 8 via1 and 6 via2 cuts.

The gate nets are built the same way. Every RF strip has its pair A riser 0.45 um from its centre toward the outer end and its pair B riser 0.45 um toward the axis, so the strips' own gate wiring is the same for all four devices. On each side, GRF_P meets its riser in the OUT_N strip (xra_p) and in the OUT_P strip (xrb_p) on a collector fed at its midpoint, and GRF_N meets xra_n and xrb_n likewise. Both midpoints lie at 22.25 um from the axis, so GRF_N's feeder runs below its collectors and GRF_P's above. GRF_P's collectors are 1.8 um longer than GRF_N's and wider in proportion (0.98 um against 0.9 um), so that both devices of a pair see the same gate wiring (within 0.1 ohm in the RC extraction). The outputs are matched by resistance as well. OUT_P's risers climb past the gate rows to its track at the top of channel E, so that track is 2.25 um wide against OUT_N's 1.6 um, which gives both outputs 2.51 ohm from their drains to the port (see Series resistance). The two source heads of each pair of resistors face each other, and every tail head faces the other tail's head, the ring or the axis shield, which is as wide as the ring and as far from the inner heads as the ring is from the outer ones.

tests/test_layout_centroid.py draws the core, traces every finger's gate, source and drain and every resistor body's ends through the drawn layers with KLayout's netlist extractor, and holds that the centroid of each device's fingers in the I pair, the Q switches, the RF quad and the degeneration resistors lies on the axis within 0.005 um, that every device has fingers on both sides and that the OUT_N devices lie outside the OUT_P devices. Its planted case (tests/cases/layout_rf_fingers_swapped.patch) exchanges two source columns of the right-hand RF strips with their gate pads, which LVS cannot see, and the test must fail on it.

Current budget
--------------

Vias and metal are sized for the average current at the fast corner (ff, 1.98 V, 105 C). The limits are the kit's figures at 90 C from the technology LEF of sky130_fd_sc_hd (DCCURRENTDENSITY AVERAGE of sky130_fd_sc_hd__nom.tlef), derated to 105 C. The kit gives no figure at 105 C and none for licon and li, so two assumptions are stated here. The 90 C figures are derated by Black's equation with a current exponent of 2 and an activation energy of 0.9 eV, a factor of 0.565, and a licon cut is taken at the mcon figure.

.. list-table::
   :header-rows: 1

   * - layer
     - at 90 C (kit)
     - at 105 C (derated)
   * - met1, met2
     - 2.8 mA/um
     - 1.58 mA/um
   * - met3
     - 6.8 mA/um
     - 3.84 mA/um
   * - mcon, licon (assumed)
     - 0.36 mA a cut
     - 0.203 mA a cut
   * - via1
     - 0.29 mA a cut
     - 0.164 mA a cut
   * - via2
     - 0.48 mA a cut
     - 0.271 mA a cut

The currents are the means of each current's magnitude at the fast corner, from ``signoff sim signoff/kenduo.toml conv --corner fast --samples 0 --schematic`` run on a copy of commit d534451 whose top and core have 0 V sense sources at the core's pins and in the stack, read 50 to 250 ns after the RF starts (schematic core with the drawn sizes and junctions). The same run at tt gave 1.361 mA at each OUT port and 2.722 mA at VSS. Every budget carries a margin of 1.25 on those currents for a re-centred stack current. On the gate ports the mean magnitude is twice C V f.

.. list-table::
   :header-rows: 1

   * - port
     - current at fast (mA)
     - budget (mA)
     - met3
     - via2 cuts
     - landing metal
   * - OUT_N
     - 1.885
     - 2.36
     - 2.0 um (7.7 mA)
     - 20 (5.4 mA)
     - met2 track 1.6 um (2.53 mA)
   * - OUT_P
     - 1.885
     - 2.36
     - 2.0 um (7.7 mA)
     - 25 (6.8 mA)
     - met2 track 2.25 um (3.56 mA)
   * - VSS
     - 3.769
     - 4.71
     - 1.5 um (5.8 mA)
     - 24 (6.5 mA)
     - 40 via1 cuts (6.6 mA), met1 neck 3.2 um (5.1 mA)
   * - LOI_P, LOI_N
     - 0.438
     - 0.55
     - 1.4 um (5.4 mA)
     - 3 (0.81 mA)
     - met2 track 0.6 um (0.95 mA)
   * - LOQ_P, LOQ_N
     - 0.413
     - 0.52
     - 1.4 um (5.4 mA)
     - 3 (0.81 mA)
     - met2 track 0.6 um (0.95 mA)
   * - GRF_P, GRF_N
     - 0.280
     - 0.35
     - 1.4 um (5.4 mA)
     - 6 (1.6 mA)
     - met2 feeder 1.0 um (1.58 mA)

tests/test_layout_ports.py draws the core, reads each port's met3, its via2 cuts onto met2 and the met2 it lands on (for VSS its via1 cuts and its met1 neck as well) and holds them to this budget, with two cuts at least on every port. Its table of limits is checked against the kit's technology LEF. Its planted case (tests/cases/layout_out_port_two_cuts.patch) lands OUT_P on two via2 cuts, as the first drawing did, and the test must fail on it.

The nets inside the core are sized to the same limits. The stack current flows through one of four Q devices at a time, so every switch column carries on average a quarter of a device's current times two fingers.

.. list-table::
   :header-rows: 1

   * - net
     - current at fast (mA)
     - budget (mA)
     - narrowest element and its limit
   * - VSS, stack return
     - 3.769
     - 4.71, half of it each side of the pin
     - return bar met1 1.65 um (2.61 mA)
   * - I pair source column
     - 0.471
     - 0.59
     - met1 0.41 um (0.65 mA), 22 mcon cuts
   * - x_p, x_n
     - 1.885
     - 2.36, about half on each side
     - met2 track 1.4 um (2.2 mA), 4 via1 cuts a strap (0.66 mA)
   * - switch column (x or tail)
     - 0.471
     - 0.59
     - met1 0.41 um (0.65 mA), 4 via1 cuts a strap (0.66 mA)
   * - tail_a, tail_b
     - 1.80, 1.97
     - 2.46, about half on each side
     - met2 track 1.4 um (2.2 mA), 15 via2 cuts a head (4.1 mA)
   * - sa_p, sa_n, sb_p, sb_n
     - 0.90, 0.98
     - 1.23, half in each half resistor
     - met3 riser 0.92 um (3.5 mA), 18 via2 cuts into each band (4.9 mA)
   * - OUT_P, OUT_N inside the quad
     - 1.885
     - 2.36, a quarter in each riser
     - met3 riser 1.0 um (3.8 mA), 8 via2 cuts on OUT_N's track (2.2 mA), 10 on OUT_P's
   * - GRF_P, GRF_N, LOI, LOQ inside the core
     - 0.44 at most
     - 0.55
     - met2 track 0.6 um (0.95 mA)

Wiring capacitance
------------------

The figures below are read from build/extracted/mixer_core.spice (``signoff extract signoff/kenduo_core.toml mixer_core`` at commit a5767c8, capacitance only). Each total is the net's capacitance to VSS plus its coupling to every other net. The table was not read again for the later drawings, whose total wiring capacitance is given under Results.

.. list-table::
   :header-rows: 1

   * - pair
     - total, P / first (fF)
     - total, N / second (fF)
     - to VSS (fF)
     - coupling within the pair (fF)
     - difference
   * - LOI_P, LOI_N
     - 8.66
     - 8.63
     - 5.77, 5.72
     - 1.69
     - 0.4 %
   * - LOQ_P, LOQ_N
     - 12.70
     - 12.82
     - 5.27, 5.33
     - 0.85
     - 0.9 %
   * - x_p, x_n
     - 40.56
     - 40.44
     - 16.08, 15.87
     - 8.12
     - 0.3 %
   * - tail_a, tail_b
     - 64.18
     - 65.04
     - 27.53, 27.98
     - 18.51
     - 1.3 %
   * - OUT_P, OUT_N
     - 170.63
     - 169.93
     - 21.21, 20.69
     - 3.98
     - 0.4 %
   * - GRF_P, GRF_N
     - 126.14
     - 125.84
     - 22.95, 22.66
     - 30.22
     - 0.2 %
   * - sa_p, sa_n
     - 116.58
     - 116.43
     - 11.59, 11.71
     - 6.44
     - 0.1 %
   * - sb_p, sb_n
     - 113.81
     - 113.83
     - 14.63, 15.10
     - 1.31
     - 0.0 %

The largest single terms are the couplings between the RF drains and sources inside the RF strips (54.5 fF from OUT_N to sa_p and 51.8 fF to sb_n), between the two gate nets (30.2 fF, mostly where their collectors run side by side) and between the gate nets and the drains (22.0 fF from GRF_P to OUT_P, 21.9 fF from GRF_N to OUT_N). The tails differ by 0.9 fF, about half of it to VSS, because tail_b's heads lie farther out in the resistor row than tail_a's. The extracted netlist holds 120 devices (one per finger and resistor half) and 75 capacitors, and no net that meets only capacitors.

Series resistance
-----------------

An RC extraction (``signoff extract long/kenduo_rc.toml mixer_core``, which puts ``parasitics = "rc"`` on mixer_core) gives 4050 resistors at commit bc84044. ``python3 layout/core.py --series build/extracted/mixer_core.spice`` reads from it the resistance of each net in the stack between the terminals at its two ends, with the current shared equally among the fingers or heads that feed it. The table gives the drawing before the redraw for resistance (711bfb1), the redraw with metal shunts, which was not kept (5a5c2c4), and the present drawing (bc84044).

.. list-table::
   :header-rows: 1

   * - path
     - 711bfb1 (ohm)
     - 5a5c2c4 (ohm)
     - bc84044 (ohm)
   * - RF sources to their resistor heads, sa_p and sa_n
     - 1.643, 1.643
     - 1.643, 1.643
     - 1.643, 1.643
   * - the same, sb_p and sb_n
     - 1.603, 1.603
     - 1.603, 1.603
     - 1.603, 1.603
   * - resistor heads to the Q drains, tail_a
     - 4.610
     - 3.553
     - 4.107
   * - the same, tail_b
     - 5.550
     - 3.979
     - 4.489
   * - I pair sources to the VSS pin (ground return)
     - 1.684
     - 1.662
     - 1.684
   * - Q sources to I drains, x_p and x_n
     - 6.171, 6.171
     - 5.489, 5.492
     - 6.171, 6.171
   * - RF drains to the port, OUT_P and OUT_N
     - 2.514, 2.509
     - 2.514, 2.509
     - 2.514, 2.509
   * - GRF_P to the gates of xra_p and xrb_p
     - 41.444, 40.589
     - 36.021, 35.166
     - 36.021, 35.166
   * - GRF_N to the gates of xra_n and xrb_n
     - 41.533, 40.678
     - 36.110, 35.255
     - 36.110, 35.255

Each 50 ohm degeneration resistor so has about 1.6 ohm on its source side and 4.1 or 4.5 ohm on its tail side, where each pair's figure is shared by its two resistors. The tail sides differ between the pairs, which changes the balance of the two halves of the 2fLO period but not the current split within a pair. Of the ground return, 0.26 ohm is the pin's via stack. At commit a5767c8, with both output tracks 1.6 um wide, the outputs read 3.239 ohm (OUT_P) and 2.493 ohm (OUT_N). In the RC extraction every device's body sits at the potential of the pin's met1, 0.26 ohm times the stack current above the label, on every side of the axis alike, because no return current flows in the tap tie.

Most of the stack's resistance lies in the contacts to diffusion, which no wiring can reach. Magic charges 185 ohm a licon cut on diffusion, so a switch column with its 23 cuts along 8 um carries about 8 ohm of contact, and about 10 ohm with the diffusion out to the gate, as a single switch strip extracted alone with the same commands shows. In the core each x column reads about 13.6 ohm from its track to its fingers, and each end of x_p, x_n and the tails meets about four columns. Each RF finger's gate terminal sits behind about 1350 ohm of lumped poly from each of its pads, which gives about 34 ohm a device however the pads are contacted. The LO gate nets are held the same way by their one-end contacted 8 um fingers (204 ohm from LOQ_P to its eight fingers, against 210 ohm with one licon cut a pad).

The redraw of 5a5c2c4 laid met2 on via1 over every switch column, joined the Q strips' x and tail columns to their tracks by met3 shunts, made the tail feeders 2.8 um and the collectors 2.0 um tall with met1 beside them, and grew the cell by 4 um. It lowered the tails by 1.1 and 1.6 ohm and x_p and x_n by 0.7 ohm, but the capacitance-only extraction then gave x_p and x_n 67.8 fF in total against 40.6 fF, and tail_a and tail_b 99.7 fF against 64.2 and 65.0 fF, mostly as coupling between the two x nets, between the two tails and to VSS. With the capacitance-only core, ``signoff sim crossings/kenduo_crossings.toml conv --corner fast_passives_high --samples 0`` gave 7.387 dB on 5a5c2c4 against 7.651 dB on 711bfb1. In the RC deck at fast_passives_high of commit e7df895, the wiring resistors of tail_a, tail_b, x_p and x_n at a thousandth (about 22 ohm in this table) gave 6.711 dB against 6.098 dB, about 0.03 dB an ohm, so the 4 ohm gained were worth about 0.1 dB. With the RC-extracted core of 5a5c2c4, ``signoff sim long/kenduo_rc.toml conv_rc --corner fast_passives_high --samples 0`` gave 6.089 dB against 6.098 dB on 711bfb1, and the shunts were removed. Met3 laid over the met2 feeders and collectors, tried on the drawing of 6d631c1 and not kept, lowered the tails by 0.35 and 0.47 ohm for 10 fF on each. The present drawing keeps the changes that add almost no capacitance to the stack: three licon cuts on every RF gate pad, two on the switch pads that join two fingers, tail feeders on met3 in place of met2 outside their innermost straps, with wider landings of the tail straps, and 2.4 um tail risers at the collectors' midpoints. They lower the tails by 0.50 and 1.06 ohm and the gate wiring by 5.4 ohm a device, while the capacitance-only extraction gives tail_a and tail_b 64.6 and 65.8 fF against 64.2 and 65.0 fF at 711bfb1. Commit d3b35bb had the feeders on met3 across the axis as well, where they coupled 0.21 fF more to LOQ_N than to LOQ_P through the LOQ crossing, and the 1.22 GHz rejection at tt fell from 77.0 to 63.0 dB (sign-off run of commit 4bc4ac1). Between the innermost straps the feeders are met2 again, which gives back 76.9 dB (``signoff sim signoff/kenduo.toml conv --corner tt --samples 0`` at commit bc84044) at the same series resistance.

Verification
------------

signoff/kenduo_core.toml (kind analog) lists mixer_core alone with its layout and schematic. It checks DRC in the kit's KLayout deck and in Magic's full rules, LVS, a capacitance-only extraction, and the locked row core_conversion_gain (conv.cg_db at least 6 dB) with the extracted core in the whole circuit at tt, slow and fast. In signoff/kenduo.toml, mixer_core has its layout key, so every whole-circuit bench there simulates the extracted core. long/kenduo_rc.toml includes signoff/kenduo.toml and gives the core RC extraction, for runs outside CI.

The planted fault tests/faults/core_q_gate_on_wrong_lo.patch gives one finger of xq_pa its gate contact on LOQ_N, as a slip in the common-centroid map would. The drawing stays DRC-clean, and LVS fails on the extra device.

Results
-------

``signoff run signoff/kenduo_core.toml -j 1`` at commit 3677c61 (the drawing of bc84044, outside CI) ended SIGNOFF PASS. DRC passed in the kit's KLayout deck and in Magic's full rules, LVS matched, the capacitance-only extraction gave 787.9 fF of wiring, and the planted fault failed LVS as it must. The conv bench ran on the whole circuit with the extracted core and every other block's schematic, nominal. The run of commit 9a911b2 (the drawing of 711bfb1, with the circuits before the load repair of e7df895) is given beside it.

.. list-table::
   :header-rows: 1

   * - figure (extracted core, capacitance only)
     - tt
     - slow
     - fast
     - limit
   * - conversion gain (conv.cg_db), 3677c61
     - 9.175 dB
     - 8.667 dB
     - 9.093 dB
     - at least 6 dB
   * - the same, 9a911b2
     - 9.030 dB
     - 8.713 dB
     - 8.284 dB
     - at least 6 dB
   * - 1.22 GHz rejection, nominal (conv.lo1_rejection_db), 3677c61
     - 76.9 dB
     - 78.7 dB
     - 52.5 dB
     -
   * - the same, 9a911b2
     - 77.0 dB
     - 79.2 dB
     - 52.5 dB
     -
   * - supply current, LO running (conv.idd_ma), 3677c61
     - 5.429 mA
     - 3.468 mA
     - 8.069 mA
     -
   * - the same, 9a911b2
     - 5.430 mA
     - 3.469 mA
     - 8.061 mA
     -

The gain meets the locked 6 dB row and the 8 dB that the project aims at, at every corner. At a5767c8, with the circuits of that commit, the same run gave 6.867, 7.252 and 6.617 dB, and the rise comes with the circuit changes since then, among them the RF coupling (10 pF at a748836, 20 pF at b4ae9e6). At fast_passives_high the capacitance-only core gives 7.645 dB with the drawing of d3b35bb and 7.651 dB with that of 711bfb1 (``signoff sim crossings/kenduo_crossings.toml conv --corner fast_passives_high --samples 0``, circuits of e7df895).

The nominal IF offset (offset.vos_mv, ``--samples 0``) was run with ``signoff sim`` at each layout commit below, with the capacitance-only core (``signoff sim signoff/kenduo.toml offset --corner C --samples 0``) and with the RC core (``signoff sim long/kenduo_rc.toml offset --corner C --samples 0``).

.. list-table::
   :header-rows: 1

   * - commit
     - change
     - C only, tt
     - C only, fast
     - RC, tt
     - RC, fast
   * - 2d7b0d6
     - first redraw
     - +0.004 mV
     - -0.008 mV
     - -10.04 mV
     - -13.36 mV
   * - 62e1a03
     - tail collectors
     - -0.013 mV
     - not run
     - -0.60 mV
     - -0.82 mV
   * - 8950c1c
     - first gate trees
     - +0.083 mV
     - not run
     - +0.54 mV
     - +0.66 mV
   * - a5767c8
     - gate risers alike in every strip
     - -0.013 mV
     - -0.027 mV
     - +0.351 mV
     - +0.431 mV
   * - b4ae9e6
     - drawing of a5767c8, circuits with 20 pF RF coupling and bias precharge
     - -0.018 mV
     - -0.032 mV
     - +0.644 mV
     - +0.835 mV
   * - 711bfb1
     - OUT_P track 2.25 um wide
     - -0.018 mV
     - -0.032 mV
     - +0.530 mV
     - +0.673 mV
   * - edec3cd
     - drawing of 711bfb1, circuits with 180 ohm of load degeneration (e7df895)
     - -0.018 mV
     - -0.036 mV
     - +0.530 mV
     - +0.689 mV
   * - d3b35bb
     - gate pads with more cuts, tail feeders on met3
     - not run
     - not run
     - +0.539 mV
     - not run
   * - bc84044
     - tail feeders on met2 across the axis
     - -0.019 mV
     - -0.037 mV
     - +0.539 mV
     - +0.694 mV

The RC offset at a5767c8 misses the 0.3 mV that the core is held to, by 0.05 mV at tt and 0.13 mV at fast, and stays open. A static operating point of the RC core alone (LO gates held at the rails, gates at 0.882 V, outputs at 1.1 V, run with ngspice outside signoff) splits each pair's current to 36 nA of 0.98 mA, so the rest comes with the switching. The run deck of a5767c8 at tt was rerun with ngspice with every wiring resistor of some nets of the core set to 1 mohm: with the gate nets shorted the offset read +0.128 mV, with the outputs shorted +0.241 mV and with the sources shorted +0.341 mV. The remaining terms are therefore the gate wiring (about 0.22 mV) and the output wiring (about 0.11 mV), although each pair's gate wiring matches to 0.1 ohm at DC. Exchanging the vertical order of the gate trees or of the output tracks, the sides of the ports, or the order of the source tracks changed the offset at tt by no more than 0.11 mV (0.33 to 0.46 mV), in variants that were run the same way and not kept.

The capacitance-only figures of row b4ae9e6 come from commit 37ef0f8, which changes only the tests. The capacitance-only figures and the RC figure at fast of row bc84044 come from commit fcd4337, which has that drawing.

With the circuits of b4ae9e6 the RC offset grew to +0.644 mV at tt. The run deck of that commit at tt was rerun with ngspice, each time with some wiring resistors of the core scaled. The gate and output nets were rebuilt from the extraction's own resistor network with the chosen part of each net scaled, so no capacitance changed.

.. list-table::
   :header-rows: 1

   * - change to the run deck of b4ae9e6 at tt
     - RC offset
   * - none
     - +0.644 mV
   * - gate nets' wiring resistors at a thousandth
     - +0.131 mV
   * - the same, only the gate trees in channel E
     - +0.636 mV
   * - the same, only the buses and pads of the RF strips
     - +0.514 mV
   * - output wiring resistors at a thousandth
     - +0.530 mV
   * - OUT_P's wiring in channel E scaled to give 2.493 ohm like OUT_N
     - +0.530 mV
   * - OUT_N's wiring in channel E scaled to give 3.239 ohm like OUT_P
     - +0.530 mV
   * - VSS wiring resistors at a thousandth
     - +0.672 mV

The output term (0.11 mV) is therefore the difference between the two outputs' wiring resistance, whichever of them is changed, and commit 711bfb1 removes it by widening OUT_P's track. The gate term does not come from the trees in channel E, whose resistance moves the offset by less than 0.01 mV. The RC netlist holds each gate net's wiring capacitance (126 fF, to VSS and to every other net) as four equal parts on four of the net's nodes. For both gate nets one of these nodes is a finger's gate terminal, about 620 ohm from the port behind that finger's own poly, and it is a finger of xra_n for GRF_N but a finger of xrb_p for GRF_P, so the two nets load different pairs. In the run deck of 711bfb1, moving that part to the collector's midpoint node gives +0.061 mV at tt and +0.056 mV at fast, and moving only its coupling to the four source nets gives +0.426 mV at tt. The remaining RC offset thus comes from where the extracted netlist places the gate nets' capacitance, not from their wiring resistance, and it stays open at +0.530 mV at tt and +0.673 mV at fast against the 0.3 mV target. On commit edec3cd the RC run gives +0.530 mV at tt and +0.689 mV at fast, and its run decks with the terminal's quarter of both gate nets' capacitance moved to the GRF_P and GRF_N ports (every capacitor end on that node, 16 in all) give +0.060 mV at tt and +0.056 mV at fast. On commit fcd4337 (the drawing of bc84044) the RC run gives +0.539 and +0.694 mV, and the same change to its decks +0.083 and +0.085 mV.

``make rc-conv`` ran the conv deck with the RC-extracted core on the circuits and layout of commit b4ae9e6, outside CI. It gave 7.641 dB at tt and 6.039 dB at fast_passives_high, with supply currents of 4.923 and 6.336 mA, where the capacitance-only core gives 5.427 mA at tt in the run of .ci/run on commit 032f3c6. On commit e7df895 (load degeneration 180 ohm, the output track of 711bfb1) it gives 7.642 and 6.098 dB, against 7.651 dB at fast_passives_high with the capacitance-only core. In the run deck at fast_passives_high, the RF gate nets' wiring resistors at a thousandth gave 6.627 dB, and every other net's wiring resistors at a thousandth gave 6.862 dB and 6.685 mA. The gate wiring thus costs 0.59 dB and the stack's wiring 0.82 dB at that crossing, and the 7 dB aimed at there stays open. The wanted tone of the run deck of e7df895 at the same crossing, rerun with ngspice with some nets' wiring resistors at a thousandth, gave 6.711 dB with tail_a, tail_b, x_p and x_n, 6.297 dB with the four source nets, 6.224 dB with the LO gate nets and 6.973 dB with every stack net and VSS, against 6.098 dB as extracted. With the drawing of d3b35bb (more licon cuts on the gate pads, tail feeders on met3, see Series resistance) the same conv_rc run at fast_passives_high (``signoff sim long/kenduo_rc.toml conv_rc --corner fast_passives_high --samples 0`` at commit 4bc4ac1) gave 6.277 dB and 6.356 mA, and at commit bc84044 it gives 6.283 dB and 6.358 mA, 0.19 dB more than the drawing of 711bfb1, so the 7 dB stays open. At tt the same run on commit fcd4337, which has the drawing of bc84044, gives 7.816 dB and 4.951 mA, against 7.642 dB on e7df895. The RC offset at tt reads +0.539 mV against +0.530 mV, at d3b35bb and at bc84044 alike.
