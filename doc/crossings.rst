.. Written by scripts/crossings.py (make crossings). Edit the script, not this file.

Crossing runs
=============

This page was written by scripts/crossings.py from the run started 2026-12-23 22:52 UTC at commit 163041d8f0b3. The run took 10.8 minutes on 3 workers, one ngspice thread each.

The sign-off corners pair slow transistors with low supplies and fast transistors with high supplies, and move the passives with the transistors. Before the corners count as closed, the shortest testbenches that exercise each block at risk are run once more at the crossings that the specification's ranges allow (vddh 3.0 to 3.6 V, vddl 1.08 to 1.32 V, -40 to 85 C). Every figure here comes from the extracted core with the other blocks as schematics, with the kit's transistor, resistor, capacitor and HBT corners. CI does not run these crossings. You run them with ``make crossings``, which uses crossings/tulip_crossings.toml, the sign-off configuration with the crossing corners added.

Crossings
---------

=============  ===========================================  ========================
Crossing       Process, temperature, passives, vddh / vddl  Testbenches
=============  ===========================================  ========================
x_slow_cold    ss, -40 C, wcs, 3.6 V / 1.32 V               compress, startup
x_slow_hot     ss, 85 C, wcs, 3.6 V / 1.32 V                compress
x_fast_hot     ff, 85 C, bcs, 3.0 V / 1.08 V                backoff, sparam, startup
x_ss_bcs_cold  ss, -40 C, bcs, 3.0 V / 1.08 V               sparam, startup
x_ss_bcs_hot   ss, 85 C, bcs, 3.0 V / 1.08 V                backoff, sparam
x_ff_wcs_cold  ff, -40 C, wcs, 3.6 V / 1.32 V               sparam, startup
x_ff_wcs_hot   ff, 85 C, wcs, 3.6 V / 1.32 V                sparam, startup
=============  ===========================================  ========================

The supplies and testbenches of each crossing were chosen as follows:

- x_slow_cold: Both supplies are high, because the drive bound and the cascode lines then put the most voltage across the devices. startup checks the reference mirror and cascode bias at their slowest, and compress the drive bound and stress.
- x_slow_hot: Both supplies are high, because the drive bound lets the drains swing furthest there. compress checks the drive bound and stress.
- x_fast_hot: Both supplies are low, because hot fast devices then have the least headroom and the bias the least gate drive. sparam checks gain and match, startup the bias at 1.08 V, and backoff the low-power ratio.
- x_ss_bcs_cold: Both supplies are low, because slow devices into the lowest load resistance then give the least gain and headroom. sparam checks gain and S11 with the tanks pulled up by low capacitance, and startup the bias at its coldest.
- x_ss_bcs_hot: Both supplies are low, for the same reason as at x_ss_bcs_cold, and the gain is lowest of all here. sparam checks gain and match, and backoff the low-power reach.
- x_ff_wcs_cold: Both supplies are high, because fast devices into the highest load resistance then give the most gain and the least stability margin. sparam checks Rollett K and S11 with the tanks pulled down by high capacitance, and startup the highest quiescent current.
- x_ff_wcs_hot: Both supplies are high, for the same reason as at x_ff_wcs_cold. sparam checks Rollett K and match, and startup the quiescent current and settling.

The mismatch testbench is not run, because it needs samples. The compress testbench is the longest, so it runs only at x_slow_cold and x_slow_hot, which are the ss_cold and ss_hot corners with both supplies at their highest. It runs in high-power mode only, because its low-power sweep feeds only the stretch row op1db_lp.

Results
-------

Each line is one row of the specification's limits as signoff judged it at the crossing, with the worst value over the modes that were run. A row that the specification holds at the typical corner alone is listed for comparison and gates nothing at a crossing.

