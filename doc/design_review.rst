Design review
=============

The plan was reviewed before any design work by reading it against the
specification and working concrete cases through it by hand. A second reading
of the plan followed later. Each finding that held is kept here with the fix
and the run that now covers it. Findings of the second reading were checked by
simulation in this project, as the last column says.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - 1
     - backoff at tt and 1 dBm: segment A at 2.6 mA a half must deliver
       5.8 mA peak, so its DC current rises by about 60 percent and the
       low-power over high-power ratio lands near 0.65 to 0.69
     - blocks lp_ratio
     - High-power output stage at 17 mA (8.5 mA a half), segment A kept at
       2.6 mA a half
     - backoff at every corner, printing each supply's power in each mode
   * - 2
     - Low power at 915 MHz with segment B's RF gate clamped: its coupling
       MIM loads the pre-driver, low-power gain falls by about 8 dB
     - blocks lp_ratio
     - Segment B is switched off at its replica, behind the gate bias
       resistors, and its RF gate stays free
     - sparam in mode 0 prints the low-power gain, backoff prints the
       pre-driver's lowest drain current in low power
   * - 3
     - mismatch at tt with mismatch off: the lattice balun alone unbalances
       the pin voltages by 0.5 to 2.5 dB
     - blocks imbalance if read at the pins
     - Common-mode trap at 892 MHz on the drains, imbalance_db read from the
       halves' cascode currents, the pin ratio printed beside it
     - mismatch bench; known-answer tests of the imbalance extraction
   * - 4
     - compress at the cold corners: at gm/Id near 16 the class-AB pair
       expands by 1.0 to 1.2 dB at 10 dBm
     - risks p1db_gain
     - gm/Id of 11 or less in the output devices (about 18 uA/um at l = 0.18 um)
     - compress at every corner
   * - 5
     - sparam at ss_hot in high power: the output stage's 1.0 to 1.3 pF on
       a 150 ohm load costs 4 to 6 dB of gain
     - blocks gain
     - The input network steps 50 ohm up to about 175 ohm at the pre-driver
       gate
     - sparam at every corner
   * - 6
     - compress at ss_cold and 3.6 V: body effect raises the cascode's
       threshold, so its drain-source voltage reaches 3.6 V at compression
     - blocks stress_hv_drain
     - vcas at 0.65 of vddh in HP, stress peaks taken up to 6 dB past compression
       and with en low, HV cascodes 0.6 um long, drive limited by the
       pre-driver
     - compress at 3.6 V at every corner; the row is still open (see the
       sign-off pending list)
   * - 7
     - mismatch at tt: a 150 ohm rppd load 2 um wide alone gives 1.6 percent
       of amplitude mismatch
     - risks imbalance
     - Pre-driver loads 10 um wide
     - mismatch, 30 samples
   * - 8
     - mismatch at tt and 7 dBm: two halves' second harmonics add to
       about -40.6 dBc, and a trap centred low leaves -44.5 dBc at 923 MHz
     - risks hd2
     - Second-harmonic trap on the drains, see also case 12
     - mismatch, hd2 in every sample
   * - 9
     - A layout fault aimed at a compress row could void the run, because
       only nets labelled in the core's top cell can be probed
     - minor
     - Every probed core net is a port or a named net of tulip_core
     - applies once the core is drawn
   * - 10
     - Planted faults rerun their rows at every corner and cost 10 to 20
       CPU-minutes
     - minor
     - Faults are to be aimed at sparam, startup and the logic testbench
     - not built yet
   * - 11
     - Low power at 3.6 V and ff_hot, driven into compression: segment B is
       off with its gate at 0 V while its cascode node rests near 1.5 V, so
       the gate trough of about -0.3 V puts 1.8 V across its gate and drain
     - blocks stress_lv
     - Held in simulation: at tt and 3.6 V the LP sweep put 1.96 V on
       segment B's LV device. The compress bench now also sweeps the same
       drive in LP mode, and vcas falls to 0.5 of vddh whenever segment B is
       off
     - compress, lv_peak_lp_v at every corner with vdd = 3.6 V
   * - 12
     - mismatch at tt, 7 dBm and 868 MHz: a trap centred for 915 MHz leaves
       its second harmonic near -40 dBc
     - blocks hd2
     - Held in simulation: the first cut's trap (5 pF MIMs, 0.76 nH) gave
       -40.5 dBc at 868 MHz with mismatch off. The trap now uses 10 pF MIMs
       and 0.4 nH, centred at 1.78 GHz with a flatter reactance across the
       band, and hd2_dbc is the worse of 868 and 915 MHz. The worst of 30
       samples is now -45.4 dBc
     - mismatch, hd2_dbc_868 and hd2_dbc_915 in every sample
