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
   nbias drives about 4700 DAC unit gates (near 85 pF) from a 4 µA diode branch, and the beta-multiplier core settled slowly under its mirror load. Fix: the core runs at four times its current with a quarter of the resistance, the output diode carries 32 µA, and a replica-controlled boost charges nbias until it reaches 90 % of its target. Start-up is now 0.40 to 0.68 µs over corners and crossings. A comparator-switched boost was tried first and chattered after overshoots.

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
   On transistors at tt a +-22 LSB toggle every 10 ns ran the DCO 0.088 % fast on average, because each turn-on recharged the empty source node from iband and coupled into nbias. Fix: current-steering cells. Each cell's source feeds a tail that one switch steers into iband and another into a dump node, which a native follower driven from a matched pfet pair holds within 45 mV of iband over every code and corner. The DAC bench at tt then gave a toggle error of +0.0022 % and a step error of +0.0016 %.

Steering cells with overlapping drivers too large to simulate
   The first steering cell drove its two switches through three inverters, two of them skewed so that both switches overlap on both edges, and band_dac grew to 4560 devices. Because ngspice gives every kit device its own copy of its model bins, the expansion of a 128-cell cut alone took 43 s, and the whole deck would have taken gigabytes before its first step. Fix: one inverter a cell (2530 devices in band_dac). On a falling line the tail is held by neither switch for about that inverter's delay, which the toggle and step errors above include.

Whole-analog decks of several gigabytes
   With the steering array, a deck of the whole analog side takes 2.4 to 3.2 GB (static lines) and 4.7 to 5.2 GB (every line through its kit inverter), and the sign-off run starts one bench a core, so the machine ran out of memory. Fix: every ngspice run claims its memory in a file shared by the machine's runs and waits while others hold too much (bugalo/spice.py), and the dco decks measure several codes in one staircase run, so each deck's parsing is paid once.

Control diode headroom and top range at the crossings
   At the top code the control diode needs 1.451 V of source-gate voltage at ss, -40 C, 1.71 V, 1.390 V at ff, 105 C, 1.71 V, 1.492 V at ss, 105 C with low res and cap, and 1.388 V at ff, -40 C with high res and cap (make crossings, unit sweep deck), against about 1.1 V. The worst case is slow devices with low res, where the constant-gm base current is 192 uA; there the array's full-scale current falls 5.8 % under its code ratio because iband sits at 0.218 V. At ss, -40 C the base current is 91 uA and the ring reaches only 1.066 GHz at the top code. Fix: none in the design yet (control_mirror_headroom, crossing_top_range). An earlier figure of 1.49 V at ss, -40 C came from a hand-built header with the nominal sheet-resistance file; the sign-off header's form gives 1.451 V.

ck duty at the crossings
   ck runs at 54.0 to 56.8 % duty at the lowest code at all four crossings, and at 53.3 and 54.8 % at the top code at ff, 105 C and at ss, 105 C with low res and cap (make crossings, ring deck). Fix: none yet (level_restorer_duty).

Loop bench starved of memory in the sign-off run
   In a clean-clone sign-off run the loop bench's first deck at tt waited about 37 minutes for a memory claim, while the dco, power and model benches' decks took the memory as it came free, because waiting claims polled in no order. The loop bench is the run's longest chain (coarse codes, near codes, calibration, then the transistor run), so the whole run waited on it. Fix: the loop bench's runs claim with priority, and no other claim is taken while one of them waits; the other benches run in the gaps, with longer time limits. The dco bench and the coarse codes, whose figures stand far from their limits, hold each code for a shorter time.

Model bench over its CPU budget
   The model bench took 788 CPU-s at tt, against about 600 a corner, because its three unit sweeps and its dac step deck each held band_dac's 504 cells on their own lines (131 and 52 CPU-s, 2.2 GB each). Fix: both decks run band_dac grouped, the cells that switch together as one instance of the array cell. The sweep currents, iband and nbias equal those of the full deck to their printed digits, and the two decks take about 1 CPU-s each. The 18 ring points (about 460 CPU-s at tt) keep their 30 ns of settling. Read from 20 ns in the tt run's own records, the ring frequencies moved by up to 0.018 %, every band and kp stayed, and kp_step_ps still moved from 8.24 to 11.33, because the step is read about the integral code where the run ends and the binary cells carry their own mismatch draw.

