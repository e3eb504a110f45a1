Kenduo test logic
=================

The test logic (rtl/test_ctrl.sv) runs the production test. While TEST_EN is high it closes the force gates, enables the RF offset network, steps the LO switches through the four static I/Q states and stores the StrongARM's decision for each state in a four-bit register. It runs on TEST_CLK (50 MHz) and shares VDD with the analog blocks. RST_N clears it asynchronously.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - clk
     - input
     - TEST_CLK, 50 MHz
   * - rst_n
     - input
     - RST_N, asynchronous, active low
   * - test_en
     - input
     - starts the sequence
   * - decision
     - input
     - DECISION_P of the StrongARM
   * - force_en
     - output
     - FORCE_EN of the analog top, closes the force gates
   * - offset_en
     - output
     - TEST_EN of the analog top, enables the 50 mV RF offset
   * - sign_i, sign_q
     - output
     - SIGN_I and SIGN_Q of the analog top, the forced LO state (1 is +)
   * - strobe
     - output
     - STROBE of the StrongARM
   * - test_sign[3:0]
     - output
     - TEST_SIGN, the stored decisions
   * - test_done
     - output
     - TEST_DONE, high once the fourth decision is stored

Test sequence
-------------

The first clock edge with test_en high asserts force_en and offset_en and starts state 0. Each state lasts ten clocks. The forced signs are held for eight clocks, strobe is high during the ninth, and the decision is stored on the edge that ends the tenth, which also starts the next state. The edge that stores state 3 raises test_done and releases force_en and offset_en. The register and test_done then hold until reset, also after test_en falls. With test_en low, force_en, offset_en, sign_i, sign_q and strobe are low.

.. list-table::
   :header-rows: 1

   * - state
     - sign_i
     - sign_q
     - I
     - Q
     - I times Q
     - TEST_SIGN bit
   * - 0
     - 1
     - 1
     - \+
     - \+
     - \+
     - test_sign[0] = 1
   * - 1
     - 1
     - 0
     - \+
     - \-
     - \-
     - test_sign[1] = 0
   * - 2
     - 0
     - 1
     - \-
     - \+
     - \-
     - test_sign[2] = 0
   * - 3
     - 0
     - 0
     - \-
     - \-
     - \+
     - test_sign[3] = 1

A bit reads 1 when IF_P is above IF_N at the strobe, so a working mixer reads 4'b1001. Note that 4'b1001 also results when states 1 and 2 are exchanged, because both have a negative product. The register alone therefore cannot show the order of the states.

Logic bench
-----------

benches/logic_tb.sv connects test_ctrl to the real-number model of the IP (model/kenduo.sv) as the transistor test bench does: offset_en drives the model's TEST_EN and DECISION_P returns to decision. The model runs at its default parameters, with no LO and no RF. scripts/logic_bench.py compiles the RTL and the model from their sources into the run folder with Icarus Verilog (-g2012), runs the bench and prints ``failures``, the number of checks that failed. A check fails on a wrong or unknown value.

.. list-table::
   :header-rows: 1

   * - when
     - check
   * - every clock before the sequence
     - strobe and test_done are low
   * - within two clocks of test_en
     - force_en is high
   * - every clock of the sequence
     - force_en and offset_en are high, test_done is low
   * - every clock of state k
     - sign_i and sign_q are those of state k in the table, so the order of the states is checked on its own
   * - every clock of state k
     - strobe is high exactly in the ninth clock
   * - every clock of state k
     - test_sign holds the expected bits of the states before k and zeros above
   * - each rising edge of strobe
     - the IF difference has moved by less than 1 mV since one clock earlier, so it has settled
   * - a quarter clock after each strobe
     - DECISION_P and DECISION_N give the expected bit of that state
   * - the sequence
     - exactly four strobes
   * - 20 clocks after the sequence
     - force_en, offset_en and strobe are low, test_done is high and test_sign reads 4'b1001
   * - two clocks after test_en falls
     - force_en and offset_en are low, test_sign and test_done hold

The bench ends itself after 100 clocks, whatever the logic does, and reports an error if the sequence has not finished by then. The command exits non-zero, and prints no figure, on a compile error, a simulation that ends in an error, or a result line that is missing, repeated or not a count.

Tests of the bench
~~~~~~~~~~~~~~~~~~

tests/test_logic_bench.py runs the command on copies of the sources with these patches from tests/cases/ applied. Each patch opens with a note that it is a deliberate test bug.

