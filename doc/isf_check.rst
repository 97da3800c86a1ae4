Ring impulse sensitivity check
==============================

The ring's impulse sensitivity comes from one transient a corner with 36 charge kicks into the three ring nodes in turn, 4 fC each, with a max step of 5p. This page repeats that run at ss with half the charge and with half the max step, at code 20221 with the sink's reference at 2.9114 uA. Each run's kicks into a node are fitted with a Fourier series of 3 harmonics, because the runs' kicks fall at slightly different phases, and the fits are compared over the cycle.

Runs
----

.. list-table::
   :header-rows: 1

   * - Run
     - Charge (fC)
     - Max step
     - Frequency (GHz)
     - Peak h, ring1 / ring2 / ring3 (s/C)
     - Fit residual, rms (% of peak)
     - CPU-seconds
   * - chosen
     - 4
     - 5p
     - 1.00052
     - 1109 / 1153 / 1079
     - 3.8 / 3.2 / 3.4
     - 65.6
   * - half charge
     - 2
     - 5p
     - 1.00053
     - 1107 / 1143 / 1081
     - 3.7 / 3.2 / 2.8
     - 56.3
   * - fine step
     - 4
     - 2.5p
     - 1.00059
     - 1101 / 1149 / 1078
     - 3.9 / 2.6 / 3.9
     - 112.5

Agreement
---------

Where a node's sensitivity is above 50% of its peak, two runs should agree within 5%. The last column gives the largest difference anywhere in the cycle, over the peak.

.. list-table::
   :header-rows: 1

   * - Change
     - Node
     - Largest difference above 50% of peak
     - Largest difference over peak
     - Result
   * - kick charge
     - ring1
     - 6.1 %
     - 3.6 %
     - miss
   * - kick charge
     - ring2
     - 5.1 %
     - 3.3 %
     - miss
   * - kick charge
     - ring3
     - 3.5 %
     - 2.0 %
     - agrees
   * - max step
     - ring1
     - 4.0 %
     - 2.0 %
     - agrees
   * - max step
     - ring2
     - 2.7 %
     - 1.4 %
     - agrees
   * - max step
     - ring3
     - 3.2 %
     - 1.8 %
     - agrees

Misses
------

* With the kick charge changed, ring1 differs by 6.1 % where its sensitivity is large, more than the 5% allowed.
* With the kick charge changed, ring2 differs by 5.1 % where its sensitivity is large, more than the 5% allowed.