=============  ==============================  ========  ================  =============================================================  =============  ======================  ===============================
Crossing       Settings                        Bench     Row               Figure                                                         Value          Limit                   Result
=============  ==============================  ========  ================  =============================================================  =============  ======================  ===============================
x_slow_cold    ss, -40 C, wcs, 3.6 V / 1.32 V  compress  p1db_gain         gain_drop_db (mode=1.0 vdd=3.6)                                0.1567941 dB   at least -1, at most 1  met
x_slow_cold    ss, -40 C, wcs, 3.6 V / 1.32 V  compress  function_tt       op1db_dbm (mode=1.0 vdd=3.6)                                   12.75298 dBm   at least 10             met, row held at tt only
x_slow_cold    ss, -40 C, wcs, 3.6 V / 1.32 V  compress  function          op1db_dbm (mode=1.0 vdd=3.6)                                   12.75298 dBm   at least 10             met
x_slow_cold    ss, -40 C, wcs, 3.6 V / 1.32 V  compress  op1db_lp          op1db_dbm                                                      not run        none                    left out by --at mode=1 vdd=3.6
x_slow_cold    ss, -40 C, wcs, 3.6 V / 1.32 V  compress  stress_lv         lv_peak_v (mode=1.0 vdd=3.6)                                   1.565944 V     at most 1.65            met
x_slow_cold    ss, -40 C, wcs, 3.6 V / 1.32 V  compress  stress_hv_gate    hv_gate_peak_v (mode=1.0 vdd=3.6)                              2.555949 V     at most 3.3             met
x_slow_cold    ss, -40 C, wcs, 3.6 V / 1.32 V  compress  stress_hv_drain   hv_vds_peak_v (mode=1.0 vdd=3.6)                               3.462597 V     at most 3.6             met
x_slow_cold    ss, -40 C, wcs, 3.6 V / 1.32 V  ?         function_supply   function_supply (mode=1.0 stressjob=0 vdd=3.6 vddl=1.08)       12.02235 dBm   at least 10             met
x_slow_cold    ss, -40 C, wcs, 3.6 V / 1.32 V  ?         p1db_gain_supply  p1db_gain_supply (mode=1.0 stressjob=0 vdd=3.6 vddl=1.08)      0.3366701 dB   at least -1, at most 1  met
x_slow_cold    ss, -40 C, wcs, 3.6 V / 1.32 V  ?         function_band     function_band (freq=865000000.0 mode=1.0 stressjob=0 vdd=3.6)  12.28176 dBm   at least 10             met
x_slow_cold    ss, -40 C, wcs, 3.6 V / 1.32 V  startup   quiescent         pq_mw                                                          77.1264 mW     at most 80              met, row held at tt only
x_slow_cold    ss, -40 C, wcs, 3.6 V / 1.32 V  startup   startup           settle_us                                                      1.02286 us     at most 10              met
x_slow_hot     ss, 85 C, wcs, 3.6 V / 1.32 V   compress  p1db_gain         gain_drop_db (mode=1.0 vdd=3.6)                                0.07196835 dB  at least -1, at most 1  met
x_slow_hot     ss, 85 C, wcs, 3.6 V / 1.32 V   compress  function_tt       op1db_dbm (mode=1.0 vdd=3.6)                                   12.46105 dBm   at least 10             met, row held at tt only
x_slow_hot     ss, 85 C, wcs, 3.6 V / 1.32 V   compress  function          op1db_dbm (mode=1.0 vdd=3.6)                                   12.46105 dBm   at least 10             met
x_slow_hot     ss, 85 C, wcs, 3.6 V / 1.32 V   compress  op1db_lp          op1db_dbm                                                      not run        none                    left out by --at mode=1 vdd=3.6
x_slow_hot     ss, 85 C, wcs, 3.6 V / 1.32 V   compress  stress_lv         lv_peak_v (mode=1.0 vdd=3.6)                                   1.470636 V     at most 1.65            met
x_slow_hot     ss, 85 C, wcs, 3.6 V / 1.32 V   compress  stress_hv_gate    hv_gate_peak_v (mode=1.0 vdd=3.6)                              2.58727 V      at most 3.3             met
x_slow_hot     ss, 85 C, wcs, 3.6 V / 1.32 V   compress  stress_hv_drain   hv_vds_peak_v (mode=1.0 vdd=3.6)                               3.434522 V     at most 3.6             met
x_slow_hot     ss, 85 C, wcs, 3.6 V / 1.32 V   ?         function_supply   function_supply (mode=1.0 stressjob=0 vdd=3.6 vddl=1.08)       12.20887 dBm   at least 10             met
x_slow_hot     ss, 85 C, wcs, 3.6 V / 1.32 V   ?         p1db_gain_supply  p1db_gain_supply (mode=1.0 stressjob=0 vdd=3.6 vddl=1.08)      0.2041079 dB   at least -1, at most 1  met
x_slow_hot     ss, 85 C, wcs, 3.6 V / 1.32 V   ?         function_band     function_band (freq=865000000.0 mode=1.0 stressjob=0 vdd=3.6)  12.154 dBm     at least 10             met
x_fast_hot     ff, 85 C, bcs, 3.0 V / 1.08 V   sparam    gain              gain_db (mode=1)                                               16.3904 dB     at least 15             met
x_fast_hot     ff, 85 C, bcs, 3.0 V / 1.08 V   sparam    s11               s11_max_db (mode=1)                                            -14.4181 dB    at most -10             met
x_fast_hot     ff, 85 C, bcs, 3.0 V / 1.08 V   sparam    stability         k_min (mode=0)                                                 148.4078       at least 1              met
x_fast_hot     ff, 85 C, bcs, 3.0 V / 1.08 V   backoff   lp_ratio          ratio                                                          0.53693        at most 0.6             met
x_fast_hot     ff, 85 C, bcs, 3.0 V / 1.08 V   startup   quiescent         pq_mw                                                          66.5883 mW     at most 80              met, row held at tt only
x_fast_hot     ff, 85 C, bcs, 3.0 V / 1.08 V   startup   startup           settle_us                                                      0.684691 us    at most 10              met
x_ss_bcs_cold  ss, -40 C, bcs, 3.0 V / 1.08 V  sparam    gain              gain_db (mode=1)                                               17.6039 dB     at least 15             met
x_ss_bcs_cold  ss, -40 C, bcs, 3.0 V / 1.08 V  sparam    s11               s11_max_db (mode=1)                                            -14.1029 dB    at most -10             met
x_ss_bcs_cold  ss, -40 C, bcs, 3.0 V / 1.08 V  sparam    stability         k_min (mode=0)                                                 135.8889       at least 1              met
x_ss_bcs_cold  ss, -40 C, bcs, 3.0 V / 1.08 V  startup   quiescent         pq_mw                                                          60.7059 mW     at most 80              met, row held at tt only
x_ss_bcs_cold  ss, -40 C, bcs, 3.0 V / 1.08 V  startup   startup           settle_us                                                      0.809588 us    at most 10              met
x_ss_bcs_hot   ss, 85 C, bcs, 3.0 V / 1.08 V   sparam    gain              gain_db (mode=1)                                               15.5509 dB     at least 15             met
x_ss_bcs_hot   ss, 85 C, bcs, 3.0 V / 1.08 V   sparam    s11               s11_max_db (mode=1)                                            -14.1421 dB    at most -10             met
x_ss_bcs_hot   ss, 85 C, bcs, 3.0 V / 1.08 V   sparam    stability         k_min (mode=0)                                                 175.1329       at least 1              met
x_ss_bcs_hot   ss, 85 C, bcs, 3.0 V / 1.08 V   backoff   lp_ratio          ratio                                                          0.540195       at most 0.6             met
x_ff_wcs_cold  ff, -40 C, wcs, 3.6 V / 1.32 V  sparam    gain              gain_db (mode=1)                                               22.4248 dB     at least 15             met
x_ff_wcs_cold  ff, -40 C, wcs, 3.6 V / 1.32 V  sparam    s11               s11_max_db (mode=0)                                            -16.5547 dB    at most -10             met
x_ff_wcs_cold  ff, -40 C, wcs, 3.6 V / 1.32 V  sparam    stability         k_min (mode=0)                                                 106.105        at least 1              met
x_ff_wcs_cold  ff, -40 C, wcs, 3.6 V / 1.32 V  startup   quiescent         pq_mw                                                          80.6432 mW     at most 80              missed, row held at tt only
x_ff_wcs_cold  ff, -40 C, wcs, 3.6 V / 1.32 V  startup   startup           settle_us                                                      1.02245 us     at most 10              met
x_ff_wcs_hot   ff, 85 C, wcs, 3.6 V / 1.32 V   sparam    gain              gain_db (mode=1)                                               20.3951 dB     at least 15             met
x_ff_wcs_hot   ff, 85 C, wcs, 3.6 V / 1.32 V   sparam    s11               s11_max_db (mode=0)                                            -16.5389 dB    at most -10             met
x_ff_wcs_hot   ff, 85 C, wcs, 3.6 V / 1.32 V   sparam    stability         k_min (mode=0)                                                 137.3392       at least 1              met
x_ff_wcs_hot   ff, 85 C, wcs, 3.6 V / 1.32 V   startup   quiescent         pq_mw                                                          82.6255 mW     at most 80              missed, row held at tt only
x_ff_wcs_hot   ff, 85 C, wcs, 3.6 V / 1.32 V   startup   startup           settle_us                                                      1.01585 us     at most 10              met
=============  ==============================  ========  ================  =============================================================  =============  ======================  ===============================

