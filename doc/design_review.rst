Design review
=============

The plan was reviewed before design by reviewers who had no part in it and who had only the specification and the plan. Each finding below was shown with a failing case. The fix is in the design, and no limit of the specification was eased. The last column names the test or run that covers the finding, or says plainly that it is not built yet.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - With a two-cycle decision path and a running integral, the integer fine code cannot hold N times fref exactly. The limit cycle settles into half-periods of 5 and 6 cycles and spans 59 to 62 ps, over the 60 ps TIE limit.
     - Breaks tie_limit_cycle at every corner
     - The proportional path takes one cycle. Integral plus kp and integral minus kp are precomputed, dec picks one at edge k+1, and the integral follows at k+2.
     - loop.tie_pp_ps on the transistor loop (loop bench, every corner). The loop does not lock yet, so no TIE figure exists. The model sweep over start phase, offset, kp and ki_shift is not built yet.
   * - 2
     - A settling band of 35 ps sat a few ps outside the limit cycle, so one 200 ps step settled in 13 to 93 cycles depending on the limit-cycle phase. A 20 % comparison then passes or fails by chance.
     - Breaks model_agreement by chance
     - The model starts each step from the transistor run's state. Settling is when the 10-cycle running mean last enters 20 ps of its final mean. Each step is compared on its own and the larger error is reported (case 4 below).
     - tests/test_measure.py covers the settling measurement on traces with known answers. The comparison run (loop.settle_error_pct) is not built yet.
   * - 3
     - The Gray count changes a clock-to-output delay after the Johnson wrap. A reference edge in that gap reads 16 counts low, which corrupts a gain window and takes most of the monitor's error budget.
     - Breaks the gain budget, risks tie_limit_cycle and monitor_error
     - Two Gray counts, clocked at Johnson states 0 and 8. The sampled phase selects the count that changed at least four DCO cycles earlier, and the phase bits pass through the same synchronisers.
     - cocotb counter test with a modelled clock-to-output delay, the reference edge swept across each carry in 50 ps steps, every reading within one count (tests/test_logic.py). The monitor bench is not built yet.
   * - 4
     - A constant-gm current goes as 1/(mu R^2), so the DCO gain per code spreads by up to 2.5 to 1 between slow-cold and fast-hot. With 32 bands the slow ramp at N = 10 runs out of bands.
     - Breaks ramp_loss_of_lock and the range claim
     - Six-bit band code (63 units), kp of at least 8 LSB, sizes taken from benches at both temperature ends.
     - dco bench at the three corners (kp 22 at tt, 42 at ss, 15 at ff from the loop bench's calibration). The crossings and the model ramp are not built yet.
   * - 5
     - A loop power figure taken from the transistor loop leaves out the logic, which runs in Verilator and draws no current.
     - Binding power row judged on an incomplete figure
     - A power bench sums the analog blocks in lock and the logic netlist on the kit's cells.
     - Not built yet (power bench pending).
   * - 6
     - The detector samples the level of fb, so fb's high time sets the capture range. With fb high for one DCO cycle in ten, a start more than 1 ns early never locks.
     - Risk to lock_time
     - fb is high for 4 or 5 of N cycles, and the divider is released so that its first edge falls within 1 ns of the next reference edge.
     - The loop bench prints fb's duty and the first edge's offset from the reference (loop.fb_duty_pct, loop.first_edge_ps): 50.0 % and +111 to +664 ps over the three corners in the sign-off run. The divider bench sweeps the release phase across a ck period. The model's sweep of release phase is not built yet.
   * - 7
     - At the slow corner, with kp normalised hot and the package cooling in 2 ms, the integral keeps up only with a 34 % up/down imbalance, so a 25 % self-test balance limit fails a loop that holds its phase.
     - False self-test failure in the field
     - Balance limit 50 %, below loss of lock at 75 %.
     - Not built yet (self-test and ramps pending).
   * - 8
     - With a two-cycle path, a quiet-enough ring was not budgeted and the limit cycle stops being a tone once noise acts, so 15 to 16 ps rms remain in band.
     - Breaks random_jitter
     - One-cycle path (finding 1), ring noise budget raised, tone defined once as the noiseless run's lines plus and minus one FFT bin.
     - Not built yet (jitter estimate pending).
   * - 9
     - The bandwidth row had no defined stimulus, so it could be made to pass by choosing a modulation amplitude.
     - Row without an honest definition
     - Unity-gain frequency of the linearised open loop, detector gain from the in-lock phase-error distribution. A jitter-transfer sweep is plotted beside it.
     - Not built yet (model pending).
   * - 10
     - A loop bench that re-ran every block bench and a long transistor run in one process missed CI's 30-minute aim.
     - Breaks the CI budget
     - The loop bench characterises only the bands it needs. lock_window is a register, 16 in the transistor run. Each bench carries a minutes value from a timed run.
     - Bench wall times in the README's table, from the timed sign-off run.

Cases from the second review
----------------------------

These cases were found by reading the plan. Each held for the plan as written.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - kp is set once at start-up. Heating from -40 to 105 C doubles the constant-gm current and every DAC LSB, so the proportional step doubles while the TIE row, measured at one temperature, still passes.
     - Risks tie_limit_cycle over temperature
     - Rescale kp at each band hop in proportion to the total code, which the gain windows relate to frequency.
     - Not built yet. The model ramp with kp and TIE at both ends is pending.
   * - 2
     - The model's table is indexed by 512 band + fine, so a band hop is perfect in the model and unit mismatch between a band unit and eight fine MSB cells is never seen.
     - Ramp rows blind to hop error
     - Index the table by band and fine separately, with unit currents from a fixed-seed mismatch run, and run the ramp with the 3-sigma hop error.
     - Not built yet (model pending).
   * - 3
     - A write of N in lock changes the divide ratio while the lock flag stays high, because the decisions stay balanced at the wrong frequency.
     - Wrong clock with lock asserted
     - A write to N clears lock and restarts the start-up sequence.
     - cocotb test of a write to N in lock (tests/test_logic.py). The counter check of the frequency while locked is not built yet.
   * - 4
     - Averaging the settling times of the positive and negative steps lets two large opposite errors cancel.
     - model_agreement can pass on a wrong model
     - Each step's error is computed on its own and the larger one is reported.
     - tests/test_measure.py with unequal values in both orders.
