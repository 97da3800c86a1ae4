Crossings
=========

The sign-off run judges the blocks at tt (1.8 V, 27 °C), ss (1.71 V, 105 °C, high res and cap) and ff (1.89 V, −40 °C, low res and cap). The specification's ranges also allow the crossings below, where each block's shortest bench is run once outside CI by ``make crossings`` (bugalo/crossings.py), which writes this page. Every figure is from that run on the schematic netlists, with the kit's combined models, a fixed seed and nominal devices.

.. list-table:: crossings
   :header-rows: 1

   * - Name
     - Case
     - Transistors
     - Supply
     - Temperature
     - Res and cap
   * - ss_cold
     - slow and cold
     - ss
     - 1.71 V
     - -40 °C
     - high
   * - ff_hot
     - fast and hot at low supply
     - ff
     - 1.71 V
     - 105 °C
     - low
   * - ss_low_rc
     - slow transistors, low res and cap
     - ss
     - 1.71 V
     - 105 °C
     - low
   * - ff_high_rc
     - fast transistors, high res and cap
     - ff
     - 1.89 V
     - -40 °C
     - high

A figure with a limit reads pass or miss, and one without is recorded for the model. A block that gave no output where one was due, such as a ring that does not oscillate, is a miss. A check whose simulation could not run reads not run, and the run then exits non-zero.

The run took 12 minutes with 2 ngspice processes at a time.

bias
----

nbias and the base current come from the unit sweep deck at DC. The start-up deck raises bias_en through a kit inverter 10 ns into a 4 µs run, with nbias loaded by kit nfets of the same gate area as the DAC sources in band_dac and dco_core, and the start-up time runs from that edge. The sequencer allows 1.0 µs for the bias and ring start. The start-up time only counts when the deck ends within 1 % of the DC nbias, which shows that no false state was held.

.. list-table:: bias
   :header-rows: 1

   * - Figure
     - Unit
     - Limit or expectation
     - ss_cold
     - ff_hot
     - ss_low_rc
     - ff_high_rc
   * - nbias at DC
     - V
     - recorded
     - 0.720
     - 0.641
     - 0.711
     - 0.664
   * - start-up deck's final nbias against DC
     - %
     - within 1 %
     - 0.00 pass
     - 0.00 pass
     - 0.00 pass
     - 0.00 pass
   * - base current, code 4096
     - µA
     - 64 to 256 (128 by design at tt)
     - 91.32 pass
     - 172.57 pass
     - 191.64 pass
     - 89.08 pass
   * - start-up to within 1 % of final nbias
     - µs
     - at most 1.0
     - 0.466 pass
     - 0.396 pass
     - 0.503 pass
     - 0.306 pass

band_dac
--------

The unit sweep deck holds bias and band_dac at DC with iband taken by dco_core's control mirror, from the base alone to the full array, with one more operating point at the top code (every array and fine cell on). The control diode's source-gate voltage is vdd less iband there.

.. list-table:: band_dac
   :header-rows: 1

   * - Figure
     - Unit
     - Limit or expectation
     - ss_cold
     - ff_hot
     - ss_low_rc
     - ff_high_rc
   * - current at code 4096
     - µA
     - recorded for the model
     - 91.32
     - 172.57
     - 191.64
     - 89.08
   * - current at code 36288 (array full, fine off)
     - µA
     - recorded for the model
     - 784.44
     - 1481.74
     - 1598.91
     - 770.59
   * - band_dac's own current at code 37375, fine cells on
     - µA
     - recorded
     - 785.10
     - 1482.48
     - 1591.47
     - 771.51
   * - swept array codes where the current does not rise
     - codes
     - none
     - 0 pass
     - 0 pass
     - 0 pass
     - 0 pass
   * - control diode source-gate voltage at code 37375
     - V
     - at most 1.1
     - 1.451 miss
     - 1.390 miss
     - 1.492 miss
     - 1.388 miss

dco_core
--------

The ring deck runs dco_core with its real loads and a kit-device sink on iband, set from the same crossing's unit sweep, and measures ck over 30 to 50 ns after the enable edge.

.. list-table:: dco_core
   :header-rows: 1

   * - Figure
     - Unit
     - Limit or expectation
     - ss_cold
     - ff_hot
     - ss_low_rc
     - ff_high_rc
   * - ck frequency at code 4096
     - GHz
     - at most 0.7
     - 0.212 pass
     - 0.637 pass
     - 0.603 pass
     - 0.247 pass
   * - ck frequency at code 37375
     - GHz
     - at least 1.25
     - 1.066 miss
     - 2.035 pass
     - 1.585 pass
     - 1.468 pass
   * - ck swing at code 4096
     - V
     - at least 0.9 vdd
     - 1.755 pass
     - 1.740 pass
     - 1.749 pass
     - 1.923 pass
   * - ck swing at code 37375
     - V
     - at least 0.9 vdd
     - 1.742 pass
     - 1.498 miss
     - 1.554 pass
     - 1.913 pass
   * - ck duty at code 4096
     - %
     - 48 to 52
     - 53.98 miss
     - 56.82 miss
     - 56.01 miss
     - 55.87 miss
   * - ck duty at code 37375
     - %
     - 48 to 52
     - 50.04 pass
     - 53.28 miss
     - 54.76 miss
     - 51.60 pass

detector
--------

benches/detector.sp runs at nominal devices with fb 20 ps early and 20 ps late of ref, and dec is read after the decisions on the reference edges at 11 and 21 ns.

