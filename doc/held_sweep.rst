.. Written by scripts/held_sweep.py (make held-sweep). Edit the script, not this file.

Held sweep
==========

The compress testbench steps the drive at 915 MHz and reads each step over its last two windows. Each step prints the change of the output between the two windows, and a figure is read only from steps that changed by at most 0.05 dB (settle_db is the largest change over those steps). This record runs the same deck and post-processor with every drive held 150 cycles and read over its last 100 (two windows of 50), beside the sign-off's sweep of 16-cycle steps read over cycles 9 to 16, so that you can see whether the sweep reads what a held drive gives.

Both runs were made at commit 6045c4b45407 by ``make held-sweep``, which uses ``records/tulip_held.toml`` (the sign-off configuration with the held bench added). The held run took 28 minutes on two cores and the 16-cycle run 9 minutes on one, one ngspice thread a job. Every figure comes from the extracted core with the other blocks as schematics.

Runs
----

=====  ===========================================  ===================================================
Sweep  Steps                                        Drive
=====  ===========================================  ===================================================
held   150-cycle steps, read over cycles 51 to 150  -38 dBm, 4 steps of 5 dB, then 1 dB steps to +1 dBm
swept  16-cycle steps, read over cycles 9 to 16     -42 dBm, 5 steps of 4 dB, then 1 dB steps to +9 dBm
=====  ===========================================  ===================================================

Both run the main sweep alone in HP mode (stressjob=0) at ff_hot and ss_cold, each with vddh at 3.0 and 3.6 V and vddl at 1.08 V. The post-processor checks that each sweep starts at least 25 dB below its 1 dB point and ends at least 6 dB past it.

Results
-------

A job whose post-processor refused its figures is listed with its reason.

=======  ========  ========  =====  ================  ========================  ======================  =========================  ==============  ===============================================================================================================================================
Corner   vddh (V)  vddl (V)  Sweep  1 dB point (dBm)  Gain drop at 10 dBm (dB)  Output 6 dB past (dBm)  Drain swing 6 dB past (V)  settle_db (dB)  Result
=======  ========  ========  =====  ================  ========================  ======================  =========================  ==============  ===============================================================================================================================================
ff_hot   3.0       1.08      held   9.29              3.67                      10.30                   1.089                      0.0135          read
ff_hot   3.0       1.08      swept  none              none                      none                    none                       none            failed: main step 19 (Pin -8.000 dBm) changed -0.1594 dB between its last two windows, more than 0.05 dB, and 5 of steps 0 to 26 are unsettled
ff_hot   3.6       1.08      held   10.88             -0.04                     11.58                   1.265                      0.0141          read
ff_hot   3.6       1.08      swept  none              none                      none                    none                       none            failed: main step 20 (Pin -7.000 dBm) changed -0.1200 dB between its last two windows, more than 0.05 dB, and 5 of steps 0 to 27 are unsettled
ss_cold  3.0       1.08      held   none              none                      none                    none                       none            failed: main step 12 (Pin -10.000 dBm) changed -0.1128 dB between its last two windows, more than 0.05 dB, and 1 of steps 0 to 19 are unsettled
ss_cold  3.0       1.08      swept  none              none                      none                    none                       none            failed: main step 19 (Pin -8.000 dBm) changed -0.2253 dB between its last two windows, more than 0.05 dB, and 3 of steps 0 to 25 are unsettled
ss_cold  3.6       1.08      held   11.44             0.30                      11.84                   1.176                      0.0169          read
ss_cold  3.6       1.08      swept  none              none                      none                    none                       none            failed: main step 21 (Pin -6.000 dBm) changed -0.2032 dB between its last two windows, more than 0.05 dB, and 2 of steps 0 to 26 are unsettled
=======  ========  ========  =====  ================  ========================  ======================  =========================  ==============  ===============================================================================================================================================

5 of 8 jobs gave no figures.

Rerun the record with ``make held-sweep``. It keeps each run's printout in ``build/held_sweep/held.log`` and ``build/held_sweep/swept.log`` and each job's folder beside them.
