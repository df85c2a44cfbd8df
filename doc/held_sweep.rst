.. Written by scripts/held_sweep.py (make held-sweep). Edit the script, not this file.

Held sweep
==========

The compress testbench steps the drive at 915 MHz and reads each step over its last two windows. Each step prints the change of the output between the two windows, and a figure is read only from steps that changed by at most 0.05 dB (settle_db is the largest change over those steps). This record runs the same deck and post-processor with every drive held 150 cycles and read over its last 100 (two windows of 50), beside the sign-off's sweep of 24-cycle steps read over cycles 17 to 24, so that you can see whether the sweep reads what a held drive gives.

Both runs were made at commit 627136ec6123 by ``make held-sweep``, which uses ``records/tulip_held.toml`` (the sign-off configuration with the held bench added). The held run took 12 minutes on two cores and the 24-cycle run 5 minutes on one, one ngspice thread a job. Every figure comes from the extracted core with the other blocks as schematics.

Runs
----

=====  ===========================================  ===================================================
Sweep  Steps                                        Drive
=====  ===========================================  ===================================================
held   150-cycle steps, read over cycles 51 to 150  -38 dBm, 4 steps of 5 dB, then 1 dB steps to +1 dBm
swept  24-cycle steps, read over cycles 17 to 24    -42 dBm, 7 steps of 4 dB, then 1 dB steps to +6 dBm
=====  ===========================================  ===================================================

Both run the main sweep alone in HP mode (stressjob=0) at ff_hot and ss_cold, each with vddh at 3.0 and 3.6 V and vddl at 1.08 V. The post-processor checks that each sweep starts at least 25 dB below its 1 dB point and ends at least 6 dB past it.

Results
-------

A job whose post-processor refused its figures is listed with its reason.

=======  ========  ========  =====  ================  ========================  ======================  =========================  ==============  ======
Corner   vddh (V)  vddl (V)  Sweep  1 dB point (dBm)  Gain drop at 10 dBm (dB)  Output 6 dB past (dBm)  Drain swing 6 dB past (V)  settle_db (dB)  Result
=======  ========  ========  =====  ================  ========================  ======================  =========================  ==============  ======
ff_hot   3.0       1.08      held   9.24              4.46                      10.12                   1.070                      0.0030          read
ff_hot   3.0       1.08      swept  9.19              4.81                      10.09                   1.066                      0.0038          read
ff_hot   3.6       1.08      held   10.90             0.18                      11.62                   1.274                      0.0037          read
ff_hot   3.6       1.08      swept  10.85             0.22                      11.59                   1.269                      0.0127          read
ss_cold  3.0       1.08      held   10.82             0.40                      11.27                   1.102                      0.0059          read
ss_cold  3.0       1.08      swept  10.81             0.43                      11.24                   1.098                      0.0280          read
ss_cold  3.6       1.08      held   11.98             0.31                      12.62                   1.289                      0.0074          read
ss_cold  3.6       1.08      swept  11.91             0.34                      12.58                   1.283                      0.0118          read
=======  ========  ========  =====  ================  ========================  ======================  =========================  ==============  ======

All 8 jobs gave their figures.

Rerun the record with ``make held-sweep``. It keeps each run's printout in ``build/held_sweep/held.log`` and ``build/held_sweep/swept.log`` and each job's folder beside them.