.. list-table::
   :header-rows: 1

   * - patch
     - change
     - result required
   * - model_if_inverted.patch
     - the model's IF_P and IF_N exchanged
     - failures above 0, register 4'b0110
   * - rtl_strobe_early.patch
     - strobe one clock early
     - failures above 0 while the register reads 4'b1001
   * - rtl_strobe_not_reset.patch
     - strobe left out of the reset
     - reset_unknowns of 1
   * - rtl_never_starts.patch
     - the sequence never starts
     - non-zero exit at the 100-clock bound
   * - rtl_syntax_error.patch
     - a missing semicolon
     - non-zero exit on the compile error

The [[fault]] entry tests/faults/test_ctrl_signs_swapped.patch exchanges the state bits that drive sign_i and sign_q. The register still reads 4'b1001, and the logic bench must fail on the order of the forced states.

Reset test
----------

benches/reset_tb.sv drives every input of test_ctrl unknown, the clock included. It then asserts rst_n with the clock still unknown, clocks three times in reset with test_en and decision still unknown, and releases rst_n between clock edges with test_en low. Decision stays unknown throughout, as it is before the StrongARM's first strobe. Every output bit is sampled once before the clock starts and after every falling clock edge, 34 samples in all. The command prints ``reset_unknowns``, the number of the ten output bits that were unknown in any sample.

OpenROAD flow
-------------

scripts/flow.sh takes test_ctrl through the stock OpenROAD flow (``make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk``) on sky130hd in the bench's run folder, up to the routed and filled layout. It then reads the slack with flow/slack.tcl, one corner's library loaded at a time, and scripts/flow_report.py prints the worst of the two corners. The flow's LVS target is not run, because it fails as installed.

.. list-table::
   :header-rows: 1

   * - setting
     - value
   * - front end
     - SYNTH_HDL_FRONTEND = slang (read_slang)
   * - corners
     - CORNERS = slow fast, slow sky130_fd_sc_hd__ss_n40C_1v60, fast sky130_fd_sc_hd__ff_100C_1v95
   * - hold margin in repair
     - 0.1 ns
   * - die and core
     - die 80 x 80 um, core from (10, 10) to (70, 70) um snapped to the rows, placement density 0.5
   * - seed and threads
     - OR_SEED = 1, NUM_CORES = 2
   * - clock
     - 20 ns on clk, 0.25 ns uncertainty, 0.15 ns transition before the tree, propagated after it
   * - derate
     - set_timing_derate -early 0.95 and -late 1.05, in flow/test_ctrl.sdc, which the flow and the slack report both read
   * - inputs
     - rst_n, test_en and decision driven by sky130_fd_sc_hd__inv_2, 4 ns maximum and 1 ns minimum input delay
   * - outputs
     - 20 fF load, 4 ns maximum and 0 ns minimum output delay

The slack report reads the final database and the flow's extracted SPEF, with recovery and removal checks on. The setup figure is the worse of report_worst_slack -max at the two corners, and the hold figure the worse of report_worst_slack -min, which covers removal too. route_violations is the detailed router's last violation count in its log, and the router's DRC report must list the same number.

Results
~~~~~~~

From ``signoff sim signoff/kenduo.toml logic flow --corner tt --samples 0`` at commit c0b6d47, with the real-number model of commit 53f4b14. The logic figures come from the RTL and the model, and the flow figures from the routed layout of test_ctrl. The CI run of commit 589e320 gave the same figures, with the flow bench taking 69 s of wall time.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - slow
     - fast
     - printed
   * - failures
     - at most 0
     -
     -
     - 0
   * - reset_unknowns
     - at most 0
     -
     -
     - 0
   * - setup_slack_ns
     - at least 0
     - 13.004
     - 14.853
     - 13.004
   * - hold_slack_ns
     - at least 0
     - 0.177
     - 0.145
     - 0.145
   * - route_violations
     - at most 0
     -
     -
     - 0

The model gives 387.5 mV of IF difference at each strobe, positive in states 0 and 3. The routed block holds 131 instances in 1027 um2, 30 % of the core: 46 tap cells, 13 flip-flops, 47 gates, 4 clock buffers and 21 buffers from repair (13 at the ports, 6 delay gates for hold and 2 from placement). Hold repair after the clock tree raised the flow's worst hold slack from 0.053 to 0.149 ns, against its 0.1 ns margin. The flow bench took 49 s of wall time and about 62 s of CPU time, and the logic bench 3 s.

The same database was also timed once, outside CI, with two more libraries of the supply and temperature range (flow/slack.tcl run by hand in that run's folder). sky130_fd_sc_hd__ff_n40C_1v95 gave 14.879 ns of setup and 0.129 ns of hold slack, and sky130_fd_sc_hd__ss_100C_1v60 gave 13.292 and 0.241 ns.

Failures met
------------

Reset test rejected by Icarus
   The reset test first named the output bits in an unpacked array parameter, which Icarus Verilog 13 does not support. A function now returns each name.
