Ring impulse sensitivity check
==============================

The ring's impulse sensitivity comes from one transient a corner with 36 charge kicks into the three ring nodes in turn, 4 fC each, with a max step of 5p. This page repeats that run at ss with half the charge and with half the max step, at code 20221 with the sink's reference at 2.9114 uA. Each kick is compared with the same kick of the chosen run. A kick's phase moves a little with the run's period, so the chosen run's value is moved to the other run's phase along its own slope first. With the finer step the kicks slipped by up to 0.014 of a period against the chosen run's, too far for that, so the finer step ran again with its kicks moved onto the chosen run's phases, and the table holds that second run. ``make isf-check`` (bugalo/ring_noise.py) writes this page, outside the sign-off run.

Runs
----

.. list-table::
   :header-rows: 1

   * - Run
     - Charge (fC)
     - Max step
     - Frequency (GHz)
     - Peak h, ring1 / ring2 / ring3 (s/C)
     - CPU-seconds
   * - chosen
     - 4
     - 5p
     - 1.00053
     - 1099 / 1084 / 1084
     - 55.4
   * - half charge
     - 2
     - 5p
     - 1.00053
     - 1096 / 1098 / 1079
     - 54.5
   * - fine step
     - 4
     - 2.5p
     - 1.00059
     - 1094 / 1092 / 1084
     - 116.0

Agreement
---------

Where a node's sensitivity is above 50% of its peak, two runs should agree within 5%. The fourth column gives the largest difference anywhere in the cycle over the peak, and the fifth the largest distance in phase, as a fraction of the period, between the two runs' kicks.

.. list-table::
   :header-rows: 1

   * - Change
     - Node
     - Largest difference above 50% of peak
     - Largest difference over peak
     - Largest phase distance
     - Result
   * - kick charge
     - ring1
     - 2.2 %
     - 1.8 %
     - 0.0019
     - agrees
   * - kick charge
     - ring2
     - 1.2 %
     - 1.4 %
     - 0.0022
     - agrees
   * - kick charge
     - ring3
     - 1.1 %
     - 1.7 %
     - 0.0017
     - agrees
   * - max step
     - ring1
     - 0.8 %
     - 1.0 %
     - 0.0001
     - agrees
   * - max step
     - ring2
     - 0.7 %
     - 0.9 %
     - 0.0001
     - agrees
   * - max step
     - ring3
     - 0.8 %
     - 0.8 %
     - 0.0001
     - agrees

Every node agrees within 5% for both changes.