2 of 47 lines are missed or have no value.

Drain swing at 6 dB past compression
------------------------------------

===========  =========================================================  =================  ======
Crossing     Run                                                        Figure             Value
===========  =========================================================  =================  ======
x_slow_cold  x_slow_cold mode=1.0 vdd=3.6                               drain_swing_6db_v  1.2061
x_slow_cold  x_slow_cold mode=1.0 stressjob=0 vdd=3.6 vddl=1.08         drain_swing_6db_v  1.1838
x_slow_cold  x_slow_cold freq=865000000.0 mode=1.0 stressjob=0 vdd=3.6  drain_swing_6db_v  1.2262
x_slow_cold  x_slow_cold freq=923000000.0 mode=1.0 stressjob=0 vdd=3.6  drain_swing_6db_v  1.1992
x_slow_hot   x_slow_hot mode=1.0 vdd=3.6                                drain_swing_6db_v  1.2268
x_slow_hot   x_slow_hot mode=1.0 stressjob=0 vdd=3.6 vddl=1.08          drain_swing_6db_v  1.201
x_slow_hot   x_slow_hot freq=865000000.0 mode=1.0 stressjob=0 vdd=3.6   drain_swing_6db_v  1.2526
x_slow_hot   x_slow_hot freq=923000000.0 mode=1.0 stressjob=0 vdd=3.6   drain_swing_6db_v  1.2189
===========  =========================================================  =================  ======

