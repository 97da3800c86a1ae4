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
     - The proportional path takes one cycle. Integral plus kp and integral minus kp are precomputed, dec picks one at edge k+1, and the integral follows at k+2. Row 52 later added half a cycle: the DAC lines take the code on the falling edge after k+1.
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
     - dco bench at the three corners in the sign-off run (kp 25 at tt, 29 at ss, 18 at ff from the loop bench's calibration in the clean-clone run of 7a050dc). make crossings (doc/crossings.rst) gives the lowest code, the usable top and kp at N = 8 and 10 at the four crossings (0.207 to 0.603 GHz, 1.464 to 2.732 GHz, kp 9 to 56). The model bench runs the ramp at N = 8 and 10 at every corner in the sign-off run (model.ramp_lol, model.ramp_phase_ps) and prints its least kp and its largest kp with the extraction factor.
   * - 5
     - A loop power figure taken from the transistor loop leaves out the logic, which runs in Verilator and draws no current.
     - Binding power row judged on an incomplete figure
     - A power bench sums the analog blocks in lock and the logic netlist on the kit's cells.
     - The power bench (bugalo/power_bench.py, tt): the analog blocks on transistors in lock near 1.0 GHz with a meter on each block's supply, plus the logic synthesised by Yosys onto sky130_fd_sc_hd and run through a preset start in Icarus. The logic's switching cells are priced from the kit's Liberty and its clock-only flops (856 at the calibrated presets) on transistors, because the whole netlist on transistors does not fit the bench (pending as power_logic_transistors). It fails when either part is missing.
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
     - Partly fixed by the low-Vt control mirror of the redesigned DCO. make crossings (doc/crossings.rst): 0.81 to 0.99 V at three crossings and 1.127 V at ss, 105 C, 1.71 V with low res and cap, pending as control_mirror_headroom. The top code runs 1.47 GHz at ss, -40 C.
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
     - One thermometer array of cells for both DACs (128 LSB each at seven binary cells), addressed by the total code, so a hop moves no line.
     - tests/test_benches.py test_hop_selects_the_same_cells; the cocotb drift_hop test; dac_bench at tt: a hop moves the DCO by 0.0005 %. The model bench's ramp with the mismatch draw runs at every corner in the sign-off run.
   * - 28
     - A dump diode sized at tt sits 0.16 V above iband at ss, -40 C, so each toggle still moves charge.
     - Eats the TIE budget for DAC effects
     - The dump node is regulated to iband by a native follower driven from a matched pfet pair, with 64 units always flowing into it.
     - DC deck of bias, band_dac and dco_core: dump minus iband within 45 mV at tt, 42 mV at ss, -40 C, 1.71 V and 14 mV at ff over band 0 fine 0 to band 63 fine 1023, on the six-binary-cell DCO before its redesign. benches/band_dac.sp on the new DCO at tt: within 36.8 mV.

Review of the loop locked at every corner
-----------------------------------------

The landing that locked the loop at tt, ss and ff was read as a review package: the netlists, the RTL, the bench scripts and the tt loop run's records, with the figures derived again from those records. The suspect parts were then run alone: dco_core with its real loads at the crossings, the dco deck under six numerical and netlist variants, and the logic synthesised and placed on the kit's ss, tt and ff libraries with a 5 % derate. Rows 34 to 40 and 43 to 46 change the DCO's range and the logic's timing, and are not fixed yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 29
     - The sign-off run took about 118 of CI's 120 minutes on 8 cores. Each kit transistor instance carries its own model copy (about 0.77 MB and 5 us an evaluation), band_dac holds 2529 of a dco deck's 2883 transistors, the dco deck saved every vector, the 531 kit drivers added 30 % CPU, and the loop bench waited about 45 minutes a corner for memory claims.
     - No further landing fits in CI
     - circuits/gen_band_dac.py writes one array cell, band_dac_cell, which band_dac instances 504 times. Decks whose lines are static or move together run the cells as one instance a group with m set to its size (bugalo/analog.py), with each group's kit driver the kit inverter's devices with m on every device line, and keep cells on their own only where lines move. Every deck saves only the vectors it reads. Memory claims are the measured peak of each deck kind plus 10 %. Every bench prints its CPU-seconds (cpu_s). The detector bench finds each sample's offset from a coarse and a fine skew sweep, one transient each. The ring decks of the model and loop benches and the loop bench's characterisation decks put the divider's and prescaler's ck pins as one 85 fF capacitor in place of the two blocks (analog.pins_top, model_benches.ring_deck).
     - make equivalence (doc/equivalence.rst), last run on the redesigned DCO with the code of 1b76849: the grouped dco deck against the full one within 0.0003 % in frequency and 0.15 uV in nbias and iband at tt, ss and ff, the dac step deck's tail within 0.002 %, and the transistor run within 0.0036 % in preset frequency and 2.3 uV at tt, ss and ff; its first five fb edges miss the run's own 0.5 ps bound at every corner, by up to 1.64 ps (pending as equivalence_transistor_corners). tests/test_benches.py covers the grouping. make ring-loads (doc/ring_loads.rst) shows the ring decks' pins form within 0.009 % of the blocks in frequency at every corner, temperature and code, and within 0.003 % in the dco deck; its misses in iband and the mirror's pole are pending as ring_loads_pins. Every ngspice run claims a core as well as memory (doc/failures.rst). The README's bench table gives each bench's CPU-seconds and wall time from the clean-clone run of 7a050dc (16.0 minutes on 8 cores, 5227 CPU-seconds with the three faults, SIGNOFF OPEN), and doc/runs.rst lists every earlier run.
   * - 30
     - The transistor half of the two-run fallback gated nothing. Count errors and correction were printed but nothing failed on them, and an open loop scored +1.5, +11.3 and +5.0 ps at tt, ss and ff, which a sign check passes.
     - A loop that does not correct still passes the lock rows
     - The loop bench exits non-zero when any fb period of the transistor run is not N DCO cycles, or when its correction over five cycles, less the open-loop drift predicted from its own preset error, is under 1.5 proportional steps of its own table. It prints the margin in steps.
     - tests/test_loop_bench.py (an open-loop trace fails, a correcting trace passes, the bound from both sides, a wrong count, a start near the flip point). loop.transistor_margin_steps at every corner in the sign-off run. A planted open-loop patch is not built (pending as open_loop_fault).
   * - 31
     - model_agreement compared the model with itself. The model took the settling run's own oscillator table and mirror pole, and the model that makes lock_time and the ramp rows was never compared with the transistors.
     - The model rows rest on an unchecked model
     - The loop bench runs the model bench's block benches at the corner's temperature (model_bench.corner_parameters) and both comparisons use that parameter set. The model also runs from the transistor run's registers against its ten-cycle phase trace. The schematic decks hold no mismatch, so the model takes no cell spread there and starts from its own lock code (failure notes on the model's lock code).
     - loop.settle_error_pct and loop.transistor_model_error_ps at every corner in the sign-off run (rows 50 and 53 below for the latter's gate); tests/test_loop_bench.py for the model from the transistor run's registers on its own and on skipped traces.
   * - 32
     - The settling run's divider was an XSPICE divider with a 10 ps delay, and its oscillator had no nbias tail. At tt its first fb edge sat about 0.63 ns from the transistor run's.
     - The settling run is not fitted to its benches
     - The settling run's divider takes its count, delay, fb edge and high time from the divider bench at the corner, and its oscillator adds the nbias tail as a second pole weighted by its measured share.
     - loop.settling_first_edge_ps beside loop.first_edge_ps at every corner, which row 51 below brings together.
   * - 33
     - power.total_mw priced the switching logic on a trace at fixed presets (band 19, fine 512, kp 14) while calibration gives kp 20 to 21, and the figure was called met on transistors.
     - The figure does not say what it is
     - The power bench runs the calibration logic on its own dco decks at the four codes it counts near 1.0 GHz and uses those presets for the analog deck and the gate-level trace. The figure is named as the analog side on transistors plus the logic priced from the kit's Liberty with the run's activity, clock-only flops on transistors.
     - The power bench at tt (power.cal_band, cal_fine, cal_kp printed); tests/test_power_bench.py test_both_sides_run_at_the_calibrated_presets.
   * - 34
     - The logic fails timing on the kit's ss library with a 5 % derate after placement: -14.1 ns on the lock detector's frequency check (window start, reading, product with 1000, compare), -5.9 ns on the self-test's copy of it, -4.45 ns from a calibration stage to cal_fine, -2.73 ns through the kp scaler's multiply into its divider, -0.74 ns from ki_shift to the integral and -0.72 ns from the integral to the cells. dec reaches the fine register with +0.15 ns through seven gates at a fanout of 153. At tt the worst path is -2.4 ns.
     - flow_violations and the slack rows cannot be met, and lock is wrong on silicon
     - Counts are registered before they are compared. Products and tolerances that depend only on settings are loaded into registers when N or lock_window is written. ki_step, the scaler's dividend and calibration's preset are registered. An explicit 2:1 mux ends dec's path at the fine register's D pins. rtl/bugalo_ctrl.sdc states the half-cycle dec path, ph[0] as the prescaler's own clock and the Gray crossing's maximum delay.
     - Not fixed yet. Planned: a `make timing` target that synthesises onto the ss and ff libraries and times with OpenSTA and that SDC at a 5 % derate, failing on negative setup or hold slack, until the flow's slack rows replace it.
   * - 35
     - At an end band with the integral past its threshold, lock rises and is forced off on the next edge once every two windows (23 pulses in 60 us at window 128, a fixed 1 GHz DCO at band 63, fine 900), because the out-of-band check runs only while tracking.
     - Lock pulses on the link
     - No lock at band 63 with the integral above 832, or at band 0 below 192, whether tracking or not.
     - Not fixed yet. Planned: an end-band case in the logic bench.
   * - 36
     - Preset registers take any value: kp 0 leaves the loop without gain, kp 1 to 3 pass although calibration rejects them, and end-band presets reach row 35.
     - A register write disables the loop silently
     - Preset kp outside the calibration's accepted range (8 to 255 at seven binary cells) is refused, and a preset start at an end band past its threshold sets cal_fail.
     - Not fixed yet. Planned: the logic bench's preset cases.
   * - 37
     - The logic bench reads 5 of 20 registers and never exercises freeze, ki_shift, power_wait or an out-of-range write. Its dec and ph change 1 ns after the clock, so both count selections agree, and drift_hop only checks that kp changed.
     - logic_bench passes wrong RTL
     - Every register is read and compared with the copy in every case, with new cases for freeze, ki_shift, an end band, a reset mid-window and each out-of-range write.
     - Not fixed yet. Planned: logic.failures over the added cases.
   * - 38
     - The ring is current-limited at its top (f about I/C), so sizing alone cannot widen its span. At ss, -40 C, 1.71 V the top code runs 1.066 to 1.078 GHz with the starving devices fully on. The bound is the DAC's dynamic range against a 2.5 to 1 gain spread, and the base current spreads 1.9 times between the cold slow and hot fast ends. Extracted rings lose 20 to 26 %.
     - The drawn ring misses 1.0 GHz on a cold slow die
     - More DAC dynamic range (a finer LSB with one more binary cell, kp in that LSB and the array's top raised), or a bias whose current spreads less, chosen with the model over every corner and crossing.
     - make crossings (doc/crossings.rst) and the dco bench on the redesigned DCO: a finer LSB (seven binary cells, kp in that LSB, 1024 codes a band), half the base current, a 64 fF ring with wider inverters and a low-Vt control mirror. At the four crossings the lowest code runs 0.207 to 0.603 GHz and the usable top 1.464 to 2.732 GHz, kp is 9 to 39 at N = 8 and 13 to 56 at N = 10, and the diode needs 0.81 to 0.99 V but 1.127 V at ss with low res and cap (pending as control_mirror_headroom). The options tried are in doc/failures.rst.
   * - 39
     - The prescaler is benched at 1.0 and 1.25 GHz only, while the band search visits bands up to 2.0 GHz at ff, 105 C, 1.71 V. A dropped count makes a fast trial band read slow.
     - Wrong band at the fast crossing
     - Bench the prescaler at the top code's frequency plus 10 % at every corner and crossing.
     - bugalo/prescaler_bench.py (make prescaler) counts the prescaler at the top code's frequency plus 10 % at tt, ss, ff and the four crossings, and make prescaler-ceiling finds its highest counting rate: 3.0 GHz at ss, -40 C, 4.1 at tt and 5.3 at ff, on the schematic. make crossings records the top code plus 10 % at each crossing (1.61 to 3.01 GHz).
   * - 40
     - Three comments in dco_core contradict their sizes (starving devices called narrow at 120 um a stage, a source-gate voltage of 1.2 V where 1.45 V is measured, and a reference to a code that names nothing a reader can find).
     - A reader resizes from wrong reasons
     - Each comment states its intent and its measured figure.
     - Reading of circuits/dco_core.spice after the redesign: the starving devices' comment gives the small-swing figures that bound their width, the diode's comment its measured source-gate voltage, and the ring load's comment the top frequency that set it.
   * - 41
     - The dco deck's window means of power, nbias and iband were plain means of the samples. The time grid is not uniform (steps of 6.25 to 12.5 ps in the dco deck and 1.2 to 12.5 ps in the transistor run), so a plain mean weighs the samples where the step shrinks.
     - A numerics setting silently moves power and bias figures
     - Window means are time-weighted (measure.time_mean, trapezoids with the window's ends interpolated) in the dco deck, the transistor run and the power bench.
     - tests/test_measure.py (a ramp on an uneven grid, where a plain mean reads about a third of the answer, and bad inputs). On the grouped transistor run at tt the preset power reads 8.043 mW time-weighted against 8.226 mW plain.
   * - 42
     - The loop bench could not run at N = 8, because its near-code windows were 20 ns long, which holds fewer than 17 edges below 0.85 GHz.
     - The 0.8 and 0.9 GHz modes were never run on transistors
     - N is a setting of the loop bench (BUGALO_RATIO, make loop N=8). The near-code windows hold one prescaler pattern and four spare cycles at the frequency the coarse codes predict, and below 1 GHz the hold start enables the ring one reference cycle earlier.
     - The loop bench at N = 8 and N = 9 at tt (hand runs through signoff sim, figures in the README): locked at both, lock_cycles 107 and 107, tie_pp_ps 37.05 and 35.61, settle_error_pct 4.0 and 4.35, transistor margin 4.55 and 5.04 steps. The sign-off run keeps N = 10.
   * - 43
     - A 1.3 GHz schematic top loses 20 to 26 % at extraction (0.96 to 1.04 GHz), while the slow ramp reaches -40 C and must make 1.0 GHz there. The end-band rule also takes the top 190 + kp codes of band 63 out of use.
     - ramp_loss_of_lock fails on the extracted ring at ss
     - The schematic reaches at least 1.4 GHz at the usable top code (band 63, fine 832 - kp) at every corner and crossing.
     - make crossings at the usable top code (band 63, fine 1664 - kp): 1.464 GHz at ss, -40 C, 1.71 V and 2.087 to 2.732 GHz at the other crossings, on the schematic.
   * - 44
     - kp is 6 bits (4 to 63) and the code map's constants are fixed numbers. A finer LSB doubles kp and extraction multiplies it by 1.25 to 1.35 (about 66 becomes 83 to 89 at ss, -40 C), so calibration fails or the scaler clamps.
     - cal_fail at a sign-off corner, a clamped step on the ramp
     - The code map's constants derive from the LSBs a band, and kp, its preset and the scaler are 8 bits wide. The ramp prints kp at both ends with the extraction factor applied.
     - rtl/code_map_pkg.sv derives every code-map constant from the binary cell count, and bugalo/code_map.py the same (a test compares the two). kp, preset_kp and the kp scaler are 8 bits, and calibration accepts 8 to 255. The model bench prints the ramp's least kp and its largest kp times 1.35 with a flag that the register holds it; make crossings prints kp at N = 8 and 10 at each crossing.
   * - 45
     - A timing repair that loaded the kp scaler's seed on a write of N or lock_window would leave it 0 after a cold start at the default N, and the first hop would set kp to 1.
     - A timing repair would remove the ramp's proportional gain
     - The seed stays loaded at cal_done and at a preset start, and is registered there.
     - The RTL seeds it from the sequencer today. Planned: a logic bench case with a cold start then a hop, kp checked against the copy.
   * - 46
     - The integral-to-cells path (-0.72 ns at ss) is the proportional path, and a register after its adder or decoder moves the step to edge k+2, which row 1 rejected.
     - A timing fix breaks tie_limit_cycle
     - The lines for integral + kp and integral - kp are decoded a cycle ahead, so dec only selects between two decoded vectors at the line registers.
     - The logic bench's line_latency case (bugalo/logic_loop.py) flips one decision and checks the step on the lines 1.5 cycles after the detector's edge, and that the lines move on falling edges only. loop.tie_pp_ps in the loop bench.
   * - 47
     - A gate at half of five steps beyond the drift leaves a correct loop 0.6 to 6 ps of margin, and at ff the transistor run started 54 ps from the decision point, so a decision could flip inside its five cycles. The benches as they stood added up to over 15,000 CPU-seconds.
     - A correct loop fails the gate, and the budget cannot be met by grouping alone
     - The transistor run starts with the reference 100 ps early of release, at least eight proportional steps plus the detector's offset from the flip point (the bench fails otherwise), and the gate is 1.5 of its own steps beyond the drift. Each bench prints cpu_s.
     - loop.transistor_margin_steps at every corner in the sign-off run (4.4 at tt and 5.1 at ff in hand runs). The README's bench table gives the run's CPU-seconds by bench.
   * - 48
     - tests/test_benches.py asked for a positive CPU time from a one-line op deck. ngspice finishes it in 4 ms on a fast machine, so the record read 0.00 and pytest failed a clean clone there three times in a row.
     - No landing passes CI on such a machine
     - Tests check a cost record's presence, form and counts, never that a time is positive or under a bound. The one remaining CPU check is a lower bound on a child that burns 0.6 CPU-seconds by construction.
     - tests/test_benches.py test_run_returns_figures and test_cpu_seconds_count_a_waited_child, run in pytest on every clean clone.
   * - 49
     - clk_out carries the pattern of the TSPC loads on ck. At the tt preset with the code fixed, clk_out's period moved 0.02 ps rms with the prescaler and divider stopped, 1.5 ps with the prescaler running and 2.3 ps (5.8 ps of TIE) with both. The settling run's oscillator has no such pattern, so loop.tie_pp_ps left it out, and fb carried a 12.5 MHz tone.
     - TIE understated by up to 10 ps, and a tone on the detector's input
     - One tap buffer from the level restorer for each clock load (clock_buffer, divider, prescaler).
     - dco_core drives ck, ck_div and ck_pre from three tap buffers. At the tt preset with the divider and prescaler running, clk_out's period scatter fell from 2.2 to 0.03 ps rms (dco deck, schematic). loop.fixed_code_tie_ps is printed at every corner and loop.tie_pp_ps includes it; at ss it reads above the plan's 1 ps (pending as fixed_code_tie_ss).
   * - 50
     - loop.transistor_model_error_ps is printed but gates nothing. It reads 3 to 9 ps on a correct run and 118 ps on a run whose decision was inverted in the transistor deck alone.
     - A model that no longer predicts the transistor loop goes unseen
     - The loop bench fails when the model's correction stands more than two proportional steps from the transistor run's (loop_bench.model_gate, compared as in row 53).
     - Loop bench at tt, ss and ff (signoff sim, schematic): loop.transistor_model_error_ps reads 1.64, 4.38 and 0.53 ps against two steps of 19.5, 16.9 and 18.6 ps (code of 58a0ea6 at tt and ff, fce2310 at ss). With dec taken through a buffer instead of an inverter in the transistor deck alone (hand run at tt, code of 58a0ea6 with that change) it reads 122.7 ps over the same eight edges, and the bench fails on it as well as on the transistor run's margin (-5.65 steps). tests/test_loop_bench.py: a correct loop on a table 0.02 % off passes, an inverted decision fails from either side, a gain apart fails past two steps in both directions, and a missing or garbled trace fails.
   * - 51
     - The settling run's first fb edge sits 0.5 to 0.9 ns from the transistor run's (-355 against +293 ps at tt), because its oscillator starts from time zero.
     - The two runs that stand in for the closed loop start from different errors
     - A short first run of the settling deck, free from time zero, gives its first fb edge. The full run's oscillator then starts at the phase that moves that edge onto the transistor run's, and its divider's release is delayed so that the ck edge that raises it comes half a ck period after the release. At ss the transistor run's edge lay about 70 ps beyond any that the settling divider's latch could reach with its release undelayed, so a phase alone landed it one ck period early. The bench fails when the two first edges part by more than 20 ps.
     - Loop bench at tt, ss and ff (signoff sim, schematic): loop.first_edge_gap_ps reads +0.010, +0.020 and +0.002 ps, with first edges of +433.8, +637.5 and +352.3 ps and release delays of 435, 575 and 394 ps (code of 58a0ea6 at tt and ff, fce2310 at ss). tests/test_loop_bench.py covers the phase, the release delay, the edges read from the first run and the bench's 20 ps bound.
   * - 52
     - In lock the inner limit-cycle states sit near 5 ps, and the integral's sub-LSB residue slides them across zero. A plain loop model of this plan gave a unity-gain frequency of 8.6 to 10.7 MHz with the one-cycle path.
     - loop_bandwidth can miss at a corner
     - The figure is printed at every corner with that corner's noise and over a sweep of the noise's scale from 0.5 to 2 times. The design knob is the proportional path's effective delay between one and two cycles, chosen with loop_bandwidth and tie_limit_cycle together.
     - The model bench prints model.bandwidth_mhz at every corner with that corner's noise, the same at 0.5 and 2 times the noise power, and a line-delay record (bandwidth, rj and noiseless TIE at 0, 0.25, 0.5 and 0.75 of a cycle more). Hand runs (signoff sim, schematic block benches, code of 344b250 and 756c2bb) read 6.46, 6.80 and 6.55 MHz at tt, ss and ff, 5.2 to 7.3 MHz over the noise sweep, and 8.5 to 9.2 MHz with the one-cycle path. tests/test_model_noise.py checks that the bandwidth falls as the line delay rises.
   * - 53
     - A gate on the model's absolute phase against the transistor run's fails a correct loop when the two tables differ by the 0.02 % that the decks may, which is 20 ps over ten cycles.
     - A correct design fails CI at a corner
     - Corrections are compared, each trace less its own open-loop line from its own preset frequency, over the cycles up to the transistor run's first decision flip. The model's line comes from its DCO at the preset code moved as its start was moved to its own lock code. The transistor run's comes from its preset code over the prescaler pattern between release and its first code change (loop.open_loop_ghz), because in the window before release its ring is still settling: at ss that window ran 0.029 % fast of the rate after release, which the fixed-code run at ss confirms, and the line from it put the figure at 24.2 ps.
     - loop.transistor_model_error_ps at tt, ss and ff as in row 50, with transistor_model_phase_ps (the absolute difference) at 2.44, 7.68 and 1.69 ps. tests/test_loop_bench.py: equal lines with an offset pass, a flip early in the window limits the edges compared, and the open-loop frequency is read after release.
   * - 54
     - Before release the transistor run's divider is held in reset and its 35 cycles hold less than one divider-and-prescaler pattern (80 DCO cycles at N = 10).
     - The fixed-code TIE would miss the divider's share
     - clk_out's fixed-code TIE is read on the preset run with the divider dividing by N and the prescaler running, over two whole patterns, detrended by the fitted period.
     - The loop bench's fixed-code run: the preset code with the divider dividing by N and the prescaler running, two whole patterns (160 DCO cycles at N = 10), detrended by the fitted period, at every corner in the sign-off run.
   * - 55
     - The noise method has no budget line. Kicks read over a few cycles each at three corners, and sixteen separate .noise processes each paying the kit's load, could cost 700 to 1800 CPU-seconds against the model bench's remaining 900.
     - The 10,000 CPU-second budget is missed when the noise lands
     - One impulse-sensitivity transient a corner with the kicks interleaved over the ring nodes, and every .noise point in one ngspice process stepped with alter, their cost printed and held within the model bench's 1800.
     - The model bench prints ring_noise_cpu_s (61 to 69 CPU-seconds a corner, 36 kicks interleaved over the three nodes at a 5 ps step and 24 .noise points in one process) and detector_noise_cpu_s (2 to 4). The whole bench read 272, 289 and 302 CPU-seconds at tt, ss and ff in hand runs of 344b250 and 756c2bb, against 171 at ss before the noise path.
   * - 56
     - Each bench's minutes is a time-out, and the same clean-clone run took 10 minutes on one machine and 19 to 22 on another, with claims waiting on a loaded one.
     - CI fails on a slower machine by a time-out
     - Each bench's minutes is at least three times its slowest recorded wall time, with that run named beside it in signoff/bugalo.toml.
     - The comments beside each minutes value in signoff/bugalo.toml, and the README's bench table.
   * - 57
     - A deck run by hand missed the kit's compatibility mode: the grouped dco deck at the tt preset ran 0.4926 GHz instead of 1.0000 GHz with only num_threads set. spice.run's own start-up file hid signoff's and left out ng_nomodcheck, so ngspice clamped A2 to 1 in over a hundred ff device instances and the ff preset deck moved 0.006 %.
     - A designer rerunning a bench by hand reads half the frequency, and every ff figure sat on clamped models
     - One .spiceinit with the kit's settings (ngbehavior=hsa, ng_nomodcheck) and signoff's (num_threads=1, norefvalue, numdgt=10), committed at the root and in benches/, and written into every run folder by spice.run from the same list. The README says a hand run needs it.
     - tests/test_benches.py runs benches/clock_buffer.sp by hand from benches/ and checks its delay, and checks that both committed files and every run folder hold the same lines. The ff figures in the README come from the first clean-clone run with these settings.
   * - 58
     - The README named neither the ref drive behind detector.offset_ps nor that power.total_mw prices clock-only flops without layout parasitics or a clock tree.
     - A team drives ref too slowly or under-budgets supply
     - Both rows say so.
     - No test; documents only.
