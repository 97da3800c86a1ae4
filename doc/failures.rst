Design failures
===============

Each failure met during design is kept here with its cause and fix. Figures come from schematic simulations at the corner named.

Bias
----

False start-up state at tt, −40 °C
   The core settled at 87 nA a unit with the start-up device still on. Cause: a weak kick pull-down (m = 4) lost against its pull-up. Fix: pull-down raised to m = 16.

Lock-up at ss, 1.71 V, −40 °C
   The core sat at 25 nA. Cause: the start-up device tied the mirror gate to the core's diode node, and Vtn + Vtp exceeds the supply there. Fix: the start-up device pulls the mirror gate to vss.

Model check failure at ss
   A single pfet_01v8 with w = 0.42 and l = 20 failed the model's checks (negative Pclm). Fix: two stacked devices of l = 8.

Start-up of 11 µs against a budget of 1 µs
   nbias drives about 4700 DAC unit gates (near 85 pF) from a 4 µA diode branch, and the beta-multiplier core settled slowly under its mirror load. Fix: the core runs at four times its current with a quarter of the resistance, the output diode carries 32 µA, and a replica-controlled boost charges nbias to 90 %. Start-up is now 0.40 to 0.68 µs. A comparator-switched boost chattered.

Core current noise on every DAC unit
   The model put random jitter at 17.5 ps at ss and the DCO at −73.6 dBc/Hz at 1 MHz (model bench hand runs on the new noise path, commit 969573f). Cause: the 8 µA core's current noise reaches every unit through nbias, below the node's pole near 2 MHz. Fix: the core runs eight times wider at eight times the current, with eight resistor folds, which gave 13.8 ps and −79.8 dBc/Hz (commit 344b250).