Ring decks spent four fifths of their time on ck's loads
   Each of the model bench's 18 ring decks and the loop bench's 6 copies ran dco_core with the divider (held in reset), the prescaler and a kit inverter on each of its phases on ck, as in the analog top. Run alone at tt, 27 °C and code 15424, the deck took 35.4 CPU-seconds with them, 7.1 without them, 24.3 without the prescaler and 20.9 without the divider, over the same 4014 time steps and within 0.0025 % in frequency. Loading the devices took 23.1 of the deck's 30.9 seconds of analysis with the two blocks and 6.9 of 9.7 without them (ngspice's rusage). Fix: the ring decks put one capacitor in place of the two blocks' ck pins (model_benches.CK_PINS, 85 fF, the positive charge that they drew from ck a cycle over the supply at tt, 27 °C), and keep the clock buffer into its 0.5 pF. ``make ring-loads`` (bugalo/ring_loads.py, doc/ring_loads.rst) ran both forms at every corner, temperature and code. The pins form ran 0.0001 to 0.0105 % fast (0.0035 % on average) of the blocks form read over whole prescaler patterns, inside the 0.02 % that two decks sharing a circuit state must meet, with the sink's current within 0.0058 %, nbias within 0.1 µV and iband within 7.1 µV; the current and iband miss the grouped array's 0.005 % and 5 µV at ff (pending as ring_loads_ff). The pins decks took 565 CPU-seconds against 3883, and the model bench at tt took 325 CPU-seconds in a signoff sim run beside other runs, against 895 in the clean-clone run of 3e15f00, with lock_us, ramp_lol, kp_step_ps and the detector and divider figures unchanged and ramp_phase_ps 29.91 against 29.4 ps. The loop bench's figures at tt were unchanged but for transistor_model_error_ps (5.12 against 4.96). The crossings keep the blocks form, because they read ck's swing and duty. The loop bench's characterisation decks (the whole analog top in the dco deck) spent the same share on the two blocks, so they take the same pins form (analog.pins_top, fb held low as the divider holds it in reset, the prescaler's phases at ground): at each corner's preset and at band 0, fine 512 it ran 0.0003 to 0.006 % fast of the blocks form with nbias and iband within 2.2 µV, in 18 to 40 CPU-seconds against 66 to 102 (doc/ring_loads.rst). The loop bench at tt (signoff sim, beside other runs) then took 592 CPU-seconds against 1085 in the clean-clone run of b8df4e3, its characterisation 148 against 491, and the calibration gave fine 427 instead of 428 (kp 20, band 19), with lock_cycles 91, tie_pp_ps 38.2, preset_error_pct −0.0021, deck_agreement_pct −0.0104 and settle_error_pct 4.0. The dco, power and preset decks keep the blocks form: the dco bench's range rows and the power bench are the product's figures, and the preset run is the transistor run's reference.

Mirror pole fitted to the prescaler's ripple
   The model bench fits the control mirror's pole to the ring's edges after dco_core's first array cell turns on, a step of about 0.3 %. With the prescaler on ck, single periods scatter by 0.9 to 1.2 ps in a 16-cycle pattern, against 0.003 to 0.2 ps without it (doc/ring_loads.rst), and the pole's lag is only about 5 ps of phase, so the fit read the ripple: 1.88, 3.48 and 1.74 ns at tt, ss and ff. Fitted on the same edges less the ripple of a steady run of the same deck, edge by edge (ring_loads.without_ripple), the blocks form gives 1.52, 1.68 and 1.44 ns, and the pins form that the model bench now runs gives 1.57, 1.67 and 1.42 ns. The two still differ by 3.6 % at tt and 1.5 % at ff against the 1 % that the grouped array's nbias tail meets (pending as ring_loads_ff). At 0.3 % a step, a tenth of a nanosecond in the pole moves the phase after a step by under a picosecond.

Detector
--------

Slow decision with a mid-rail reference
   A long-channel inverter as mid-rail reference settled at 0.68 V, so one input of the sense amplifier ran at low overdrive, took 770 ps and decided wrongly at +100 ps skew. Fix: fb is compared with its own inverted copy, so both inputs swing rail to rail.

Offset of +24 ps with matched receivers
   The sense amplifier samples about 25 ps after the clock's mid-crossing. Fix: a weaker fb receiver delays fb by the same amount, which brought every corner within ±8 ps.

Offset search too slow for the sign-off run
   The detector bench found each sample's offset by a bisection of 31 ns transients over ±512 ps of skew, which took 601 CPU-seconds for the 30 samples at tt, and the planted receiver slip took the faults check to 684 s. Fix: each sample runs two transients, a coarse sweep over ±512 ps and a fine sweep in 1 ps steps (one reference cycle a step) up through the flip and back down, and the offset is the mean of the two flip points. At tt the 30 samples took 280 CPU-seconds and every offset came within 0.5 ps of the bisection's.

Flip point moved by the time step
   With ngspice's default 10 ps maximum step, the decisions of samples 1 and 30 at tt flipped 1 ps later than in runs at a 1 ps step (sample 1: −7.5 and −8.5 ps after an early and a late decision, against −8.5 and −9.5 ps). A 1 ps step over every whole cycle takes about 50 times as many time points. Fix: an unloaded source puts a breakpoint every 10 ps from 30 ps before each cycle's first input edge to 250 ps after the ref edge, with a 1 ns maximum step elsewhere. At samples 1, 15, 24 and 30 at tt this gave the same decisions as the 1 ps step on both sides of the flip.

Divider and prescaler
---------------------

First fb edge a cycle late
   After release the first fb edge was launched by ck edge N + 1, so it landed 0.5 to 1.5 ns after the next reference edge, outside the ±1 ns that keeps the detector's capture range centred. Fix: stage 2 of the divider no longer takes the reset, so the counter leaves reset one state later and the first edge comes on ck edge N.

Divider stuck after a late reset release
   A reset that fell 65 to 90 ps before a ck edge left stage 3 half charged, and the counter then ran a short loop (fb every 4 ns at N = 10) that it never left. About 3 % of release phases land in that window. Fix: the reset is retimed by two TSPC flops on ck inside the divider, and the reset state moves two counts ahead so the first edge still comes on ck edge N. One flop left a window of about 0.3 ps in which the retimed reset reached the stages at mid-rail. The first edge now comes on ck edge N, or N + 1 when the reset falls within about 75 ps (tt) before an edge.

Prescaler ring of the wrong polarity
   With inverting TSPC stages and no extra inversion, the loop divided by two. Fix: the chain is inverted and one static inverter closes the feedback.

TSPC nodes float with ck stopped
   With the DCO off, ck rests and no TSPC output or precharged node is held. Over 10 µs at 105 °C the nodes leaked to mid-rail or flipped: at ss the divider's worst node moved the full 1.71 V with ck low and with ck high, drawing 6.8 to 10.6 µA with peaks near 90 µA, and the prescaler's worst node moved 1.35 V. Fix: static clamps. rst (divider) and a low en (prescaler) hold every stage at its reset value through one minimum-size device on the precharged or input node and one on the output, so the release still comes through the retiming flops. The worst node now moves under 5 mV at ss and at ff, 105 °C, 1.71 V, with ck parked either way, and the supply draws leakage only (at most 34 nA at ss and 0.97 µA at ff).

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
   The logic bench, which closes the RTL around the model's plant and compares it with the model's logic copy on every edge, found 6 mismatches in the calibration-fail cases. Cause: on a failed calibration the copy moved band and fine as for a good one and clamped the preset, while the RTL leaves them where the gain step left them (fine 768). Fix: the copy follows the RTL's order of checks, with a unit test. The copy's self-test was also brought to the RTL's (refused outside lock, result held until the next request).

Counting windows started on a settling nbias
   The logic waited 8 reference cycles after each code change before a counting window. The model bench's dac step deck (bias, band_dac and dco_core with the lines from sources) shows that a code step kicks nbias through the gate-drain capacitance of every array source and that the bias block restores it with a time constant of about 150 ns (147 ns at tt). The frequency settles to 0.02 % in 15 reference cycles after a 512-code step and in 57 after a 32-band step at tt, so a window that starts 8 cycles after a band step sees the DCO up to 0.5 to 0.8 % slow. Fix: the gain windows, whose counts set kp and the preset, wait 64 cycles. They follow steps of at most 768 codes (the last search decision and the move to fine 256, then 256 to 768), which settle in 16 cycles at ss, while 64 cycles also cover a 32-band step at tt (57 cycles) and ff (51), and only just at ss (63). The band-search windows keep 8, because they only tell apart bands about 2 % apart and the tail averages to about 0.04 % over a 256-cycle window (0.08 % over the 128-cycle windows that replaced them, see the preset note below). Lock in the logic bench's cold start at N = 10 moved from edge 3050 to edge 3163 (31.6 us, default model parameters).

Preset extrapolated past the gain codes
   At tt the transistor run's DCO read 0.059 % slow of N fref before release, against the 0.05 % aim. Cause: the band search keeps the highest band whose fine code 512 runs below the target, so at N = 10 it stopped at band 18, whose fine code 768 still runs below 1.0 GHz. The two gain windows counted 4952 and 5080 at band 18, codes 256 and 768, and the chord through them put the target at code 928, 160 codes beyond the second window, so the preset moved to band 19, code 416. The DCO's gain per code falls as the frequency rises (119 counts a 512-code span in band 19 against 128 in band 18, dco deck at tt every 64 codes), so the chord ran ahead of the curve and the preset sat 0.049 to 0.063 % slow of the characterisation table. Fix: a third 512-cycle window, after the same 64-cycle wait, counts the DCO at the preset, and the preset moves by that count's error along the measured slope, through the same serial divider. On the tt table the preset went from code 416 (0.049 % slow) to 424 (0.014 % slow), the calibration logic in d_cosim counting the table's oscillator. In the next clean-clone sign-off run the transistor run's DCO read +0.0029, +0.0225 and +0.0100 % from N fref before release at tt, ss and ff (presets 19/428, 28/732 and 13/297). The extra window costs 6.0 us of lock time, so the band-search windows were cut from 256 to 128 cycles, which still tell bands about 2 % apart with a count resolution of 0.1 % at N = 8. Model lock time with default parameters moved from 31.6 to 29.9 us, and over a full reference period of release phase from 36.7 to 35.1 us.

Loop
----

Transistor loop does not lock
   In the first sign-off run the tt loop pulled the 265 ps error at release through zero in 8 cycles and then drifted early by about 20 ps a cycle, ending at -1.5 ns. Cause: the deck powered the bias up inside the transient and released the loop 0.72 µs later, while nbias was still settling (0.3 % slow, rising one proportional step every 7 cycles), and its 25 ps maximum step put the ring 0.2 % off the converged frequency. Fix: the loop decks start from the DC operating point in a hold start, with the bias, the DACs and the preset codes on and the divider in reset. The ring starts from an enable edge through a kit inverter, and every ring deck uses a 12.5 ps maximum step. The settling run at tt now locks 98 reference cycles after release and holds lock to the first reference step.

Ring does not start at the lowest code at ff
   The dco bench found ck parked near 0.8 V at ff, −40 °C, band 0 and fine 0. Cause: the deck tied the enable high at the DC operating point, so the ring sat at its balance point and grew out of numerical noise too slowly. Fix: every deck starts the ring from an enable edge through a kit inverter and checks ck's swing before it measures.

DCO fast for 30 ns after its enable edge
   In a 200 ns run at tt (band 19, fine 554) the ring ran 0.3 % fast of its final frequency in its first 10 ns, 0.036 % fast from 15 to 25 ns and within 0.005 % only after 30 ns, while nbias did not move. Cause: iband settles as the ring's switching loads the control mirror, with a time constant near 5 ns. A window from 15 to 40 ns read 0.017 % fast. Fix: the characterisation decks measure from 30 ns on, and the transistor run's preset and the dco deck it is compared with are read at the same time after each ring's first edge (see the transistor run below).

Transistor loop over 30 minutes with the cell array
   With one thermometer array of 519 on-off cells, each driven by its own kit inverter, the loop deck held about 2400 transistors and 15031 circuit equations, and at a 10 ps step it ran 6.9 s of CPU for each simulated nanosecond at tt (the dco deck with the loop deck's drivers, 20 ns in 137 s; without the 531 kit inverters 66 s). The steering cells add about 1500 devices more. Settling from a 300 ps error, two 16-cycle lock windows and 20 locked cycles take about 200 reference cycles, which would be near 4 hours. Fix: the loop bench uses the two runs that the specification allows for a loop that would take over 30 minutes. The settling run closes the transistor detector and the logic around an oscillator, divider and prescaler fitted to the corner (the frequency against total code from the characterisation runs, the control mirror's step response, the divider's first edge on ck edge N). The transistor run starts all seven blocks and the logic from the preset and runs ten reference cycles after release, which show the divide count and a correction of the right sign, and it measures the preset error.

Transistor run faster than the dco deck at the same code
   In the sign-off run the transistor run's DCO ran 0.044 % (tt) and 0.062 % (ss) fast of the dco deck at the preset code over the cycles before release, while nbias and iband agreed to 0.1 mV and the supply power to 1 %. The step was suspected first, but a pair of runs at tt (band 19, fine 424, both decks at 12.5 ps and again at 8 ps) moved both decks by the same 0.03 % and left the gap where it was. The cause is the measurement. The prescaler's Johnson counter loads ck in a pattern of 16 cycles, so the ring's period alternates between about 998.5 and 1000.8 ps with a slip every 8 cycles, and the ring is still settling from its enable edge with a time constant of about 6 ns. The transistor run's window held about 7 cycles ending 34.5 ns after its ring's first edge, and the dco deck's held 11 cycles ending 38.8 ns after its own. Over windows of 7 cycles the same record reads up to 0.03 % apart, and over 16 cycles it reads the same wherever the window starts. Over 16-cycle windows at the same time after each ring's first edge the two decks agree within 0.01 % from 12 ns on, at 12.5 ps and at 8 ps.

   Fix: every frequency near the lock point is taken over whole 16-cycle patterns (the last ones in its window), the transistor run's preset over the last pattern before release, and the dco deck's at the same time after its ring's first edge. With the windows aligned, a run at ss read the decks 0.002 % apart, but the preset still 0.055 % fast of N fref, because the table at the preset read 0.035 % slow of the dco deck at the same code. The near codes were measured in staircases, and each code step leaves an nbias tail of about 150 ns (see the counting windows below), which a 40 ns dwell reads as a slow frequency. Each near code is now a deck of its own from the operating point, read over the last whole pattern of 30 to 50 ns. The coarse staircases and the dco bench still count whole cycles, because a pattern at band 0 takes 48 ns and they only choose the band or judge the range.

DCO 13 % fast after release from presets
   The preset band was applied at release, so 19 band units switched on at once and their gate-drain capacitance kicked nbias up by 14 mV, which decays with a time constant of about 0.3 µs. The DCO ran 13 % fast for the whole run. Fix: a start from presets seeds the codes when the bias starts, so the DACs and nbias have settled before release.

Settling run's first fb edge on the first ck edge
   The settling run's XSPICE divider, started with a count of 0, raised fb on the first ck edge after release, where the transistor divider raises it on about its N-th, and its 10 ps delay was not the divider's. At tt the settling run's first fb edge stood about 0.63 ns from the transistor run's once the reference offsets were removed. Cause: d_fdiv raises its output on the ck edge that takes its count to 1. Fix: the settling run releases its divider through a latch that is open while ck is low and one flop for each further ck edge that the divider bench counts before fb's first edge, and its divider takes that bench's delay and fb edge at the corner. A check deck of the release alone put fb on the third ck edge for a count of three, with the release during ck high and during ck low.

Open loop passes the transistor run
   The transistor run's count errors and correction were printed but gated nothing, and the correction test checked only its sign. A preset a little fast and fb a little late score a correction without any loop, so an open loop read +1.5, +11.3 and +5.0 ps at tt, ss and ff and would have passed. At ff the run started 54 ps from the detector's flip point, so a decision could flip inside the five cycles and cap the correction. Fix: the reference steps 100 ps early instead of late, and the loop bench fails when the run starts within eight proportional steps and the detector's offset of the flip point, when any fb period is not N DCO cycles, or when the correction over five cycles, less the drift that the measured preset error gives, is under 1.5 proportional steps of the table at the preset.

Model from the block benches misses the settling run
   With the model bench's parameters at tt (the curve of dco_core alone with its sink, the mirror's pole, the nbias tail, the detector and the divider, a 3 % cell spread), the model started from the settling run's registers settled in 20 and 38 cycles against the run's 24 and 24, a settle_error_pct of 58.3, and it stood 44.5 ps off the transistor run over its eight cycles from release. Cause: at the run's integral code the model's DCO ran 0.042 % slow of N fref, so it drifted about 4 ps a cycle, because the model's curve and its drawn cells put N fref 6.7 codes above the table's lock code (14.9 codes below it without the draw). The schematic decks also run without mismatch, while the model drew its cells with a 3 % spread. Fix: for the comparisons the model takes no cell spread, and its start is moved by the codes between the table's lock code and its own (figures.at_model_lock), so it starts the same distance from its own lock. Recomputed from the same run's records, the move alone gave 22 and 30 cycles (25.0 %), no spread alone 39 and 31 (62.5 %), and both 24 and 23 (4.2 %) with 4.1 ps against the transistor run.

Frequency set by the time step
   The ring's simulated frequency moved by 1.5 % with a maximum time step of 200 ps and by 0.2 % at 25 ps, so presets from the characterisation runs did not hold in the loop run, whose XSPICE events shorten its steps. Fix: every deck that runs the ring uses trap integration and one maximum step of 12.5 ps, chosen from the convergence run below, so the characterisation and loop decks share their numerics and their absolute error stays near 0.045 %. The 10 ps step, 0.027 % from converged, was used until the current-steering array raised every ring deck's cost by half again, and the 20 % saving of 12.5 ps keeps the sign-off run within its time.

   Convergence run (schematic, tt, the dco deck at band 19 and fine 554 with the loop deck's analog top: every DAC line through a kit inverter, wire estimates, 0.5 pF link load, ring started by an enable edge; frequency over 15 to 40 ns):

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

   A 10 ps step costs 1.8 times a 25 ps step in that deck.

Loop run over 30 minutes
   With the 25 ps step, the 100-cycle power wait and 100 cycles after release took the first tt run past 30 minutes. Fix: the hold start removes the power wait from the transistor run, which now holds 4 reference cycles before release and 10 after it.

Large XSPICE instances crash ngspice
   The behavioural deck with the 533-bit d_cosim output vector died at load with a segmentation fault or "realloc: can't allocate -2147483648 bytes". Cause: ngspice 45 fails on any XSPICE instance of about 400 ports or more, whatever its model (d_cosim with 11 inputs and 390 outputs runs and with 391 fails, adc_bridge fails at 200 + 200, dac_bridge at 299 + 299). Fix: the wrapper's output vector carries the rows and columns of the cell array (86 bits), an XSPICE stage of one d_lut a line rebuilds the 525 DAC lines with one delay, and every bridge and summer is split into groups of at most 130.

d_cosim outputs are zero at the operating point
   The first hold-start deck showed code 0, bias_en 0 and div_rst 0 at time zero, although the preloaded logic drives the presets. Cause: d_cosim sets every output to zero at its initialisation and runs its first step only after the first accepted time point. Fix: the stage holds each line at the hold start's value until 5 ns, after which the logic's own outputs, equal to them, take over. A behavioural test shows the code unchanged from time zero to 300 ns.

Preset start locks later with the counter check
   With lock qualified by a counter window, the behavioural preset start locked at 5.12 µs. Cause: the prescaler started at release, so the first window's count was wrong and lock needed a third window. Fix: the prescaler starts with the ring and runs in lock.

Bench measurements
------------------

Park checks skipped the block's ports
   The park sections of benches/divider.sp and benches/prescaler.sp measured v(xdut.fb) and v(xdut.ph0) to v(xdut.ph7), which do not exist because those nodes are ports. Each measure failed and kept the previous node's value, so fb and the eight phases were never checked in the park. Fix: ports are read on their nets. make crossings does the same.

Reference edges rounded to 100 ps
   The reference source wrote its corner times with four significant digits, so edges near 1 µs were rounded to 100 ps and some came out of order. Fix: corner times in picoseconds with one decimal, and ngspice's non-increasing-time warning fails the run.

Supply node renamed inside nested cells
   With the header's parameter vdd defined, the supply node named vdd at the top of the loop deck reached every cell inside bugalo_analog as a node called {vdd}, which nothing drove, so the whole analog side sat unpowered. Fix: the benches name their supply node vpwr.

Power priced at presets that no calibration gave
   The power bench held the analog side at band 19, fine 512 and ran the logic's gate-level trace from a preset start with kp 14, while the calibration logic gives kp 21 at tt on the dco deck. kp sets the logic's activity in lock, so the Liberty part was priced on the wrong trace. Fix: the power bench measures the four codes that the calibration counts around its search band with the dco deck, runs the calibration logic on them, and uses its band, fine code and kp for the analog deck and the gate-level trace. At tt the presets are band 19, fine 428 and kp 21, and total_mw moved from 12.26 to 12.08 mW.

Gain code read from an interpolated table
   At tt the loop bench's coarse staircases place its near codes around band 19, while the calibration's band search keeps band 18, so the first gain window (band 18, fine 256) counts a frequency interpolated between band 16 and band 18 at fine 512, 0.9671 GHz against 0.9684 GHz from the dco deck at that code. On that table the calibration gave band 19, fine 427 and kp 20 in a run of the loop bench's characterisation with the grouped array (fine 428 and kp 20 in the clean-clone sign-off run), where the measured code gives fine 428 and kp 21. The power bench measures the four codes that the calibration counts around its search band, so its presets do not rest on the interpolation. The loop bench's near codes are unchanged.

Near-code window past the end of its record
   The first loop bench run with near-code windows sized in prescaler patterns stopped at tt with "window (3e-08, 5.0047167693662685e-08) is outside the record, 0.0 to 5.004716769366e-08". Cause: the window ended at the deck's stop time, which wrdata printed to fewer digits, so the record's last point came out a few attoseconds early. Fix: time_mean takes a window that passes the record's ends by one part in 10^10 of its span and clips it there.

Stale values after a new analysis in ngspice
   A vector made with let after a transient lives in that transient's plot and disappears with it, so the detector's bisection lost its end points under signoff. Fix: the vectors are created before the first analysis, in the constant plot.

Monitor bench too long for the sign-off run
   The monitor bench clocked the transistor prescaler from a sine through two kit inverters at a 50 ps maximum step (20 steps a cycle at 1.0 GHz) with every vector saved. It took 1501 CPU-seconds and 19 minutes at tt on two ngspice processes, and in a 300 ns run of the same deck ck's period moved by about 2 ps from cycle to cycle. The deck now clocks the prescaler from a pulse source through 50 ohm with the ramps of the ring's own ck near 1.0 GHz at tt (150 ps rise and 100 ps fall, 20 to 80 %), runs every rate at 50 steps a cycle and saves only the three vectors it reads. Each step costs less, but there are 2.5 times as many at 1.0 GHz and the pulse's corners add about a quarter more, so the bench took 2961 CPU-seconds and 33 minutes at tt, 2948 CPU-seconds and 32 minutes at ss and 3011 CPU-seconds and 38 minutes at ff, with every count exact. Nearly all of it is device evaluation of the prescaler's 154 devices and the 26 in the kit cells around it, at about 3.5 Newton iterations for each of up to 64 steps a nanosecond over 10.6 µs. A 300 ns run at 1.0 GHz and tt with 20 steps a cycle needed 39 % fewer iterations, so even that step would leave the bench several times over its 300 CPU-seconds a corner. Fix: none within that budget yet. The bench stays out of the sign-off run, because its three corners alone would take about 8900 of the run's 10,000 CPU-seconds and longer than the run's 30 minutes. A whole window of the transistor prescaler at every rate cannot fit, so the next form must run the prescaler on transistors only where a count can go wrong (each window's first and last reference edges and a stretch of steady division at each rate) and show against this bench that it gives the same counts. Second fix: a window's count is the difference of two readings, each sampled at one reference edge, so it can go wrong only at its two ends or where the prescaler misses a ck edge. At 0.8, 0.9 and 1.0 GHz the ck phase at a reference edge comes back every 2, 16 and 8 edges, so a 64-cycle window's ends meet the prescaler in the same states as a 1024-cycle window's, and from a clean clock the prescaler runs the same 16-cycle pattern throughout. The bench now counts four 64-cycle windows a rate, starting on edge 8 instead of 24 (16 edges earlier keeps each rate's wrap on lane 0's sampling edge), and takes the error on the 64-cycle count, where one miscounted cycle weighs 16 times more (0.156 to 0.195 %, still inside the 0.3 % limit, so the one-count quantisation of a window passes; 32 cycles would not). The bench checks that each rate's phase period divides the window and the move of its start. It took 235, 210 and 227 CPU-seconds and 2.4 minutes a corner at tt, ss and ff in signoff sim runs, with every count exact (512, 576 and 640) and one window a rate within 50 ps of the wrap, as the 1024-cycle form counted at every corner.

   ``bypass=1`` stays in the deck because it left the counts unchanged at ff, the corner where the earlier form's 100 ps step converged poorly. At 0.8 and 1.0 GHz every window counted 8192 and 10240 with and without it, every wrap offset moved by 0.1 ps at most, and each pair of runs took the same time steps (550079 and 679170). Without it the two rates took 1049 and 1179 CPU-seconds. The 0.9 GHz rate was not run without it.

Sign-off run's CPU-seconds inflated by more runs than cores
   The clean-clone run of 8e3fedf printed 1367 CPU-seconds for the loop bench at tt and 827 for the model bench, where signoff sim runs of the same benches on a quiet machine printed 1073 and 531 to 580. Every bench ran two ngspice processes of its own, so the sign-off run held up to about 20 on 8 cores. Copies of one 50 ns ring deck took 26.1 CPU-seconds alone, 27.7 on average with eight at once, and 46.0 with sixteen at once on 8 cores, and the sixteen ended after 92 s, later than two rounds of eight (under 33 s each). Fix: every ngspice run now claims one core as well as its memory, in the same claims file, so no more runs than cores run at once across the machine; a plain claim leaves a core free for each waiting priority run. The benches' numerical libraries run one thread. The cost records that spice.run now leaves beside each log (`python -m bugalo.spice costs FOLDER`) gave these figures.

Grouped kit drivers at one inverter's strength
   make equivalence ran the loop bench's transistor run in full and grouped form at every corner for the first time (commit 71a20fb). At tt the grouped run stayed within 0.0005 % in preset frequency, but at ss it ran 0.0012 % fast and at ff 0.0053 % fast, so its fb edges led by up to 0.96 and 3.7 ps. Tightening reltol from 2e-3 to 2e-4 (0.0062 %) or halving the maximum step to 6.25 ps (0.0055 %) left the difference at ff, and the dco decks, whose lines come from sources, agreed within 0.0004 %. A dco deck at ff with every line through a kit driver reproduced it (+0.0051 % in frequency, +0.0021 % in power). Cause: ngspice 45 does not hand an instance's m to the kit inverter's devices, so each group's driver, sky130_fd_sc_hd__inv_1 with m set to the group's size, was one inverter. An inverter instanced with m=4 drew one inverter's current at an operating point, in a deck where band_dac_cell with m=4 drew four cells'. The held lines stayed at their rails, but the ring's edges, coupled through the switches, moved them more than 504 drivers would. Fix: a group's driver is the kit inverter's two devices, read from the kit's netlist, with m on each device line (analog.scaled_kit_cell), and tests/test_benches.py checks in ngspice that it and a band_dac_cell instance draw m cells' current. The driven dco deck then agreed within 0.0009 %, and the grouped transistor runs (commit 6250a35, against the full runs of 71a20fb) within 0.0014 % in preset frequency and 1.7 µV in nbias and iband at every corner. Their fb edges still miss the equivalence run's own 0.5 ps bound at tt (0.46 to 0.85 ps) and ff (0.41 to 0.94 ps), which over 50 to 90 ns asks for 0.001 % in frequency, less than the 0.0033 % that the grouped run at ff moved when reltol alone went from 2e-3 to 2e-4. The loop bench at ff (signoff sim, commit 78121e4) then read loop.deck_agreement_pct +0.0146 % instead of +0.0213 %, inside the 0.02 % that two decks sharing a circuit state must meet, and preset_error_pct +0.0086 % instead of +0.0153 %.

Sign-off run past its time-outs on a slower machine
   The clean-clone run of cfb7b48, on a machine whose ngspice runs took 1.5 to 1.7 times as long alone as on the machine of the 2fc8053 run (one 50 ns ring deck: 45 CPU-seconds alone, 54 with four at once, 69 with eight at once, against 26.1 alone before), took 50 minutes and ended SIGNOFF FAIL: the monitor bench at every corner passed its 10-minute time-out, the power bench its 20 minutes and the model bench at tt its 30, while it waited for core and memory claims held by the loop bench. The benches that finished printed 15,577 CPU-seconds, the loop bench 2844 to 3116 a corner. Fix: the settling and calibration runs counted the array through one analog bridge a cell, 525 bridges that made the matrix about 1100 nodes and took over half of each step; they now bridge the 65 row and 7 column lines and sum the cells in B sources (loop_bench.array_count), which gave every figure of the loop bench at tt unchanged (signoff sim) while the settling run took 103 instead of 722 CPU-seconds and the calibration run 15 instead of 177 (alone against the run under load). The monitor bench runs its three rates at once at 25 steps a cycle (at 1.0 GHz and tt, 73 CPU-seconds against 107 at 50 steps alone, with the same counts and wrap offsets within 5 ps), and the time-outs are sized from this machine's run. A counter in d_cosim was tried first: a second d_cosim instance, of the same library or a copy, crashed ngspice 45 at its start (signal 11 after "Duplicate value 1 in cm_irreversible()"), so a deck holds one d_cosim instance. The clean-clone run of 3e15f00 then took 24.3 minutes and its benches 9486 CPU-seconds, ending SIGNOFF OPEN, with the settling run at 120 and the calibration run at 13 CPU-seconds at tt. The same ring deck took 40 CPU-seconds in that run and 80 in the run of cfb7b48 (model bench, tt, code 15424), so about half of the earlier run's cost was the machine's own load, which the project does not control. A second clean-clone run, of 20f38b5, printed the same figures but took 30.2 minutes and 11,266 CPU-seconds, with that ring deck at 48.6 CPU-seconds, and a third, of 31f9b88, took 30.8 minutes and 11,975 CPU-seconds with the ring deck at 39.9, every bench about a quarter above the 3e15f00 run. One deck's time is therefore no measure of the machine's load over a run, the cut left no margin against that load. Second fix: the ring decks and the loop bench's characterisation decks put the divider's and prescaler's ck pins in place of the two blocks (Ring decks spent four fifths of their time on ck's loads, under DCO core). A clean-clone run of 3fe12a7 then took 19.4 minutes and its benches printed 7062 CPU-seconds, the model-row fault's 746 included; a quarter more for the machine's load would give about 8900.
