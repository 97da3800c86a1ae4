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
     - loop.tie_pp_ps from the loop bench's settling run at every corner in the sign-off run (figures in the README's results table). tests/test_model.py test_one_cycle_path_with_integral_stays_near_forty_ps runs the model with the integral active. The model sweep over start phase, sub-LSB offset, kp and ki_shift is not built.
   * - 2
     - A settling band of 35 ps sat a few ps outside the limit cycle, so one 200 ps step settled in 13 to 93 cycles depending on the limit-cycle phase. A 20 % comparison then passes or fails by chance.
     - Breaks model_agreement by chance
     - The model starts each step from the transistor run's state. Settling is when the 10-cycle running mean last enters 20 ps of its final mean. Each step is compared on its own and the larger error is reported (case 4 below).
     - tests/test_measure.py covers the settling measurement on traces with known answers. The loop bench prints each step's settling cycles from the settling run. In the model (bugalo/model, default parameters) a 2 % change of kp still moves the per-step figure by up to 40 % without noise and 20 % with 1 ps of noise, so tests/test_model.py keeps that check as a listed miss. On the loop, the model started from the settling run's state at each step is compared step by step, and loop.settle_error_pct judges model_agreement at every corner in the sign-off run (rows 31 and 32 below say how the comparison was made honest).
   * - 3
     - The Gray count changes a clock-to-output delay after the Johnson wrap. A reference edge in that gap reads 16 counts low, which corrupts a gain window and takes most of the monitor's error budget.
     - Breaks the gain budget, risks tie_limit_cycle and monitor_error
     - Two Gray counts, clocked at Johnson states 0 and 8. The sampled phase selects the count that changed at least four DCO cycles earlier, and the phase bits pass through the same synchronisers.
     - cocotb counter test with a modelled clock-to-output delay, the reference edge swept across each carry in 50 ps steps, every reading within one count (tests/test_logic.py). The monitor bench (bugalo/monitor_bench.py) starts one window a rate across the prescaler's carry.
   * - 4
     - A constant-gm current goes as 1/(mu R^2), so the DCO gain per code spreads by up to 2.5 to 1 between slow-cold and fast-hot. With 32 bands the slow ramp at N = 10 runs out of bands.
     - Breaks ramp_loss_of_lock and the range claim
     - Six-bit band code (63 units), kp of at least 8 LSB, sizes taken from benches at both temperature ends.
     - dco bench at the three corners (kp 22 at tt, 42 at ss, 15 at ff from the loop bench's calibration). make crossings (doc/crossings.rst) runs dco_core at the lowest and highest code at the four crossings: 0.212 to 2.035 GHz, with the top at 1.066 GHz at ss, -40 C, 1.71 V (pending as crossing_top_range). The model bench runs the ramp at N = 8 and 10 at every corner in the sign-off run (model.ramp_lol, model.ramp_phase_ps).
   * - 5
     - A loop power figure taken from the transistor loop leaves out the logic, which runs in Verilator and draws no current.
     - Binding power row judged on an incomplete figure
     - A power bench sums the analog blocks in lock and the logic netlist on the kit's cells.
     - The power bench (bugalo/power_bench.py, tt): the analog blocks on transistors in lock near 1.0 GHz with a meter on each block's supply, plus the logic synthesised by Yosys onto sky130_fd_sc_hd and run through a preset start in Icarus. The logic's switching cells are priced from the kit's Liberty and its 850 clock-only flops on transistors, because the whole netlist on transistors does not fit the bench (pending as power_logic_transistors). It fails when either part is missing.
   * - 6
     - The detector samples the level of fb, so fb's high time sets the capture range. With fb high for one DCO cycle in ten, a start more than 1 ns early never locks.
     - Risk to lock_time
     - fb is high for 4 or 5 of N cycles, and the divider is released so that its first edge falls within 1 ns of the next reference edge.
     - The loop bench's transistor run prints fb's duty and the first edge's offset from the reference (loop.fb_duty_pct, loop.first_edge_ps). The model bench releases the divider at four ck phases for N = 8, 9 and 10 at its corner: at tt the first fb edge lands -0.85 to +0.29 ns from the next reference edge (hand run of the model bench), and the model takes the spread as its release window. The divider bench shows the first fb edge on ck edge N at tt, ss and ff. In the model with default parameters every start over a full reference period of release phase locks, in 30.5 to 35.6 us at N = 8, 9 and 10 (tests/test_model.py). The model bench sweeps the release phase over a full reference period at every corner in the sign-off run (model.lock_us).
   * - 7
     - At the slow corner, with kp normalised hot and the package cooling in 2 ms, the integral keeps up only with a 34 % up/down imbalance, so a 25 % self-test balance limit fails a loop that holds its phase.
     - False self-test failure in the field
     - Balance limit 50 %, below loss of lock at 75 %.
     - cocotb self-test tests (pass and fail flags, a start outside lock refused). The model's ramp with a self-test every 100 us gave no failure and at most 10.2 % imbalance with default parameters. The model bench runs the same ramp with each corner's block parameters in the sign-off run. The logic bench's drift_hop case runs a self-test across a band hop during a 6 C ramp, the RTL closed around the model's plant, and passes with the RTL and the model's logic copy equal on every edge (default parameters). With every block parameter measured at tt (hand run of the model bench) the ramp gave no self-test failure and at most 9.0 % imbalance.
   * - 8
     - With a two-cycle path, a quiet-enough ring was not budgeted and the limit cycle stops being a tone once noise acts, so 15 to 16 ps rms remain in band.
     - Breaks random_jitter
     - One-cycle path (finding 1), ring noise budget raised, tone defined once as the noiseless run's lines plus and minus one FFT bin.
     - The model integrates given noise sequences with and without the tone (bugalo/model/figures.py). The .noise extraction and the impulse sensitivity are not built, so random_jitter stays pending.
   * - 9
     - The bandwidth row had no defined stimulus, so it could be made to pass by choosing a modulation amplitude.
     - Row without an honest definition
     - Unity-gain frequency of the linearised open loop, detector gain from the in-lock phase-error distribution. A jitter-transfer sweep is plotted beside it.
     - bugalo/model/figures.py computes both (8.41 MHz with default parameters and made-up 1 ps noise). The figure is not printed as the row's until the corner's noise comes from .noise.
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
     - cocotb kp_rescaled_at_hops (tests/test_logic.py): kp 40 seeded at band 19, fine 600 becomes 41, 42 and 43 over three hops up, equal to round(40 T/T0) from the registers. The loop model rescales kp the same way and its ramp prints kp at both ends (22, 12, 22 at N = 8 and 30, 15, 30 at N = 10, model with default parameters), and the model bench prints it with each corner's parameters in the sign-off run. In the logic bench (drift_hop) kp goes from 21 to 20 at a hop down, equal to the copy's round(kp T / T0) on every edge.
   * - 2
     - The model's table is indexed by 512 band + fine, so a band hop is perfect in the model and unit mismatch between a band unit and eight fine MSB cells is never seen.
     - Ramp rows blind to hop error
     - Index the table by band and fine separately, with unit currents from a fixed-seed mismatch run, and run the ramp with the 3-sigma hop error.
     - The model sums the current of the array cells that conduct, each with its own draw (3 % sigma, fixed seed), so a hop error shows wherever the design has one. With the old design's 23 LSB hop error the model's ramp reaches 330 ps at N = 8 (tests/test_model.py), so it can fail the row. The cell array now makes a hop move no line (review row 27).
   * - 3
     - A write of N in lock changes the divide ratio while the lock flag stays high, because the decisions stay balanced at the wrong frequency.
     - Wrong clock with lock asserted
     - A write to N clears lock and restarts the start-up sequence. Lock also needs every lock window's DCO count within 0.3 % of N times the window, or within one count.
     - cocotb ratio_write_clears_lock (a write of N from 10 to 9 in lock clears lock without a loss flag, and the loop relocks at 0.9 GHz) and lock_qualified_by_counter (balanced decisions 1 % off N fref never lock, 0.2 % off lock, 0.4 % off is loss of lock within two windows), tests/test_logic.py. In the logic bench (ratio_write_in_lock) lock falls within 8 edges of a write of N from 10 to 8, and the loop recalibrates and relocks at N = 8 around the model's plant.
   * - 4
     - Averaging the settling times of the positive and negative steps lets two large opposite errors cancel.
     - model_agreement can pass on a wrong model
     - Each step's error is computed on its own and the larger one is reported.
     - tests/test_measure.py with unequal values in both orders.

Review of the first transistor loop
-----------------------------------

The first transistor loop did not lock at tt. After rows 15 to 28 it locks at tt, ss and ff in the loop bench's settling run (lock_typical and lock_every_corner). Its netlists, logic and waveform were read, and the suspect parts were simulated on their own. Rows 25 to 28 changed the DAC cells, and the change was read once more.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 15
     - Before release the loop deck's DCO ran 0.11 % fast of the characterised frequency at the same code, and the ring's frequency moved 0.22 % between a 25 ps and a 2.5 ps maximum step.
     - Presets wrong by more than kp
     - The loop decks and the characterisation decks share one analog top (every block, wire estimates, link load, kit receivers), one set of numerics (trap, 12.5 ps maximum step) and one operating state before release (bias and prescaler on, divider in reset, ring started by an enable edge). The characterisation windows start 30 ns after the enable edge.
     - The convergence run in doc/failures.rst. The loop bench prints loop.preset_error_pct and loop.deck_agreement_pct, the transistor run's frequency before release against N fref and against the characterisation deck at the same code, with nbias, iband and the supply power of both.
   * - 16
     - The loop deck powered the bias up inside the transient and released the loop while nbias still settled (0.3 % slow, rising one proportional step every 7 cycles).
     - The transistor loop cannot lock
     - The loop decks start from the DC operating point in a hold start: the cosimulation wrapper preloads the logic's registers and states, and the deck holds the preset lines through the operating point. The power-up sequence stays with the behavioural cold start.
     - loop.preset_error_pct at every corner; tests/test_behavioural.py hold, cold and preset starts. The model bench's dac step deck shows the same tail after a code step (147 ns at tt), so the gain windows wait 64 reference cycles (failure note on counting windows).
   * - 17
     - The dco bench tied the enable high at the operating point, so at ff the ring sat at its balance point and "did not start".
     - Range rows without ff figures
     - Every ring deck starts the ring with an enable edge through a kit inverter and checks ck's swing before it measures.
     - dco bench at ff (band 0, fine 0 runs at 0.326 GHz at ff in a hand run of the dco deck).
   * - 18
     - At ss, -40 C, 1.71 V the control diode needs 1.45 V of source-gate voltage at the top code, so the top code reaches only 1.074 GHz and kp exceeds 63 LSB near 1 GHz.
     - cal_fail at a crossing, range short on the extracted block
     - A control mirror on pfet_01v8_lvt was tried: at that crossing its diode needs 1.01 V against 1.49 V at the top code (DC deck). It is not in the design yet, because its frequency span at the corners has not been run.
     - Not fixed. Pending as control_mirror_headroom. make crossings (doc/crossings.rst): 1.451 V at ss, -40 C, 1.71 V and 1.39 to 1.49 V at every crossing, with the top at 1.066 GHz at ss, -40 C.
   * - 19
     - The level restorer's feedback holds its input at its output's mean, so ck runs at 54 to 56.5 % duty before mismatch.
     - Duty row at its limit before mismatch
     - A shorted replica inverter at the trip point was tried in dco_core alone: ck came out at 40.1 % (tt), 42.1 % (ss) and 38.0 % (ff), because ring3's edges are not symmetric. A duty-correction loop is needed.
     - Not fixed. Pending as level_restorer_duty.
   * - 20
     - With ck stopped, the divider's and prescaler's TSPC nodes float and drift to mid-rail at 105 C.
     - fb floating into the detector, crowbar current while the DCO is off
     - Static clamps: rst holds every divider stage and a low en every prescaler stage at its reset value.
     - Park sections of benches/divider.sp and benches/prescaler.sp, ck parked low and high for 10 us at ss and at ff, 105 C, 1.71 V: worst node within 5 mV of its rail, leakage only (at most 34 nA at ss and 0.97 uA at ff). Those sections read the block's ports (fb, ph0 to ph7) as inner nodes that do not exist, so they were not checked there; the benches now read ports on their nets. make crossings checks every park node, ports included, at the four crossings: within 5.3 mV of its rail.
   * - 21
     - dec reached the integral's adder and the lock detector's compare in the half cycle after the falling edge (-3.6 ns and -7.6 ns on the slow library).
     - Slack rows, wrong integral on silicon
     - The integral's next values and the DAC cells for both decisions are computed from registers, and dec only selects. The lock detector and self-test count dec registered on the rising edge.
     - cocotb dec_selects_only and pi_latency. The slack rows wait for the flow script.
   * - 22
     - A write of lock_window in lock missed the window's end compare, and a false loss of lock followed about 4000 cycles later.
     - False loss-of-lock flag
     - A write restarts the window, and the window ends at cycles of at least lock_window - 1.
     - cocotb lock_window_write_in_lock, and the logic bench's case of the same name (lock_window 128 to 64 mid-window, no loss over the next 4500 edges around the model's plant).
   * - 23
     - Calibration kept running after a disable, restart or preset start, and a stale cal_fail left fail high on a locked loop.
     - False fail flag
     - Calibration and its flags clear on disable, a write of N and a preset start.
     - cocotb disable_during_band_search and fail_cleared_by_preset_start, and the logic bench's disable_during_band_search (outputs idle while disabled, then a cold start locks).
   * - 24
     - A preset at band 0 below 192 + kp, or at band 63 above 832 - kp, was accepted, and the tracker then flagged out of band.
     - A calibration that cannot succeed passes
     - Calibration fails there.
     - cocotb calibration_fail_band0, calibration_fail_band63 and calibration_accepts_inner_presets, and the logic bench's four calibration-fail cases (beyond each end band, and a preset of 917 at band 63 and 93 at band 0), each with the fail pin, state FAIL and the band register at the end band.
   * - 25
     - Every DAC cell switched its source on and off, so each turn-on kicked iband and nbias. A +-22 LSB toggle ran the DCO 0.088 % fast on average.
     - The loop sees errors as large as kp at every decision
     - Current-steering cells: each cell's source feeds a tail that one switch steers into iband and another, driven by an inverter in the block, into a dump node.
     - bugalo/dac_bench.py at tt (one transient of the whole analog top, every line through a kit inverter): toggle error +0.0022 %, step error +0.0016 % on the second reference cycle, hop error +0.0005 %. Not run at ss and ff (pending as dac_bench_corners).
   * - 26
     - A fine step settles through the shared control mirror with a time constant near 3 ns, and a separate fast fine path would leave a phase step at every hop.
     - A separate path breaks the ramp rows
     - One control mirror for band and fine. Its measured step response goes into the settling run.
     - The loop bench measures the mirror's time constant at each corner from one array cell switched on at the preset (loop.mirror_tau_ns) and puts it in the settling run's oscillator. dac_bench at tt: 3.0 ns. The model bench measures the pole at its corner from dco_core's first array cell switched on (1.88 ns at tt, hand run) and the model takes it.
   * - 27
     - A hop replaced one band unit by eight fine cells, a 3-sigma error near 23 LSB, which gave 300 to 650 ps of phase error in a loop model at the lowest kp.
     - Breaks ramp_phase_error at the low-kp corner
     - One thermometer array of 64-LSB cells for both DACs, addressed by the total code, so a hop moves no line.
     - tests/test_benches.py test_hop_selects_the_same_cells; the cocotb drift_hop test; dac_bench at tt: a hop moves the DCO by 0.0005 %. The model bench's ramp with the mismatch draw runs at every corner in the sign-off run.
   * - 28
     - A dump diode sized at tt sits 0.16 V above iband at ss, -40 C, so each toggle still moves charge.
     - Eats the TIE budget for DAC effects
     - The dump node is regulated to iband by a native follower driven from a matched pfet pair, with 64 units always flowing into it.
     - DC deck of bias, band_dac and dco_core: dump minus iband within 45 mV at tt, 42 mV at ss, -40 C, 1.71 V and 14 mV at ff over band 0 fine 0 to band 63 fine 1023.