Start-up slowed by the wider core
   With the core eight times wider, nbias stood 59 % short 1 µs after enable at ss. Cause: the single kick device pulled down eight times the pgate load. Fix: kick device at m = 8. nbias settles to 0.1 % in 0.39 to 0.65 µs at tt, ss, ff, ss at −40 °C, ff at 105 °C and tt at both ends, against 0.41 to 0.78 µs before (hand transients of the bias on the DAC's gate load).

Kick overshoot copied into nbias
   A strong kick made the core overshoot, and the boost followed it to twice the final current. Fix: a weaker kick device (l = 4).

DCO core
--------

Fine LSB source outside the model range
   The 1 LSB source needs l = 32 µm, and the kit's models stop at l = 20 µm. Fix: two l = 16 µm sources in series.

Small-swing mode at low codes
   With wide mirror and starving devices, their capacitance bypassed the starving device at ring frequency, and the ring fell into a 0.7 to 1.0 V swing. Frequency was flat from code 4096 to 5119 at tt and fell with code at ff, −40 °C. Fix: narrow mirror devices, and the node load set by MIM capacitors on the ring nodes.

Compressed top range
   Inverters at twice the minimum length limited the ring instead of the starving devices, so frequency compressed above 1.3 GHz and the slow corner fell short of 1.05 GHz. Fix: inverters at minimum length, with the mirrors kept at twice the minimum.

Gain per code below plan
   Frequency rises more slowly than the total code (0.40 of its 1 GHz value at code 4096 and 1.64 at code 37375), so the gain near 1 GHz is 47 kHz per LSB at tt instead of about 70. kp is therefore about 22 LSB at tt, which is inside the calibration's range of 4 to 63 and above the floor of 8.

DAC cells switched their sources on and off
   On transistors at tt a ±22 LSB toggle every 10 ns ran the DCO 0.088 % fast on average (DAC bench). Cause: each turn-on recharged the empty source node from iband and coupled into nbias. Fix: current-steering cells, whose tail goes to iband or to a dump node that a native follower holds within 45 mV of iband. The toggle error is now +0.0022 % and the step error +0.0016 %.

Steering cells with overlapping drivers too large to simulate
   The first steering cell drove its switches through three skewed inverters, which grew band_dac to 4560 devices. ngspice gives every kit device its own model bins, so a 128-cell cut took 43 s to expand, and the whole deck would have taken gigabytes. Fix: one inverter a cell (2530 devices). The tail is then unheld for that inverter's delay on a falling line, which the DAC bench's errors include.

Whole-analog decks of several gigabytes
   A deck of the whole analog side took 2.4 to 3.2 GB with static lines and 4.7 to 5.2 GB with every line through its kit inverter, and the sign-off run, starting one bench a core, ran the machine out of memory. Fix: every ngspice run claims its memory in a file shared by the machine's runs and waits while others hold too much (bugalo/spice.py), and the dco decks measure several codes a run.

Control diode headroom and top range at the crossings
   At the top code the control diode needed 1.39 to 1.49 V of source-gate voltage at the four crossings, against about 1.1 V, and the ring reached only 1.066 GHz at ss, −40 °C (make crossings). Fix: the redesign in the notes below, which leaves the diode 27 mV over at ss with low res and cap (design study decks, 25a74c9).

Ring load halved with the first-cut mirror
   With 64 fF a ring node the top code at ss, −40 °C, 1.71 V rose from 1.07 to 1.57 GHz, but the lowest code at ff, 105 °C, 1.71 V rose from 0.63 to 1.22 GHz. Cause: the gain per LSB doubled with the same base current. Kept in the redesign only with half the base current and a finer LSB (design study decks, 25a74c9).

Low-Vt control mirror alone
   Moving the diode, replica and p-side starving devices to the low-Vt pfet cut the diode's source-gate voltage at the top code at ss, −40 °C from 1.45 to 0.97 V, but left the span where it was (top 1.05 GHz, lowest code at ff, 105 °C 0.75 GHz). Kept as part of the redesign (design study decks, 25a74c9).

Ring sizing without a finer LSB
   Thirty-six variants (24 to 64 fF, inverters 0.6 to 2 times, starving ratio 1.5 to 3) left at best 2 % of span margin, and fast rings fell into the small-swing mode or stopped at low codes at ff. Cause: the cold slow top must reach twice the hot fast bottom, and clean rings gave 1.36 to 1.7 times. Fix: a finer LSB and half the base (design study decks, 25a74c9).

Starving width against diode headroom
   Starving devices of 170 µm brought the diode to 1.00 V, but the lowest code at ff, 105 °C ran 2.12 GHz in the small-swing mode. A starving ratio of 1.7 gave 1.00 V with a 1.16 GHz top at ss, −40 °C. Fix: 120 µm, which leaves the diode at 1.127 V at ss with low res and cap (control_mirror_headroom; design study decks, 25a74c9).

ck duty at the crossings
   ck runs at 54.0 to 56.8 % duty at the lowest code at all four crossings, and at 53.3 and 54.8 % at the top code at ff, 105 °C and at ss, 105 °C with low res and cap (make crossings, ring deck). Fix: none yet (level_restorer_duty).

Loop bench starved of memory in the sign-off run
   In the clean-clone run recorded in d377544 the loop bench's first deck at tt waited about 37 minutes for memory that other benches took. Cause: waiting claims polled in no order, and the loop bench is the run's longest chain. Fix: the loop bench's runs claim with priority, and no other claim is taken while one waits. The dco bench and the coarse codes hold each code shorter.

Model bench over its CPU budget
   The model bench took 788 CPU-s at tt against about 600 a corner. Cause: its three unit sweeps and dac step deck held band_dac's 504 cells on their own lines (131 and 52 CPU-s, 2.2 GB each). Fix: both decks run band_dac grouped, in about 1 CPU-s each, to the full deck's printed digits. The 18 ring decks keep 30 ns. Read from 20 ns, they moved kp_step_ps from 8.24 to 11.33.

Ring decks spent four fifths of their time on ck's loads
   A ring deck at tt, 27 °C and code 15424 took 35.4 CPU-seconds with the divider and prescaler on ck and 7.1 without, mostly loading their devices. Fix: one 85 fF capacitor for their ck pins in the ring and characterisation decks (b8df4e3, 3fe12a7), within 0.0105 % in frequency (doc/ring_loads.rst). The model bench at tt took 325 CPU-seconds in signoff sim, against 895 in the run of 3e15f00.

Mirror pole fitted to the prescaler's ripple
   The model bench fits the mirror's pole to the ring's edges after a 0.3 % step, and the prescaler on ck scatters periods by 0.9 to 1.2 ps, so the fit read the ripple (1.88, 3.48 and 1.74 ns at tt, ss and ff). Fix: the pole is fitted less a steady run's ripple, giving 1.57, 1.67 and 1.42 ns. The blocks form differed by up to 3.6 % (doc/ring_loads.rst of 3fe12a7).

Detector
--------

Slow decision with a mid-rail reference
   A long-channel inverter as mid-rail reference settled at 0.68 V, so one input of the sense amplifier ran at low overdrive, took 770 ps and decided wrongly at +100 ps skew. Fix: fb is compared with its own inverted copy, so both inputs swing rail to rail.

Offset of +24 ps with matched receivers
   The sense amplifier samples about 25 ps after the clock's mid-crossing. Fix: a weaker fb receiver delays fb by the same amount, which brought every corner within ±8 ps.

Offset search too slow for the sign-off run
   A bisection of 31 ns transients took 601 CPU-seconds for the 30 detector samples at tt, and the planted receiver slip took the faults check to 684 s (run recorded in fe4e4ee). Fix: each sample runs a coarse sweep over ±512 ps and a 1 ps fine sweep up and down through the flip, and averages the two flip points. The samples took 280 CPU-seconds, within 0.5 ps of the bisection.

Flip point moved by the time step
   At the default 10 ps maximum step, detector samples 1 and 30 at tt flipped 1 ps later than at 1 ps (sample 1 at −7.5 and −8.5 ps against −8.5 and −9.5), but 1 ps throughout takes about 50 times the points. Fix: breakpoints every 10 ps from 30 ps before each cycle's first input edge to 250 ps after the ref edge. Samples 1, 15, 24 and 30 matched.

Divider and prescaler
---------------------

First fb edge a cycle late
   After release the first fb edge was launched by ck edge N + 1, so it landed 0.5 to 1.5 ns after the next reference edge, outside the ±1 ns that keeps the detector's capture range centred. Fix: stage 2 of the divider no longer takes the reset, so the counter leaves reset one state later and the first edge comes on ck edge N.

Divider stuck after a late reset release
   A reset falling 65 to 90 ps before a ck edge left stage 3 half charged, and the counter ran a short loop (fb every 4 ns at N = 10). About 3 % of release phases land there. Fix: two TSPC flops retime the reset, and the reset state moves two counts ahead, so the first edge comes on ck edge N, or N + 1 within about 75 ps.

Prescaler ring of the wrong polarity
   With inverting TSPC stages and no extra inversion, the loop divided by two. Fix: the chain is inverted and one static inverter closes the feedback.

TSPC nodes float with ck stopped
   With ck parked for 10 µs at 105 °C, the divider's worst node at ss moved the full 1.71 V, drawing 6.8 to 10.6 µA, and the prescaler's 1.35 V. Cause: no TSPC node is held while ck rests. Fix: one minimum-size clamp on the precharged or input node and one on the output hold every stage at its reset value under rst or a low en. Nodes now move under 5 mV.

Logic and cosimulation
----------------------

Logic netlist on transistors too large for ngspice
   The mapped bugalo_ctrl (7256 kit cells, about 100 000 devices) took 42 s of subcircuit expansion for its first 200 cells and 17 ms a time point on the kit's transistor cells, so a 220 ns run takes over an hour, and parsing passed 6 GB. Fix: the power bench prices the gate-level activity of an Icarus run with the kit's Liberty and simulates the clock-only flops on transistors.

Liberty prices a clock-only flop at 2.4 times its transistor power
   A dfrtp_1 holding its value at 100 MHz draws 1.75 uW on the kit's transistors at tt and is charged 4.12 uW from the tt Liberty, which put 2 mW too much into the logic's figure over its 850 clock-only flops. Fix: the power bench simulates one flop of each group on transistors and uses it for the whole group.

Counter test blind to the carry hazard
   In zero-delay simulation the Gray count changes at the same instant as the Johnson phase, so a counter that selected the count that had just changed still passed. Fix: the Gray flops are a leaf module, and the test compiles a copy whose outputs carry a clock-to-output delay of 400 ps or 2 ns. With that copy, a selection of the wrong count fails at 1.0 and 0.8 GHz.

Plusargs lost and wide ports truncated in d_cosim
   ngspice's stock Verilator shim does not pass sim_args on, cannot read a port wider than 32 bits, and deletes the Verilator context when set-up returns. Fix: rtl/cosim.mk builds the library from a patched copy of the shim.

Model's logic copy moved the codes of a failed calibration
   The logic bench, which compares the RTL around the model's plant with the model's logic copy on every edge, found 6 mismatches in the calibration-fail cases. Cause: on a failed calibration the copy moved band and fine and clamped the preset, where the RTL leaves them as the gain step left them (fine 768). Fix: the copy follows the RTL's checks and self-test, with a unit test.

Counting windows started on a settling nbias
   Windows started 8 cycles after a code change, while the dac step deck shows nbias recovering from each step with a 147 ns time constant at tt. Frequency settles to 0.02 % in 15 cycles after a 512-code step and 57 after a 32-band step, so windows read up to 0.5 to 0.8 % slow. Fix: the gain windows wait 64 cycles, just enough at ss (63). Band-search windows keep 8.

Preset extrapolated past the gain codes
   At tt the transistor run's DCO read 0.059 % slow of N·fref, against the 0.05 % aim. Cause: the chord through the gain windows at band 18 put the preset 160 codes past them, where the gain per code has fallen. Fix: a third 512-cycle window counts the preset and moves it along the slope, and band-search windows shrink to 128 cycles. The next clean-clone run read +0.0029 to +0.0225 %.

Failing-calibration plants lost with the halved base
   At seven binary cells the logic bench failed 8 checks: the too-fast plant calibrated, and the band-0 threshold plant failed on kp first. Cause: the base fell to 4096 of the 28756 codes that give 1 GHz, and kp at band 0 goes as the code over the curve's exponent. Fix: rescaled plants, and a curve of exponent 0.4 for the band-0 threshold case (logic bench, commit 1b76849 and after).

Loop
----

Transistor loop does not lock
   In the first sign-off run the tt loop pulled its 265 ps error through zero in 8 cycles, then drifted about 20 ps a cycle to −1.5 ns. Cause: release came 0.72 µs after bias power-up, with nbias 0.3 % slow, and the 25 ps step put the ring 0.2 % off. Fix: a hold start from the DC operating point and a 12.5 ps step. The settling run then locked after 98 cycles.

Ring does not start at the lowest code at ff
   The dco bench found ck parked near 0.8 V at ff, −40 °C, band 0 and fine 0. Cause: the deck tied the enable high at the DC operating point, so the ring sat at its balance point and grew out of numerical noise too slowly. Fix: every deck starts the ring from an enable edge through a kit inverter and checks ck's swing before it measures.

DCO fast for 30 ns after its enable edge
   A 200 ns run at tt (band 19, fine 554) showed the ring 0.3 % fast over its first 10 ns and 0.036 % from 15 to 25 ns, within 0.005 % after 30 ns. Cause: iband settles with a 5 ns time constant as the ring loads the control mirror. Fix: characterisation decks read from 30 ns, compared decks at the same time after each ring's first edge.

Transistor loop over 30 minutes with the cell array
   With 519 cells behind kit inverters, the loop deck held about 2400 transistors and took 6.9 CPU-seconds a simulated nanosecond at tt (dco deck with the loop deck's drivers), so settling and lock, about 200 cycles, would take near 4 hours. Fix: the two runs that the specification allows, a settling run around fitted XSPICE blocks and a transistor run of ten cycles after release.

Transistor run faster than the dco deck at the same code
   In a sign-off run of 2026-12-20 the transistor run's DCO ran 0.044 % (tt) and 0.062 % (ss) fast of the dco deck at the preset code. Cause: the prescaler loads ck in a 16-cycle pattern, and the decks were read over 7 and 11 cycles at different times. Fix: frequencies near lock are read over whole patterns at the same time after each ring's first edge.

DCO 13 % fast after release from presets
   The preset band was applied at release, so 19 band units switched on at once and their gate-drain capacitance kicked nbias up by 14 mV, which decays with a time constant of about 0.3 µs. The DCO ran 13 % fast for the whole run. Fix: a start from presets seeds the codes when the bias starts, so the DACs and nbias have settled before release.

Settling run's first fb edge on the first ck edge
   At tt the settling run's first fb edge stood about 0.63 ns from the transistor run's. Cause: its XSPICE divider (d_fdiv) raised fb on the first ck edge, not about the N-th, with a 10 ps delay that was not the divider's. Fix: a latch and one flop a ck edge, as counted by the divider bench before fb's first edge, release it with that bench's delay.

Open loop passes the transistor run
   The transistor run's count and correction gated nothing, and the correction test checked only its sign, so an open loop reading +1.5, +11.3 and +5.0 ps at tt, ss and ff would have passed. Fix: the reference steps 100 ps early, and the bench fails on a wrong fb count, a start within eight proportional steps plus the offset of the flip point, or a correction less drift under 1.5 steps.

Model from the block benches misses the settling run
   At tt the model from the settling run's registers settled in 20 and 38 cycles against the run's 24 and 24 (settle_error_pct 58.3). Cause: its curve and 3 % cell draw put N·fref 6.7 codes above the table's lock code, 0.042 % slow, and the schematic decks hold no mismatch. Fix: no cell spread, and a start at the model's own lock code, which gave 24 and 23 (4.2 %).

Frequency set by the time step
   The ring's frequency moved by 1.5 % at a 200 ps maximum step and by 0.2 % at 25 ps, so characterisation presets did not hold in the loop run, whose XSPICE events shorten its steps. Fix: every ring deck uses trap integration and a 12.5 ps maximum step, 0.045 % from converged (convergence run below). It saves 20 % against the 10 ps step (0.027 %).

Loop run over 30 minutes
   With the 25 ps step, the 100-cycle power wait and 100 cycles after release took the first tt run past 30 minutes. Fix: the hold start removes the power wait from the transistor run, which now holds 4 reference cycles before release and 10 after it.

Large XSPICE instances crash ngspice
   The behavioural deck with a 533-bit d_cosim output died at load (segmentation fault, or "realloc: can't allocate -2147483648 bytes"). Cause: ngspice 45 fails on any XSPICE instance of about 400 ports (d_cosim runs with 11 inputs and 390 outputs, fails with 391). Fix: the wrapper carries the array's rows and columns (86 bits), d_luts rebuild the 525 DAC lines, and bridges and summers are split into groups of at most 130.

d_cosim outputs are zero at the operating point
   The first hold-start deck showed code 0, bias_en 0 and div_rst 0 at time zero, although the preloaded logic drives the presets. Cause: d_cosim zeroes every output at initialisation and runs its first step after the first accepted time point. Fix: the stage holds each line at the hold start's value until 5 ns. A behavioural test shows the code unchanged from 0 to 300 ns.

Preset start locks later with the counter check
   With lock qualified by a counter window, the behavioural preset start locked at 5.12 µs. Cause: the prescaler started at release, so the first window's count was wrong and lock needed a third window. Fix: the prescaler starts with the ring and runs in lock.

Loop bandwidth at its limit
   The model of the one-cycle path, with default noise and the measured 1.2 ns mirror pole, gave a bandwidth of 9.4 to 10.4 MHz against a limit under 10 MHz (scratch run on 1fa836f). Cause: the inner limit-cycle states sit near ±5 ps, so 2·pdf(0) is high. Fix: the DAC lines register on the falling reference edge, half a cycle later, which gave 7.0 to 8.0 MHz at a noiseless TIE of about 49 ps.

Random jitter above its limit with the limit cycle counted
   model.rj_ps read 17.5 ps at ss, then 13.8 ps with the quieter bias core (model bench hand runs, 969573f and 344b250), and 14.0 ps in the clean-clone run of f08c7ec, against at most 12. Cause: noise breaks up the limit cycle, so ±1 bin of the noiseless run's lines removes little of its 10.7 ps rms. The one-cycle proportional path read 11.1 ps there but a 9.2 MHz bandwidth. Not fixed.

Bench measurements
------------------

Park checks skipped the block's ports
   The park sections of benches/divider.sp and benches/prescaler.sp measured v(xdut.fb) and v(xdut.ph0) to v(xdut.ph7), which do not exist because those nodes are ports. Each measure failed and kept the previous node's value, so fb and the eight phases were never checked in the park. Fix: ports are read on their nets. make crossings does the same.

Reference edges rounded to 100 ps
   The reference source wrote its corner times with four significant digits, so edges near 1 µs were rounded to 100 ps and some came out of order. Fix: corner times in picoseconds with one decimal, and ngspice's non-increasing-time warning fails the run.

Supply node renamed inside nested cells
   With the header's parameter vdd defined, the supply node named vdd at the top of the loop deck reached every cell inside bugalo_analog as a node called {vdd}, which nothing drove, so the whole analog side sat unpowered. Fix: the benches name their supply node vpwr.

Power priced at presets that no calibration gave
   The power bench held the analog side at band 19, fine 512 and priced the logic on a trace with kp 14, while the calibration gives kp 21 at tt, and kp sets the logic's activity. Fix: the bench runs the calibration logic on its own dco decks and takes its presets (band 19, fine 428, kp 21 at tt). total_mw moved from 12.26 to 12.08 mW.

Gain code read from an interpolated table
   At tt the first gain window (band 18, fine 256) reads 0.9671 GHz, interpolated between bands 16 and 18, against 0.9684 GHz on the dco deck. Cause: the near codes sit around band 19 while the band search keeps 18. The calibration then gives fine 427 or 428 and kp 20, where the measured code gives 428 and 21. Fix: none yet (loop_gain_code_interpolated). The power bench measures the codes it counts.

Near-code window past the end of its record
   The loop bench at tt stopped with "window (3e-08, 5.0047167693662685e-08) is outside the record, 0.0 to 5.004716769366e-08". Cause: the window ended at the stop time, which wrdata printed to fewer digits, so the last point came a few attoseconds early. Fix: time_mean passes the record's ends by one part in 10^10 of its span and clips the window there.

Stale values after a new analysis in ngspice
   A vector made with let after a transient lives in that transient's plot and disappears with it, so the detector's bisection lost its end points under signoff. Fix: the vectors are created before the first analysis, in the constant plot.

Monitor bench too long for the sign-off run
   Four 1024-cycle windows a rate at 50 steps a cycle took 2961, 2948 and 3011 CPU-seconds at tt, ss and ff against 300 a corner, nearly all device evaluation (8494631). Fix: a 64-cycle window's ends meet the prescaler in the same states, so four a rate took 235, 210 and 227 CPU-seconds, every count exact (aeab09c). bypass=1 left the counts at 0.8 and 1.0 GHz and ff unchanged (cba53c4).

Sign-off run's CPU-seconds inflated by more runs than cores
   The clean-clone run of 8e3fedf printed 1367 CPU-seconds for the loop bench at tt and 827 for the model bench, against 1073 and 531 to 580 on a quiet machine. Cause: up to about 20 ngspice runs on 8 cores. One ring deck took 26.1 CPU-seconds alone, 27.7 with eight at once and 46.0 with sixteen. Fix: every ngspice run claims a core as well as memory.

Grouped kit drivers at one inverter's strength
   make equivalence (71a20fb) found the grouped transistor run 0.0012 % fast at ss and 0.0053 % at ff. Cause: ngspice 45 does not pass an instance's m to the kit inverter's devices, so each group's driver was one inverter. Fix: m on each device line (analog.scaled_kit_cell). The runs of 6250a35 then agreed within 0.0014 % and 1.7 µV, and deck_agreement_pct at ff moved from +0.0213 to +0.0146 % (doc/equivalence.rst).

Sign-off run past its time-outs on a slower machine
   The clean-clone run of cfb7b48 took 50 minutes and ended SIGNOFF FAIL, with three benches past their time-outs. Cause: a machine 1.5 to 1.7 times slower, and 525 bridges in the settling and calibration runs. Fix: those runs bridge 72 row and column lines (722 to 103 and 177 to 15 CPU-seconds), the monitor bench takes 25 steps a cycle (73 against 107), and the ck-pins cut followed (doc/runs.rst).

A second d_cosim instance crashes ngspice
   To count the array in the settling run, a counter was first put in a second d_cosim instance. ngspice 45 stopped at its start with signal 11 after "Duplicate value 1 in cm_irreversible()". Cause: ngspice 45 does not take two d_cosim instances in one deck. Fix: each deck holds one d_cosim instance, and the array is summed from its row and column lines in B sources (b84c901).

The behavioural deck crashes ngspice under TERM=dumb
   In the clean-clone run of e798d32 under env -i with TERM=dumb, test_preset_start_locks failed: ngspice stopped with signal 11 and no output, and does so every time with TERM=dumb. Cause: the deck's let before its first analysis makes ngspice 45 look the name up through a circuit block that it freed while loading (valgrind's invalid read, where gdb stops the crash). Fix: none yet; a scratch copy with the let after the tran read clean (behavioural_deck_crash).

Nbias tail with nothing to fit at ss
   On the new bias the model and loop benches stopped at ss with "the tail after 20.0 ns is too short to fit". The 1024-code step settles within 5 ns there, leaving a flat residue of 0.013 % of the step. Fix: a tail under a thousandth of its step takes no share (model_benches.step_tail, 25d3e43), and the benches ran at ss.

Mirror pole fitted at its bound at N = 8
   The loop bench's preset run at N = 8 at tt read a mirror pole of 0.002 ns, the fit's lower bound, while its single periods settle over about 0.6 ns (1248.5, 1243.4, 1241.5 ps against 1241.2). Cause: not yet found; the fit starts from one guess. Fix: none yet (mirror_fit_n8; hand run on 7a050dc).

Settling run's first fb edge one ck period early at ss
   With its oscillator started at the phase that moved the free run's first fb edge onto the transistor run's, the settling run's edge landed at -362.8 ps against +637.5 ps at ss (ecd73a8). Cause: the transistor run's counted ck edge lay about 70 ps beyond any that the settling divider's latch could catch, because that latch takes div_rst straight from the logic while the transistor divider sees it through a kit driver and its own reset timing. Fix: the settling divider's release is delayed so that the ck edge that raises the wanted fb edge comes half a ck period after it (fce2310). The edges then agree within 0.02 ps at tt, ss and ff.

Model against the transistor run from the preset window
   The model's correction from the transistor run's registers stood 24.2 ps from the run's at ss, 2.9 proportional steps, while the absolute phases stood 7.7 ps apart (ecd73a8). Cause: the run's open-loop line came from its window before release, where its ring is still settling and ran 0.029 % fast of its rate after release with the divider running. Fix: the line comes from the preset code over the prescaler pattern between release and the first code change (loop.open_loop_ghz), which gave 4.38 ps at ss (fce2310). The gate's drift still uses the earlier window (preset_window_settling).

Convergence run
---------------

The ring decks' maximum step was chosen from this run of the dco deck at tt, band 19 and fine 554, on the schematic, with the loop deck's analog top (every DAC line through a kit inverter, wire estimates, a 0.5 pF link load and the ring started by an enable edge). The frequency is read over 15 to 40 ns. A 10 ps step costs 1.8 times a 25 ps step in that deck.

.. list-table::
   :header-rows: 1

   * - Maximum step (ps)
     - 25
     - 12.5
     - 10
     - 8
     - 5
     - 2.5
   * - Frequency (GHz)
     - 1.004217
     - 1.005903
     - 1.006080
     - 1.006186
     - 1.006299
     - 1.006355
   * - Against 2.5 ps (%)
     - −0.212
     - −0.045
     - −0.027
     - −0.017
     - −0.006
     - 0