.. list-table:: detector
   :header-rows: 1

   * - Figure
     - Unit
     - Limit or expectation
     - ss_cold
     - ff_hot
     - ss_low_rc
     - ff_high_rc
   * - dec with fb 20 ps early, higher of two decisions
     - V
     - low, under vdd/2
     - 0.000 pass
     - 0.000 pass
     - 0.000 pass
     - 0.000 pass
   * - dec with fb 20 ps late, lower of two decisions
     - V
     - high, over vdd/2
     - 1.710 pass
     - 1.710 pass
     - 1.710 pass
     - 1.890 pass

divider
-------

benches/divider.sp runs at 1.0 GHz for the count, then parks ck low and high for 10 µs with rst raised mid-count. Every node of the park's list is checked, the block's ports on the nets they drive.

.. list-table:: divider
   :header-rows: 1

   * - Figure
     - Unit
     - Limit or expectation
     - ss_cold
     - ff_hot
     - ss_low_rc
     - ff_high_rc
   * - fb period at N = 8, worst
     - ck cycles
     - exactly 8
     - 8 pass
     - 8 pass
     - 8 pass
     - 8 pass
   * - fb period at N = 10, worst
     - ck cycles
     - exactly 10
     - 10 pass
     - 10 pass
     - 10 pass
     - 10 pass
   * - worst node excursion, ck parked low 10 µs
     - mV
     - at most 0.1 vdd
     - 0.01 pass
     - 0.20 pass
     - 5.29 pass
     - 0.01 pass
   * - worst node excursion, ck parked high 10 µs
     - mV
     - at most 0.1 vdd
     - 0.07 pass
     - 0.12 pass
     - 0.77 pass
     - 0.01 pass

prescaler
---------

benches/prescaler.sp runs at 1.0 GHz for the count, then parks ck low and high for 10 µs with en dropped mid-count. Every node of the park's list is checked, the block's ports on the nets they drive.

.. list-table:: prescaler
   :header-rows: 1

   * - Figure
     - Unit
     - Limit or expectation
     - ss_cold
     - ff_hot
     - ss_low_rc
     - ff_high_rc
   * - ph0 period, worst
     - ck cycles
     - exactly 16
     - 16 pass
     - 16 pass
     - 16 pass
     - 16 pass
   * - worst node excursion, ck parked low 10 µs
     - mV
     - at most 0.1 vdd
     - 0.08 pass
     - 0.20 pass
     - 0.02 pass
     - 0.03 pass
   * - worst node excursion, ck parked high 10 µs
     - mV
     - at most 0.1 vdd
     - 0.07 pass
     - 0.13 pass
     - 0.01 pass
     - 0.04 pass

clock_buffer
------------

benches/clock_buffer.sp drives ck at 1.0 GHz from a kit inverter, and out is measured into 0.5 pF after the first 4 ns.

.. list-table:: clock_buffer
   :header-rows: 1

   * - Figure
     - Unit
     - Limit or expectation
     - ss_cold
     - ff_hot
     - ss_low_rc
     - ff_high_rc
   * - out duty at 1.0 GHz
     - %
     - 48 to 52
     - 48.22 pass
     - 50.71 pass
     - 49.79 pass
     - 49.98 pass
   * - out rise 20 to 80 %, slowest
     - ps
     - at most 100
     - 71.1 pass
     - 55.6 pass
     - 66.6 pass
     - 46.4 pass
   * - out fall 80 to 20 %, slowest
     - ps
     - at most 100
     - 58.7 pass
     - 57.1 pass
     - 71.7 pass
     - 43.2 pass

Misses
------

These figures missed their limit or expectation, or were not run:

- band_dac at ss_cold: control diode source-gate voltage at code 37375 is 1.451 V against at most 1.1, listed in signoff/pending as control_mirror_headroom.
- band_dac at ff_hot: control diode source-gate voltage at code 37375 is 1.390 V against at most 1.1, listed in signoff/pending as control_mirror_headroom.
- band_dac at ss_low_rc: control diode source-gate voltage at code 37375 is 1.492 V against at most 1.1, listed in signoff/pending as control_mirror_headroom.
- band_dac at ff_high_rc: control diode source-gate voltage at code 37375 is 1.388 V against at most 1.1, listed in signoff/pending as control_mirror_headroom.
- dco_core at ss_cold: ck frequency at code 37375 is 1.066 GHz against at least 1.25.
- dco_core at ff_hot: ck swing at code 37375 is 1.498 V against at least 0.9 vdd.
- dco_core at ss_cold: ck duty at code 4096 is 53.98 % against 48 to 52, listed in signoff/pending as level_restorer_duty.
- dco_core at ff_hot: ck duty at code 4096 is 56.82 % against 48 to 52, listed in signoff/pending as level_restorer_duty.
- dco_core at ss_low_rc: ck duty at code 4096 is 56.01 % against 48 to 52, listed in signoff/pending as level_restorer_duty.
- dco_core at ff_high_rc: ck duty at code 4096 is 55.87 % against 48 to 52, listed in signoff/pending as level_restorer_duty.
- dco_core at ff_hot: ck duty at code 37375 is 53.28 % against 48 to 52, listed in signoff/pending as level_restorer_duty.
- dco_core at ss_low_rc: ck duty at code 37375 is 54.76 % against 48 to 52, listed in signoff/pending as level_restorer_duty.
