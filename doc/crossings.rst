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

The run took 9 minutes with 2 ngspice processes at a time.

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
     - 0.744
     - 0.678
     - 0.753
     - 0.686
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
     - 67.07 pass
     - 124.74 pass
     - 138.43 pass
     - 65.33 pass
   * - start-up to within 1 % of final nbias
     - µs
     - at most 1.0
     - 0.453 pass
     - 0.423 pass
     - 0.553 pass
     - 0.281 pass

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
     - 67.07
     - 124.74
     - 138.43
     - 65.33
   * - current at code 68480 (array full, fine off)
     - µA
     - recorded for the model
     - 1114.80
     - 2069.87
     - 2283.89
     - 1088.86
   * - band_dac's own current at code 70655, fine cells on
     - µA
     - recorded
     - 1116.40
     - 2072.68
     - 2286.52
     - 1090.77
   * - swept array codes where the current does not rise
     - codes
     - none
     - 0 pass
     - 0 pass
     - 0 pass
     - 0 pass
   * - control diode source-gate voltage at code 70655
     - V
     - at most 1.1
     - 0.986 pass
     - 0.924 pass
     - 1.127 miss
     - 0.809 pass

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
     - 0.207 pass
     - 0.608 pass
     - 0.528 pass
     - 0.328 pass
   * - ck frequency at code 70655
     - GHz
     - at least 1.25
     - 1.472 pass
     - 2.743 pass
     - 2.155 pass
     - 2.129 pass
   * - ck swing at code 4096
     - V
     - at least 0.9 vdd
     - 1.804 pass
     - 1.762 pass
     - 1.779 pass
     - 1.950 pass
   * - ck swing at code 70655
     - V
     - at least 0.9 vdd
     - 1.821 pass
     - 1.757 pass
     - 1.765 pass
     - 1.974 pass
   * - ck duty at code 4096
     - %
     - 48 to 52
     - 56.11 miss
     - 58.24 miss
     - 56.95 miss
     - 57.94 miss
   * - ck duty at code 70655
     - %
     - 48 to 52
     - 51.14 pass
     - 54.86 miss
     - 52.17 miss
     - 54.42 miss

dco
---

The whole analog side runs as the grouped dco deck in its pins form, in which the divider's and prescaler's ck pins are capacitors on their taps, with the code lines from sources, trap integration and a 12.5 ps maximum step. Codes are held one after another, each for 25 ns and read over its last 15 ns, and the first for 45 ns from the operating point. A first staircase holds the lowest code, the middle code (fine 1024) of every sixth band and of band 63, and the top code. Later ones hold the codes that the calibration counts for N·100 MHz at N = 8 and 10, which are the middle codes of the band its search keeps and of the band above, and that band's gain codes (fine 512 and 1536). kp is 0.001·N·100 MHz over the gain per LSB between the gain codes, rounded. The usable top is the highest preset that the calibration accepts in band 63, the tracker's upper threshold (fine 1664) less kp, taken with the larger kp of N = 8 and 10.

.. list-table:: dco
   :header-rows: 1

   * - Figure
     - Unit
     - Limit or expectation
     - ss_cold
     - ff_hot
     - ss_low_rc
     - ff_high_rc
   * - ck frequency at code 4096 (band 0, fine 0)
     - GHz
     - at most 0.7
     - 0.207 pass
     - 0.603 pass
     - 0.527 pass
     - 0.322 pass
   * - ck frequency at band 63, fine 1664 less the larger kp
     - GHz
     - at least 1.4
     - 1.464 pass
     - 2.732 pass
     - 2.151 pass
     - 2.087 pass
   * - kp at N = 8
     - codes
     - 8 to 255
     - 39 pass
     - 9 pass
     - 12 pass
     - 23 pass
   * - kp at N = 10
     - codes
     - 8 to 255
     - 56 pass
     - 13 pass
     - 18 pass
     - 33 pass
   * - ck frequency at code 70655 plus 10 %, for the prescaler
     - GHz
     - recorded
     - 1.612
     - 3.005
     - 2.365
     - 2.301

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
     - 0.11 pass
     - 0.77 pass
     - 0.01 pass

prescaler
---------

bugalo/prescaler_bench.py counts the circuit of benches/prescaler.sp at the crossing's top code frequency plus 10 %, with ck from a pulse source through 50 ohm whose ramps take the ring's shares of the period, over 32 cycles from the first ck edge after en rises. The park then runs the bench's own clock path, parks ck low and high for 10 µs with en dropped mid-count and checks every node of its list, the block's ports on the nets they drive.

.. list-table:: prescaler
   :header-rows: 1

   * - Figure
     - Unit
     - Limit or expectation
     - ss_cold
     - ff_hot
     - ss_low_rc
     - ff_high_rc
   * - ck rate of the count, the top code's frequency plus 10 %
     - GHz
     - recorded
     - 1.173
     - 2.239
     - 1.744
     - 1.615
   * - ck cycles counted in Johnson order, one phase edge a cycle
     - ck cycles
     - 32 (every state twice)
     - 32 pass
     - 32 pass
     - 32 pass
     - 32 pass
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
     - 0.12 pass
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
     - 50.69 pass
     - 49.79 pass
     - 49.95 pass
   * - out rise 20 to 80 %, slowest
     - ps
     - at most 100
     - 71.1 pass
     - 55.4 pass
     - 66.6 pass
     - 46.2 pass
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

- band_dac at ss_low_rc: control diode source-gate voltage at code 70655 is 1.127 V against at most 1.1, listed in signoff/pending as control_mirror_headroom.
- dco_core at ss_cold: ck duty at code 4096 is 56.11 % against 48 to 52, listed in signoff/pending as level_restorer_duty.
- dco_core at ff_hot: ck duty at code 4096 is 58.24 % against 48 to 52, listed in signoff/pending as level_restorer_duty.
- dco_core at ss_low_rc: ck duty at code 4096 is 56.95 % against 48 to 52, listed in signoff/pending as level_restorer_duty.
- dco_core at ff_high_rc: ck duty at code 4096 is 57.94 % against 48 to 52, listed in signoff/pending as level_restorer_duty.
- dco_core at ff_hot: ck duty at code 70655 is 54.86 % against 48 to 52, listed in signoff/pending as level_restorer_duty.
- dco_core at ss_low_rc: ck duty at code 70655 is 52.17 % against 48 to 52, listed in signoff/pending as level_restorer_duty.
- dco_core at ff_high_rc: ck duty at code 70655 is 54.42 % against 48 to 52, listed in signoff/pending as level_restorer_duty.
