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

Detector
--------

Slow decision with a mid-rail reference
   A long-channel inverter as mid-rail reference settled at 0.68 V, so one input of the sense amplifier ran at low overdrive, took 770 ps and decided wrongly at +100 ps skew. Fix: fb is compared with its own inverted copy, so both inputs swing rail to rail.

Offset of +24 ps with matched receivers
   The sense amplifier samples about 25 ps after the clock's mid-crossing. Fix: a weaker fb receiver delays fb by the same amount, which brought every corner within ±8 ps.

Divider and prescaler
---------------------

First fb edge a cycle late
   After release the first fb edge was launched by ck edge N + 1, so it landed 0.5 to 1.5 ns after the next reference edge, outside the ±1 ns that keeps the detector's capture range centred. Fix: stage 2 of the divider no longer takes the reset, so the counter leaves reset one state later and the first edge comes on ck edge N.

Divider stuck after a late reset release
   A reset that fell 65 to 90 ps before a ck edge left stage 3 half charged, and the counter then ran a short loop (fb every 4 ns at N = 10) that it never left. About 3 % of release phases land in that window. Fix: the reset is retimed by two TSPC flops on ck inside the divider, and the reset state moves two counts ahead so the first edge still comes on ck edge N. One flop left a window of about 0.3 ps in which the retimed reset reached the stages at mid-rail. The first edge now comes on ck edge N, or N + 1 when the reset falls within about 75 ps (tt) before an edge.

Prescaler ring of the wrong polarity
   With inverting TSPC stages and no extra inversion, the loop divided by two. Fix: the chain is inverted and one static inverter closes the feedback.

Logic and cosimulation
----------------------

Counter test blind to the carry hazard
   In zero-delay simulation the Gray count changes at the same instant as the Johnson phase, so a counter that selected the count that had just changed still passed. Fix: the Gray flops are a leaf module, and the test compiles a copy whose outputs carry a clock-to-output delay of 400 ps or 2 ns. With that copy, a selection of the wrong count fails at 1.0 and 0.8 GHz.

Plusargs lost and wide ports truncated in d_cosim
   ngspice's stock Verilator shim does not pass sim_args on, cannot read a port wider than 32 bits, and deletes the Verilator context when set-up returns. Fix: rtl/cosim.mk builds the library from a patched copy of the shim.

Loop
----

Transistor loop does not lock (open)
   In the sign-off run the tt loop pulls the 265 ps error at release through zero in 8 cycles and then drifts early by about 20 ps a cycle for the remaining 70 cycles, ending at -1.5 ns. The DCO ran 0.17 % fast of the characterised frequency at the same static code in the 25 ns before release, and the fine code's integral, which fell by about 48 LSB, moved the frequency by about a third of what the gain windows measure at codes 256 and 768. Both point at the fine DAC near the preset (the binary cells and the MSB boundary at 576) and at the difference between the characterisation deck and the loop deck, neither of which is resolved. A run of the same tt loop with ki_shift = 3 instead of 5, outside CI, turned at -565 ps in cycle 36 and crossed zero in cycle 68, so the loop does acquire when its integral is fast enough for the preset's error. Not fixed.

Ring does not start at the lowest code at ff
   At ff, −40 °C, band 0 and fine 0 (total code 4096), ck sits near 0.8 V and the ring does not oscillate, so the dco bench has no fmin at ff. Not fixed.

DCO 13 % fast after release from presets
   The preset band was applied at release, so 19 band units switched on at once and their gate-drain capacitance kicked nbias up by 14 mV, which decays with a time constant of about 0.3 µs. The DCO ran 13 % fast for the whole run. Fix: a start from presets seeds the codes when the bias starts, so the DACs and nbias have settled before release.

Frequency set by the time step
   The ring's simulated frequency moved by 1.5 % with a maximum time step of 200 ps and by 0.1 % at 20 ps (1.0015 GHz converged at 5 ps, tt). The preset from the characterisation runs then did not match the loop run. Fix: every deck that runs the ring uses the same 25 ps maximum step.

Loop run over 30 minutes
   With the 25 ps step, the 100-cycle power wait and 100 cycles after release took the tt run past 30 minutes. Fix: the power wait is a register (power_wait, reset value 100), which the loop run sets to 72 cycles because the bias settles within 0.7 µs at every corner, and the run ends 80 cycles after release.

Bench measurements
------------------

Reference edges rounded to 100 ps
   The reference source wrote its corner times with four significant digits, so edges near 1 µs were rounded to 100 ps and some came out of order. Fix: corner times in picoseconds with one decimal, and ngspice's non-increasing-time warning fails the run.

Supply node renamed inside nested cells
   With the header's parameter vdd defined, the supply node named vdd at the top of the loop deck reached every cell inside bugalo_analog as a node called {vdd}, which nothing drove, so the whole analog side sat unpowered. Fix: the benches name their supply node vpwr.

Stale values after a new analysis in ngspice
   A vector made with let after a transient lives in that transient's plot and disappears with it, so the detector's bisection lost its end points under signoff. Fix: the vectors are created before the first analysis, in the constant plot.
