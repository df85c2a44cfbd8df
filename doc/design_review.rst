Design review
=============

The plan was reviewed before any design work by reading it against the
specification and working concrete cases through it by hand. A second reading
of the plan followed later. Each finding that held is kept here with the fix
and the run that now covers it. Findings of the second reading were checked by
simulation in this project, as the last column says. A third reading ran
the signed-off revision off its five corners, at the supply ends, band
edges, a mismatched load and disabled. Its findings are cases 22 to 30, and
those marked open are left to later revisions. A fourth reading checked the
limiter revision by hand and with a nodal model of the output network, and
held each drive long enough for the limiter to settle. Its findings are cases
31 to 44. The revision with the coupled drain coil pair and the resistive
pre-driver closed cases 24, 31, 32, 39, 40 and 44; each names the run that
covers it.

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

Review of the first cut
-----------------------

The first cut's netlists, benches and sign-off run were then read against the
plan, and its revision was reviewed by hand calculation and a linear nodal
calculation of the output network. The findings below are numbered on from
the table above.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - 13
     - compress at ss_hot and ss_cold: a tail current taken from iref alone
       gives the same gate swing at both temperatures, while the output
       devices need about 1.5 times more at 85 C, so one of function and
       stress_hv_drain fails
     - blocks function or stress_hv_drain
     - The pre-driver tail is a PTAT current over an rppd matched to its
       loads, trimmed down at high vddh by a device whose threshold moves the
       trim further at ff and hot corners. In the compress runs of this
       revision the 1 dB point lies between 10.7 and 12.9 dBm over the five
       corners, and the drain swing 6 dB past it stays within 1.42 V
     - compress at every corner, pout_6db_dbm and drain_swing_6db_v;
       crossings at ss_hot and ss_cold with vddh at 3.6 V
   * - 14
     - compress at ss_cold and 3.6 V: with vcas at 0.65 of vddh the cascode
       source sits at 1.24 V at cut-off, so a 1.3 V drain swing overstresses
       the cascode
     - blocks stress_hv_drain
     - The cascode lines sit one HV threshold above a tap near 0.4 of vddh,
       set by a cascode finger at cut-off density, so the off half's LV drain
       rises to about the tap voltage at every corner and the drain may swing
       about 1.5 V at 3.6 V
     - compress at every corner with vddh at 3.6 V
   * - 15
     - mismatch after extraction: no single element outside the core reads a
       half's output current, the bond wires read -0.39 dB with matched
       halves
     - blocks imbalance after extraction
     - Each half is read as the sum of the currents of every output-network
       element at its drain node
     - mismatch on the extracted core; the schematic check against the
       channel currents with 2 percent more fingers in either half
   * - 16
     - Run time: the compress jobs took about 55 CPU-minutes, and the
       extracted core adds devices to every bench
     - blocks the 30 minute CI aim
     - Magic writes every finger as a device, which made a bench ten times
       slower. The extracted netlist's fingers are merged back into
       multi-finger devices with every extracted capacitor kept, and the
       compress sweep was shortened
     - CI wall time in each closing run
   * - 17
     - Layout of rows ordered p n n p p n n p: the vertical mirror maps each
       half onto itself, and the p gate line is two unit pitches longer
     - risks imbalance
     - Rows are ordered p n n p, replica, n p p n, which the mirror maps p
       onto n
     - core_balance in the core's own configuration, and the planted layout
       fault that moves one unit to the row's end
   * - 18
     - startup at ss_cold and 1.08 V: iref passed NMOS switches with about
       0.5 V of gate drive, the iref pin rose to 4.1 V and the branch
       currents fell by a third
     - blocks lp_ratio, overstresses the bias switches
     - iref enters a wide diode, NMOS self-cascode mirrors and HV PMOS
       mirrors feed the branches, and the segment switches act on mirror
       gates, out of the current path. The iref pin sits at 0.37 to 0.47 V
     - startup at every corner, iref_v and each segment's current
   * - 19
     - compress at every corner: the stress figures probed the core and the
       pre-driver pair only
     - blocks stress_lv honesty
     - The stress figures cover every sg13_lv and sg13_hv device of the
       netlist that the run simulates, logic cells included, and the HV
       drain-to-substrate peak is printed
     - compress at every corner with vddh at 3.6 V
   * - 20
     - startup over corners: replica LV drains at 0.50 V against 1.07 V under
       the output cascodes, so the finger ratio holds at tt only
     - risks quiescent power and lp_ratio
     - Each replica is an LV finger pair under a cascode finger on the same
       line, fed at the cascode's drain and closed to its gate through a
       level shift, so it copies the drain voltage too
     - startup at every corner, seg_a_ma and seg_b_ma; core_ratio_a and
       core_ratio_b on the extracted core
   * - 21
     - compress at ss_hot and 3.0 V: the soft diode clamp set the 1 dB point
       at 8.8 dBm while the stage still reached 13.4 dBm
     - blocks function and p1db_gain
     - The clamp is gone. The bound is the degenerated pair's tail current.
       The output 6 dB past the 1 dB point is about 2.3 dB above it, not the
       1 dB aimed at, so the bound's level has to track the corners more
       closely, which the vddh trim of case 13 provides
     - compress at every corner, pout_6db_dbm
   * - 22
     - compress at 915 MHz with vddh 3.6 V and vddl 1.08 V: the vddh trim of the drive bound takes away drive that the slow corners need, so the 1 dB point falls to 9.65 dBm at ss and -40 C and the cascodes see only about 3.1 V
     - blocks function and p1db_gain inside the supply range
     - The trim is gone. tulip_limit reads each drain's trough against a replica of the cascode's source at cut-off and shunts the pre-driver's outputs past its threshold
     - function_supply and p1db_gain_supply at every corner, the stress rows at 3.6 V
   * - 23
     - sparam, HP: the merged core simulated 0.5 to 0.85 dB stronger than its per-finger extraction, because the kit's wrappers scale fringe capacitance and gate and body resistance with ng
     - every row judged on the extracted core was optimistic
     - Identical fingers are merged into one single-finger device with m copies, and the drain coils (1.9 nH) and DC blocks (4 pF) are retuned for the extracted drain capacitance
     - view_gain at tt and ss_hot within 0.1 dB, planted fault merge_ng
   * - 24
     - the pre-driver's loads carry 20 nH coils, which the specification's block list does not allow, and the sign-off rested on their Q
     - breaks the block list
     - Closed. The pre-driver holds no coil: rppd loads of about 200 ohm, PMOS sources beside them carrying about half the DC current, and a tail mirrored from iref. With the output network of case 31 the gates need less swing, and the 1 dB point at vddh 3.0 V and vddl 1.08 V is at least 10.09 dBm at every corner and band edge (ff_cold, 865 MHz) in the sign-off run of 188b39b
     - gain, function, function_supply, function_band at every corner (sign-off run of this revision)
   * - 25
     - en low at every corner: 0.58 to 1.08 mW from the cascode line dividers, the trim divider, the tail mirror and the reference legs
     - product fault
     - Open, for the next revision (off state)
     - none yet
   * - 26
     - compress at ff, -40 C, 3.6 V into a 2:1 load: 3.87 V across a cascode at 25 ohm
     - reliability in the field
     - Open, for the next revision (rugged output)
     - none yet
   * - 27
     - sparam through ideal baluns: doubling every bond wire moves K by under 1 percent, so common-mode loops are never excited
     - a common-mode oscillation would pass
     - Open, for the next revision (mixed-mode stability)
     - none yet
   * - 28
     - en raised with drive applied at ff_hot and 3.6 V: 3.601 V across a cascode for about 0.5 us while its line charges
     - at the limit, in an untested transition
     - Open, for the next revision (transitions)
     - none yet
   * - 29
     - compress at ff_cold and 868 MHz: 1 dB point 10.21 dBm with no margin, and the row is judged at 915 MHz only
     - risks function at the band edges
     - Rows added at 865 and 923 MHz, and the output network retuned
     - function_band at every corner
   * - 30
     - eight coils of 79 nH in all with no area budget, against 0.21 mm2 for one 7 nH coil of Q 11.2 in the reference thesis
     - area and credibility of the coil Q
     - The datasheet lists each coil with its inductance, Q and an area estimate. The pre-driver's two coils go with item 24
     - datasheet, coils table
   * - 31
     - AC gain budget at ss_hot: only 0.53 of the drains' power reaches the balun port, because each drain sees about 13 pF of common-mode resonator MIMs tuned by a 1.9 nH coil whose loss is about 120 ohm across the drain
     - costs about 3 dB at every corner and blocks the resistive pre-driver
     - Closed. One centre-tapped coupled pair (3 nH a half, k 0.8, Q 11.2 in its differential mode) fed at its tap, the f0 resonator removed, the 2f0 trap kept with 3 pF a drain, and a 0.16 pF, 100 ohm snubber across the drains against the cascodes' negative differential resistance. The output network's efficiency at 915 MHz is 0.70 to 0.72
     - sparam at every corner: net_eff, k_min with k_min_ghz, drain_ratio_db
   * - 32
     - nodal model: resonators at the common node of two separate drain coils give 75 ohm of common-mode impedance at f0, a 1 dB drain ratio and -25 dBc of second harmonic, and a coupled pair at k = 0.6 resonates in common mode at 2f0
     - would fail hd2 and imbalance
     - Closed with case 31. k is 0.8, so the pair's common-mode resonance lies near 3 f0, and the trap sits on the drains. With mismatch off the drains differ by 0.07 to 0.09 dB at 915 MHz; the second harmonic is -41.6 dBc in the worst of 30 samples at tt (the -50 dBc stretch goal is missed)
     - sparam drain_ratio_db at every corner; hd2 and imbalance in the 30 mismatch samples
   * - 33
     - compress at ff_hot with vddh 3.0 V and vddl 1.08 V: 10.00 dBm swept against 9.29 dBm with each drive held, because the limiter settled in 18 to 72 cycles and the sweep read cycles 9 to 16
     - the sign-off passed a design that misses the main figure at a supply end
     - Every step is read over two windows at its end and a figure from a step that changed by more than 0.05 dB fails the job. The limiter's comparator drives an integrator with a lead zero, steps are 24 cycles long, and a 1 dB step settles within 0.05 dB in 5 to 9 cycles once the loop holds, 11 to 16 cycles where the threshold is first crossed
     - compress at every corner (settle_db); make held-sweep; pending item bound_settling
   * - 34
     - ff_cold at 3.6 V: drive switched on from zero to 5 dB past compression puts 4.20 V across a cascode for about 10 cycles, and a 6 dB drive step 3.645 V
     - reliability in normal use
     - Drive steps are held: the stress sweep's 1 dB steps now peak at 3.43 V. Drive switched on from zero is open: with the integrating limiter the sg13_lv and sg13_hv gate peaks are within their ratings at every corner, but with the drive 6 dB past the largest HP input 1 dB point (0.1 dBm) a cascode's drain-source peak in HP is 3.603 V at ss_hot and 3.652 to 4.101 V at the other corners (pending item turnon_hv_drain, four attempts in the attempts record of the fast bound)
     - turnon at every corner at 3.6 V, rows turnon_lv, turnon_hv_gate, turnon_hv_drain
   * - 35
     - the limiter's threshold rises with vddh while the swing that the rating allows falls, so at 3.0 V the bound holds about 1.0 V where the rating allows 1.7 V
     - caps the 1 dB point at the low supply
     - The output network of case 31 gave the margin at 3.0 V, and the reference then takes a fixed term: the threshold is 0.21 of the replica's source plus a fixed 0.53 V of drain swing plus about 0.35 V of follower offset, so the held swing is 1.19 to 1.29 V at 3.0 V and 1.28 to 1.38 V at 3.6 V in the sign-off run of 188b39b
     - function_supply and p1db_gain_supply at every corner; turnon prints the bound's and the rating's swing at 3.0, 3.3 and 3.6 V
   * - 36
     - a threshold exact to the rating needs an absolute reference, and iref through an rppd moves about 10 percent at the resistor corners
     - would fail stress or the main figure
     - The fixed term is kept small: 1.9 uA from iref's mirror through 101 kohm of rppd, 0.53 V of drain swing, which spreads about 0.05 V at the resistor corners
     - the stress rows and the function rows at every corner
   * - 37
     - LP to HP at 3.6 V with drive applied: segment B's line starts at about 0.21 of vddh while the limiter read segment A's replica only
     - overstress at a mode change
     - The replica is two cascode fingers stacked, one on each line, so the lower line sets the threshold in both modes and while segment B's line charges
     - turnon, mode-change case; LP stress sweep at 3.6 V
   * - 38
     - compress at ff_hot, 865 MHz, with vddh 3.0 V and vddl 1.08 V: 9.23 dBm, while the band-edge rows ran at each corner's own supply
     - a failing point inside the range
     - The band-edge rows run at vddh 3.0 V and vddl 1.08 V
     - function_band at every corner
   * - 39
     - rppd loads of about 100 ohm against the limiter's 200 ohm shunt: the drain swing reached 1.64 to 1.91 V
     - overstress with the resistive pre-driver
     - Closed. Against the resistive pre-driver the 160 um shunt held the swing within about 30 mV of its comparator's balance at the sense nodes; doubling and quadrupling it moved the held swing by only 0.03 and 0.05 V at ff_cold and 3.6 V, so the swing was set by the reference, not by the shunt's strength. The reference now holds 1.28 to 1.38 V of drain swing at 3.6 V, and a cascode sees at most 3.53 V (ff_hot) in the stress sweeps of the sign-off run of 188b39b
     - the stress rows; drain_swing_6db_v at every corner
   * - 40
     - vddl draws 2.94 mA at tt, so 4 mA a side in the pre-driver adds about 6.6 mW and caps the tail near 5 mA a side
     - risks quiescent and lp_ratio
     - Closed. The tail is 2.8 to 4.3 mA a side; vddl draws about 8 mA at tt and the HP quiescent power is 77.1 mW at tt; the LP ratio is 0.47 to 0.49 at tt, ss_hot and ff_cold in single-corner runs
     - quiescent at tt, lp_ratio at every corner
   * - 41
     - the limiter's comments carried figures that the circuit did not show (division, follower offsets, held swing, settling), and the reference follower had its own pull-up while the trough followers shared one
     - misleads whoever tunes it
     - The comments carry figures read from runs of this revision, and the reference followers are two devices on one 20 uA pull-up like the trough pair
     - reading of circuits/tulip_limit.sp against the step runs at tt and ff_cold
   * - 42
     - LP stress was read only up to the HP drive, 0.7 dB past LP's own 1 dB point
     - a stress margin overstated
     - The LP sweep runs to 6 dB past LP's own 1 dB point, read under the same settle rule
     - compress at 3.6 V at every corner (op1db_lp_stress_dbm)
   * - 43
     - en low: the limiter's legs add about 100 uA on vddl
     - worsens case 25
     - Open, with the off state (case 25). The new limiter's comparator and followers draw about 125 uA from vddl when enabled
     - none yet
   * - 44
     - a coupled pair modelled with Q 11.2 on each half has a differential Q near 20 and overstates the gain by about 1.3 dB
     - would overstate the output network
     - Closed. circuits/tulip_coil.sp holds the pair as tulip_cpair, each half's series resistance 2 pi 892 MHz l (1+k)/11.2
     - sparam net_eff and gain at every corner
   * - 45
     - a 64-cycle drive ramp was advised from the revision before's table; hp lowered and en changed under drive were unsimulated
     - overstress in use
     - The datasheet says no known switch-on keeps the ratings at 3.6 V, to lower hp with the drive off and to drive en with a fast edge
     - none
