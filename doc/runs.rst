Sign-off runs
=============

A whole sign-off run is made by ``.ci/run`` on a clean clone with an empty HOME, which runs pytest and ``signoff run signoff/bugalo.toml`` side by side on the schematic. The README's results come from the run of f08c7ec. Where the record does not name a run's commit, its notes name the commit that recorded it.

.. list-table::
   :header-rows: 1

   * - commit
     - date
     - what changed
     - cores
     - minutes
     - CPU-seconds
     - verdict
     - notes
   * -
     - 2026-12-20
     - the first transistor loop
     - 8
     - 27.5
     -
     -
     - The minutes are the sign-off run's. A clean clone is not named. Recorded in aa36e72.
   * -
     - 2026-12-20
     -
     - 8
     - 101
     -
     -
     - The minutes are the sign-off run's, much of it with runs waiting for memory. Recorded in da97b2f.
   * -
     - 2026-12-20
     - the model bench in the sign-off run
     - 8
     - about 105
     -
     -
     - The minutes are the sign-off run's. The loop bench's runs waited for memory behind the other benches, which led to their priority claims (Loop bench starved of memory in the sign-off run, doc/failures.rst). Recorded in d377544.
   * -
     - 2026-12-21
     - model_agreement off the pending list, and the detector slip planted as a second fault
     - 8
     - about 118
     -
     -
     - pytest took 10 minutes, the rows 99.5 and the faults check 11.4 (684 s, the detector slip's 90 samples), so the slip left the run's faults. Recorded in fe4e4ee.
   * - 8e3fedf
     - 2026-12-21
     - the grouped array, and the power bench's near codes over the loop bench's pattern-sized window
     - 8
     - 25.4
     - 9328
     - SIGNOFF OPEN
     - pytest took 8.6 minutes beside the sign-off run (21.3 for the rows and 3.1 for the faults). The monitor bench and the model-row fault were out of the run. Up to about 20 ngspice processes ran on the 8 cores (Sign-off run's CPU-seconds inflated by more runs than cores, doc/failures.rst).
   * - 2fc8053
     - 2026-12-21
     - the monitor bench in the run, and one core claimed by every ngspice run
     - 8
     - 23.9
     - 8542
     - SIGNOFF OPEN
     - pytest took 12.6 minutes beside the sign-off run (19.6 for the rows and 3.2 for the faults). The model-row fault was out of the run and would have added the model bench's 1916 CPU-seconds.
   * - cfb7b48
     - 2026-12-21
     - a group's kit driver with m on its device lines
     -
     - 50
     - 15,577
     - SIGNOFF FAIL
     - The CPU-seconds are those of the benches that finished. ngspice ran 1.5 to 1.7 times as slowly on this machine, and the monitor, power and model benches passed their time-outs while they waited for claims (Sign-off run past its time-outs on a slower machine, doc/failures.rst). The time-outs were sized from this run in e4018f0.
   * - 3e15f00
     - 2026-12-21
     - the settling and calibration runs count the array from its row and column lines, and the monitor bench runs its rates at once at 25 steps a cycle
     - 8
     - 24.3
     - 9486
     - SIGNOFF OPEN
     - pytest took 13.5 minutes beside the sign-off run (20.6 for the rows and 2.8 for the faults). The model-row fault was out of the run and would have added the model bench's 2694 CPU-seconds. The model bench's 50 ns ring deck at code 15424 and tt took 40 CPU-seconds, against 26.1 alone on the machine of the earlier runs.
   * - 20f38b5
     - 2026-12-21
     - the hold line of the array count through the same 10 ps buffer, and a stricter test
     - 8
     - 30.2
     - 11,266
     - SIGNOFF OPEN
     - The same figures as the run of 3e15f00, and both faults caught. The same ring deck took 48.6 CPU-seconds. The run passed its 30 minutes and 10,000 CPU-seconds on a loaded machine.
   * - 31f9b88
     - 2026-12-21
     - documents only
     - 8
     - 30.8
     - 11,975
     -
     - The same figures again, with the ring deck at 39.9 CPU-seconds. Every bench ran about a quarter above the run of 3e15f00, so the spread of the three runs is the machine's load.
   * - b8df4e3
     -
     - the ring decks put the divider's and prescaler's ck pins as one 85 fF capacitor
     -
     - 19.2
     - 7527
     -
     - The model-row fault was out of the run.
   * - 3fe12a7
     - 2026-12-22
     - the loop bench's characterisation decks in the same pins form, and the model-row fault in the run
     - 8
     - 19.4
     - 7062
     - SIGNOFF OPEN
     - The run of the README's results. pytest took 12.6 minutes beside the sign-off run (13.0 for the rows and 5.6 for the three faults), and the CPU-seconds include the faults'. The loop bench's tt figures moved with the pins form (the calibration gives fine 427 for 428), and the model's mirror pole with the ring deck's (1.57 ns for 1.88 at tt).
   * - f6bdf12
     - 2026-12-22
     - documents, and a refactor of the comparison pages' code
     -
     - 19.3
     - 6866
     -
     - The same figures, and the three faults caught.
   * - 918df07
     - 2026-12-22
     - a refactor of the ring-loads page's code
     -
     - 21.6
     - 7719
     -
     - The same figures, and the three faults caught, on a busier machine. The loop and detector benches passed the plan's shares of 2400 and 900 (pending as loop_cpu_budget and detector_cpu_budget).
   * - 7a050dc
     - 2026-12-22
     - the DCO redesigned for its span (seven binary cells, 64 fF ring, low-Vt control mirror, half base), a tap buffer for each clock load, the code map derived from one constant, one .spiceinit for hand runs and run folders
     - 8
     - 16.0
     - 5227
     - SIGNOFF OPEN
     - spec 15 of 20, the five failing rows pending. The three faults caught (logic 116, detector slip −384.9 ps, clock fault 290.8 ps). pytest 624 passed and 1 xfailed in 8.8 minutes.
   * - e2d7ad6
     - 2026-12-22
     - documents, and code_map.trial_package removed
     - 8
     - 14.3
     - 4872
     - SIGNOFF OPEN
     - The same figures as 7a050dc, and the three faults caught. pytest 623 passed and 1 xfailed.
   * - 3d46ce9
     - 2026-12-22
     - the falling-edge DAC line bank, the loop bench's gate on the model's correction and the settling run's first edge
     -
     - 11.8
     -
     -
     - Run when the commit landed. Its figures were not read.
   * - f08c7ec
     - 2026-12-22
     - the noise path (the ring's impulse sensitivity and noise analyses, the detector's noise, the model's noise sequences), the bias core at eight times its current
     - 8
     - 20.0
     - 5842
     - SIGNOFF OPEN
     - spec 16 of 20, the four failing rows pending (random_jitter at 14.01 ps at ss). The three faults caught (logic 125, detector slip −384.9 ps, clock fault 293.5 ps). pytest 784 passed and 1 xfailed in 9.2 minutes.
   * - 4c9b7f1
     - 2026-12-22
     - documents, one FFT shaping for the model's noise draws, the detector bench's time-out from its slowest sample
     - 8
     - 15.4
     - 4931
     - SIGNOFF OPEN
     - The same figures as f08c7ec, and the three faults caught. pytest 784 passed and 1 xfailed in 7.8 minutes.
   * - e798d32
     - 2026-12-23
     - documents: the detector row's ref drive and what power.total_mw leaves out
     - 8
     - 27.6
     -
     - SIGNOFF OPEN
     - Run under env -i with TERM=dumb. pytest failed test_preset_start_locks on ngspice's signal 11 (pending as behavioural_deck_crash), with 783 passed and 1 xfailed in 5.6 minutes, so ``.ci/run`` failed. The CPU-seconds were not read before the clone was removed.
   * - 089c27d
     - 2026-12-23
     - the pending entry behavioural_deck_crash
     - 8
     - 31.0
     - 10,263
     - SIGNOFF OPEN
     - The same figures as f08c7ec, and the three faults caught. pytest 784 passed and 1 xfailed in 15.9 minutes. Every bench printed 1.3 to 2.6 times its CPU-seconds of the run of f08c7ec, summed over its corners, on a machine of eight 2.0 GHz Xeon cores, with no bench's code changed, so the run went over both the 30 minutes and the 10,000 CPU-seconds.
   * - 31161ba
     - 2026-12-23
     - two rows of this record
     - 8
     - 36.6
     - 11,711
     - SIGNOFF OPEN
     - The same figures as f08c7ec, and the three faults caught. pytest 784 passed and 1 xfailed in 19.0 minutes. Every bench printed 1.5 to 2.6 times its CPU-seconds of the run of f08c7ec, summed over its corners, on the machine of 089c27d with nothing else running, so the run went over both the 30 minutes and the 10,000 CPU-seconds. The power bench took 16.4 minutes and the monitor bench 9.9 at ff, read from the run folders' file times, and the power bench's time-out was raised to 50 minutes from this run.
   * - 4b56489
     - 2026-12-23
     - documents and the power bench's time-out
     - 8
     - 41.2
     - 13,257
     - SIGNOFF OPEN
     - Run in a clone beside the project, so the lock check ran and passed. The same figures as f08c7ec, and the three faults caught. pytest 784 passed and 1 xfailed in 20.5 minutes. Every bench printed 1.6 to 2.9 times its CPU-seconds of the run of f08c7ec, summed over its corners, on the machine of 089c27d with nothing else running, so the run went over both the 30 minutes and the 10,000 CPU-seconds (pending as signoff_budget). The power bench took 18.6 minutes and the monitor bench 10.5 at ff, read from the run folders' file times, and their time-outs were raised to 60 and 35 minutes from this run.

The minutes are the wall time of ``.ci/run`` unless the row says otherwise, and the CPU-seconds are the sum that the benches printed. An empty cell means that the record does not give the figure.

CPU-seconds by bench
--------------------

The benches printed these CPU-seconds at tt, ss and ff, with their sum, in the runs that recorded them by bench. The run of f08c7ec is in the README's bench table. The faults row of 3fe12a7, 7a050dc, f08c7ec, 089c27d, 31161ba and 4b56489 leaves out the detector clock fault, 746, 682, 936, 1502, 1838 and 2001 CPU-seconds.

.. list-table::
   :header-rows: 1

   * - bench
     - 8e3fedf
     - 2fc8053
     - 3e15f00
     - 20f38b5
     - f6bdf12
     - 918df07
     - 3fe12a7
     - 7a050dc
     - f08c7ec
     - 089c27d
     - 31161ba
     - 4b56489
   * - loop
     - 1367, 1316, 1476 (4158)
     - 1178, 1108, 1262 (3548)
     - 1232, 1193, 1292 (3716)
     - 1558, 1483, 1632
     - 1996
     - 841, 799, 850 (2491)
     - 763, 697, 788 (2247)
     - 566, 521, 590 (1677)
     - 549, 536, 598 (1683)
     - 1076, 1033, 1138 (3247)
     - 1182, 1138, 1262 (3582)
     - 1420, 1292, 1441 (4153)
   * - model
     - 827, 781, 875 (2483)
     - 632, 588, 697 (1916)
     - 895, 830, 968 (2694)
     - 1011, 974, 969
     -
     -
     - 318, 289, 300 (907)
     - 187, 177, 207 (570)
     - 344, 307, 342 (993)
     - 534, 527, 552 (1612)
     - 618, 597, 665 (1880)
     - 721, 677, 736 (2134)
   * - dco
     - 212, 192, 236 (640)
     - 195, 182, 190 (566)
     - 224, 207, 230 (661)
     - 210, 201, 235
     - 697
     - 727
     - 220, 205, 232 (656)
     - 128, 124, 136 (387)
     - 107, 93, 120 (320)
     - 259, 255, 302 (816)
     - 274, 257, 292 (823)
     - 302, 288, 344 (934)
   * - detector
     - 257, 260, 309 (825)
     - 251, 222, 252 (725)
     - 266, 258, 307 (831)
     - 253, 278, 336
     - 897
     - 298, 293, 347 (937)
     - 273, 249, 302 (824)
     - 191, 201, 250 (642)
     - 170, 152, 210 (533)
     - 320, 310, 338 (968)
     - 325, 344, 367 (1036)
     - 365, 375, 464 (1204)
   * - monitor
     - not in the run
     - 213, 231, 230 (674)
     - 177, 173, 177 (527)
     - 266, 225, 220
     -
     -
     - 203, 188, 192 (583)
     - 115, 103, 106 (325)
     - 118, 109, 115 (343)
     - 202, 187, 221 (610)
     - 219, 243, 253 (715)
     - 298, 290, 289 (877)
   * - power
     - 418
     - 285
     - 328
     - 423
     -
     -
     - 351
     - 240
     - 336
     - 591
     - 693
     - 757
   * - logic
     - 44
     - 40
     - 51
     - 60
     -
     -
     - 49
     - 28
     - 31
     - 44
     - 62
     - 73
   * - faults (logic fault, detector slip)
     - 45, 715 (760)
     - 51, 737 (788)
     - 45, 633 (678)
     - 67, 866
     -
     -
     - 48, 651
     - 38, 638
     - 46, 622 (668)
     - 61, 814 (875)
     - 67, 1013 (1080)
     - 75, 1050 (1125)
   * - total
     - 9328
     - 8542
     - 9486
     - 11,266
     - 6866
     - 7719
     - 7062
     - 5227
     - 5842
     - 10,263
     - 11,711
     - 13,257

In the run of cfb7b48 the loop bench took 2844 to 3116 CPU-seconds a corner. The runs of 20f38b5 and 31f9b88 printed every bench about a quarter higher than the run of 3e15f00 with the same figures, on a loaded machine, and the same quarter on the run of 3fe12a7 would give about 8900. The ck-pins cut of b8df4e3 and 3fe12a7 takes the ring decks from about 35 to 8 to 15 CPU-seconds each and the loop bench's eight characterisation decks from about 45 to 14 to 27 (signoff sim and make ring-loads), which made room for the model-row fault.
