tulip-drive datasheet
=====================

tulip-drive is a two-mode differential power-amplifier driver for the 865 to
923 MHz LoRa bands, built in IHP SG13G2 as the transmit macro of a sub-GHz
radio. You feed it a 100 ohm differential signal and it drives a 100 ohm
differential load, normally a balun to a 50 ohm port. In high-power (HP) mode
both segments of the output stage run and the driver gives at least 10 dBm at
its output 1 dB compression point at every sign-off corner. In low-power (LP)
mode segment B is switched off together with its share of the bias, so the DC
power falls with the output power.

The signal path is an input match (imatch), a resistively loaded pre-driver
on sg13_lv devices (predrv), the output stage with its replica bias (core)
and an output network of one centre-tapped, coupled drain coil pair, a
second-harmonic trap and a drain snubber (omatch). A limiter (limit)
compares each drain's swing with a reference made from a replica of the
cascode's source, taken from the lower of the two cascode lines, and a small
fixed term, and through an integrator gates a shunt across the
pre-driver's outputs when the swing would overstress the cascodes (Drive
bound). The output
stage has sg13_lv input devices under sg13_hv cascodes on vddh. A bias block
splits your reference current between the pre-driver and the two segments,
and a small logic block (ctrl) decodes en and hp. Only the core is drawn as
layout. The coils (Q of 11.2 at 892 MHz, in its differential mode for the
coupled pair) are placed outside it.


.. figure:: tulip_core.png
   :width: 90%

   Layout of the output stage with its bias mirror (tulip_core), drawn by
   ``make doc/tulip_core.png`` from the GDS that ``make`` builds.

Pre-driver
----------

A differential pair of 37 um2 a side, degenerated between its split tails,
drives the output stage's gates through rppd loads of about 200 ohm on a
filtered vddl node. PMOS sources beside the loads carry about half of the
pair's DC current, so the outputs sit at 0.64 V (ss_hot, vddl 1.08 V) to
0.80 V (ff_cold, vddl 1.32 V). The tail, 2.8 to 4.3 mA a side over the
corners, is mirrored from the bias block's copy of iref, so it holds over
temperature. There is no coil in the pre-driver. The output stage's gates
load each side with about 1.16 pF, so a side sees about 120 ohm at 915 MHz.

Output network
--------------

The drains feed the balun port through 4 pF DC blocks. One centre-tapped
coupled coil pair, 3 nH a half with a coupling of 0.8 and vddh fed at its
tap, tunes the drains: a differential current sees 5.4 nH a side, a
common-mode one 0.6 nH, so the pair also holds the drains in antiphase. Its
Q of 11.2 is taken in the differential mode, as the pair is used. A series
trap of 3 pF a drain into 1.33 nH at 1.78 GHz takes the drains' second
harmonic, and a snubber of 0.16 pF and about 100 ohm across the drains damps
the cascodes' negative differential resistance above 1 GHz. The efficiency
of the network at 915 MHz, the power into the balun port over the power
into the drains with the bench's bond wires and balun as load, is printed
by the sparam bench at every corner (net_eff), with the least K and its
frequency and the ratio of the two drains' fundamentals with mismatch off.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 12 20 50

   * - Pin
     - Direction
     - Level
     - Function
   * - rfi_p, rfi_n
     - in
     - AC coupled
     - Differential RF input, 100 ohm
   * - rfo_p, rfo_n
     - out
     - DC blocked
     - Differential RF output into 100 ohm
   * - vddh
     - supply
     - 3.0 to 3.6 V
     - Output stage, tanks, cascode bias
   * - vddl
     - supply
     - 1.08 to 1.32 V
     - Pre-driver, bias, logic
   * - vss
     - ground
     - 0 V
     - Common ground, four bond wires
   * - iref
     - in
     - 0.37 to 0.47 V
     - 100 uA reference current, sunk by the pin
   * - en
     - in
     - vddl logic, static
     - 1 enables the driver
   * - hp
     - in
     - vddl logic, static
     - 1 selects HP mode, 0 LP mode

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 10

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - vddh
     - 3.0
     - 3.3
     - 3.6
     - V
   * - vddl
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - Reference current into iref
     -
     - 100
     -
     - uA
   * - iref pin voltage at 100 uA
     - 0.37
     -
     - 0.47
     - V
   * - Carrier frequency
     - 865
     -
     - 923
     - MHz
   * - Available input drive, above the HP input 1 dB point
     -
     -
     - 6
     - dB

You must supply the 100 uA reference as a current source that holds its value
from 0.37 to 0.47 V at the iref pin. The pin voltage moves with process and
temperature, from 0.375 V (ff_hot) to 0.465 V (ss_cold) in the startup
testbench of the records (``doc/records/sheet_bias.csv``). Every figure below
assumes exactly 100 uA, because the bias of both segments and of the
pre-driver scales with it.

Device stress was checked only up to 6 dB of drive past the HP input 1 dB
point, so keep your drive within that range. At tt this is an available input
power of about -0.6 dBm (records, input 1 dB point at -6.60 dBm).

Modes
-----

en and hp are static vddl-level pins. The control logic decodes them as
on = en and b_on = en and hp, and switches the segments at their bias mirror
gates, so the RF path carries no switch.

.. list-table::
   :header-rows: 1
   :widths: 8 8 16 68

   * - en
     - hp
     - Mode
     - State of the driver
   * - 0
     - any
     - disabled
     - Pre-driver's tail gate grounded, both segments off, both cascode
       taps lowered to about 0.21 of vddh
   * - 1
     - 1
     - HP
     - Segments A (2.8 mA a half) and B (7.2 mA a half) on
   * - 1
     - 0
     - LP
     - Segment A on. Segment B and its bias off, and its cascode tap lowered
       from 0.37 to about 0.21 of vddh to keep its LV device within rating

Set en before you apply drive. The bias settles within 1.04 us of a supply
ramp at the worst corner (results table, startup row, ss_cold). Raising hp
in LP with 2 dBm of drive applied at vddh 3.6 V keeps every device within
its rating except at ff_hot, where a cascode's drain-source peak reaches
3.659 V, and the output settles within 0.1 dB after 484 to 750 ns (sign-off
run, turnon runs, Drive bound). Lower hp only with the drive off, because
lowering it under drive at vddh 3.6 V takes segment B's sg13_lv device past
its rating. Drive en with a fast logic edge, because an edge of hundreds of
nanoseconds briefly takes segment B's sg13_lv devices past their rating as
the driver turns off.

Test conditions
---------------

The testbenches drive rfi_p and rfi_n from two 50 ohm sources in antiphase,
so the input power quoted is the available power of the pair. The outputs
reach a 50 ohm port through 1 nH bond wires and a lumped lattice balun (coils
of Q 11.2, 100 ohm differential to 50 ohm at 892 MHz), and the output power is
measured at that port, so it includes the balun's loss. Each supply comes in
through 1 nH and 0.1 ohm bond wires (two on vddh, one on vddl, four on vss).
en and hp are driven through 1 kohm, and iref from an ideal 100 uA source with
1 Mohm in parallel. Your own balun and bond wires will shift gain and match,
so model them in your own simulation.

Where the figures come from
---------------------------

Every transistor figure here comes from ngspice runs of the extracted core
(Magic's extraction with capacitance only, each group of identical fingers
written as one single-finger device with m copies) with the other blocks as
schematics. Three sources are
used, and each figure says which:

- The sign-off run is ``signoff run signoff/tulip.toml`` as ``.ci/run`` runs
  it, at the five corners with 30 fixed-seed mismatch samples at tt. The
  figures marked as from it come from the clean-clone CI run of commit
  188b39b. Its table is under Results at every corner, and the model's
  figures of the same run are under Model.
- The records are the runs of ``make datasheet-records``, at the typical
  corner (tt, with mos_tt models, 3.3 V and 1.2 V, 27 C) unless a figure
  names the corners. The records now in ``doc/records/`` were run at commit
  be1e4c9, the circuit described here. Each of their CSV files names the
  command, commit, start time, run time and corners in its header.
- The model is the Python package in ``model/``. Its figures come from the
  model bench of the sign-off run, which simulates the blocks at each corner
  and cascades them.

``signoff`` labels its transistor runs "on the schematic" because some blocks
are not drawn. The core in those runs is nevertheless the extracted netlist.

Small-signal performance
------------------------

.. figure:: sheet_gain.png

   S21 (to the balun's 50 ohm port) and S11 (100 ohm differential) from 0.3 to
   3 GHz in both modes. Run sheet_sparam of ``make datasheet-records`` at
   commit be1e4c9, corner tt, extracted core with the other blocks as
   schematics.

At tt the gain peaks near 870 MHz in both modes, at 19.51 dB in HP and
10.28 dB in LP, and falls to 19.24 and 9.99 dB at 920 MHz (records, 10 MHz
steps). S11 stays below -18 dB in both modes at every point of that sweep
from 870 to 920 MHz, and is highest at 870 MHz. Over the five corners the HP
gain is at least 16.83 dB at 868 and 915 MHz (ss_hot, 915 MHz), the worst S11
over 865 to 923 MHz is -11.97 dB (ff_cold, HP) and Rollett K stays at 48.6 or
more from 10 MHz to 10 GHz in both modes, least at ff_cold in HP near
4.73 GHz (results table). At 915 MHz the output network's efficiency is
0.697 (ff corners) to 0.716 (ss corners), and the two drains' fundamentals
differ by +0.077 to +0.092 dB (sign-off run, sparam runs).

Large-signal performance
------------------------

.. figure:: sheet_power.png

   Output power and gain at 915 MHz against available input power in both
   modes, with the 1 dB compression points marked. Run sheet_power of
   ``make datasheet-records`` at commit be1e4c9, a stepped drive of 16 cycles
   a step read over its last 8 cycles, corner tt, extracted core with the
   other blocks as schematics.

.. list-table:: Large-signal figures at 915 MHz, tt (records, sheet_power and backoff runs at commit be1e4c9)
   :header-rows: 1
   :widths: 52 16 16 16

   * - Figure
     - HP
     - LP
     - Unit
   * - Small-signal gain
     - 19.24
     - 9.99
     - dB
   * - Input 1 dB compression point, available power
     - -6.60
     - -1.64
     - dBm
   * - Output 1 dB compression point
     - 11.64
     - 7.35
     - dBm
   * - DC power of both supplies at -42 dBm input
     - 77.1
     - 29.0
     - mW
   * - DC power of both supplies at 1 dBm output
     - 80.0
     - 38.5
     - mW

Over the five corners the HP output 1 dB point lies between 11.03 dBm
(ss_hot) and 11.65 dBm (tt and ff_hot), and the HP gain at 10 dBm output is
at most 0.64 dB (ss_hot) below its small-signal gain (results table, corners'
own supplies). The limiter holds the drain swing, so past the 1 dB point the
output stays flat instead of rising.

Operating range
~~~~~~~~~~~~~~~

The table gives the HP output 1 dB point at each corner with vddh at both
ends of its range and vddl at 1.08 V, and at both band edges with vddh at
3.0 V and vddl at 1.08 V (sign-off run, compress runs of the main sweep,
each figure from settled steps). Every entry meets 10 dBm, and at 915 MHz the
gain at 10 dBm output stays within 0.64 dB (ss_hot, 3.0 V) of the small-signal
gain (0.79 dB at ff_cold and 865 MHz, which no row judges),
so the rows function_supply, p1db_gain_supply and function_band are met.
The least figures are at ff_cold with vddh at 3.0 V, 10.39 dBm at 915 MHz
and 10.09 dBm at 865 MHz, where the limiter holds the least drain swing
(1.19 V 6 dB past the 1 dB point, against 1.28 V at 3.6 V).

.. list-table:: HP output 1 dB point over the operating range, dBm (sign-off run)
   :header-rows: 1

   * - Corner
     - vddh 3.0 V, vddl 1.08 V
     - vddh 3.6 V, vddl 1.08 V
     - 865 MHz, vddh 3.0 V, vddl 1.08 V
     - 923 MHz, vddh 3.0 V, vddl 1.08 V
   * - tt
     - 11.24
     - 11.87
     - 10.99
     - 11.25
   * - ss_cold
     - 11.40
     - 12.05
     - 11.20
     - 11.41
   * - ss_hot
     - 11.03
     - 11.47
     - 11.37
     - 10.92
   * - ff_cold
     - 10.39
     - 11.03
     - 10.09
     - 10.41
   * - ff_hot
     - 10.91
     - 11.56
     - 10.63
     - 10.92

At the corners' own supplies, 6 dB of drive past the 1 dB point gives 11.65
to 12.41 dBm of output, with a drain swing of 1.22 to 1.38 V peak at each
drain (sign-off run, compress runs at 915 MHz).

Drive bound
~~~~~~~~~~~

The limiter (tulip_limit) keeps each cascode's drain swing within what its
drain-source rating allows. A replica of the cascode's source, one sg13_hv
finger on each cascode line stacked in series with 5 uA, follows the lower
of the two lines, so the bound holds in HP, in LP (where segment B's line is
lowered) and across the change between them. A divider of rppd units takes
a share of that replica's voltage for the sense bias, and a second divider
takes 0.29 of it less a fixed 0.19 V for the reference; the fixed term is a
1.9 uA sink mirrored from iref into the divider's 101 kohm. The threshold is
therefore 0.21 of the cascode source plus about 0.53 V of drain swing plus
the followers' offset, flatter in vddh than a pure share, which gives the
low supply its margin. The fixed term spreads with the rppd sheet, about
0.05 V of drain swing at the resistor corners. Each drain is sensed through
an 80 fF over 121 fF MIM divider, and PMOS followers carry its trough and a
reference tap into a comparator of 40 uA a side degenerated by 4 kohm. The
comparator charges an integrator with a lead zero (an rppd to vddl, a
12 by 12 um MIM and a 3.2 kohm zero), whose output rests near vddl without
drive and gates a 160 um PMOS shunt across the pre-driver's outputs. The
shunt clips the outputs' peaks one threshold above the integrator's output,
so a drive step is held in part before the loop moves. The bias currents of
the limiter come from the pre-driver's reference diode, which tracks iref.

At the end of the turnon bench's HP hold the bench prints the drain swing
that the bound holds and the swing that the sg13_hv rating allows (3.6 V
less vddh plus the lowest cascode source at cut-off, read from the replica),
with vddh at 3.0, 3.3 and 3.6 V. The bound's swing rises with vddh and the
rating's falls, so the margin is least at 3.6 V.

.. list-table:: Drain swing held by the bound and allowed by the rating, V peak, HP, 2 dBm drive (sign-off run, turnon runs, extracted core)
   :header-rows: 1

   * - Corner
     - 3.0 V bound / rating
     - 3.3 V bound / rating
     - 3.6 V bound / rating
   * - tt
     - 1.239 / 1.656
     - 1.282 / 1.473
     - 1.363 / 1.293
   * - ss_cold
     - 1.186 / 1.651
     - 1.228 / 1.468
     - 1.313 / 1.287
   * - ss_hot
     - 1.250 / 1.648
     - 1.295 / 1.465
     - 1.371 / 1.286
   * - ff_cold
     - 1.197 / 1.666
     - 1.243 / 1.483
     - 1.320 / 1.301
   * - ff_hot
     - 1.279 / 1.662
     - 1.326 / 1.479
     - 1.406 / 1.299

At 3.6 V and 2 dBm the bound holds more swing than the rating allows at
every corner, by 20 mV at ff_cold to 107 mV at ff_hot. That drive lies
6.6 dB (ss_hot) to 11.4 dB (ff_cold) past the corners' HP input 1 dB points
at 3.6 V, beyond the 6 dB that the compress testbench covers, and within
those 6 dB the cascodes stay below 3.6 V (Device stress).

The bound's settling was measured on the revision before the coupled drain
pair and has not been rerun on this one. There, once it held, the bound
settled a 1 dB drive step within 0.05 dB in 5 to 9 cycles. On the step where
the swing first crossed the threshold it took 11 to 16 cycles, because the
integrator has to leave its rest near vddl. The aim of 8 cycles is not met
and stands in the pending list (bound_settling). The compress testbench
therefore holds each drive 24 cycles and reads it over cycles 17 to 24, and
refuses any figure from a step whose output moved by more than 0.05 dB
between its two last windows. With each drive held 150 cycles instead (Held
sweep, ``make held-sweep`` at commit 627136e, also on the revision before,
ff_hot and ss_cold with vddh at 3.0 and 3.6 V and vddl at 1.08 V), the 1 dB
points lay within 0.07 dB of the sweep's and the gain drops within 0.35 dB,
the largest difference at ff_hot and 3.0 V, where 10 dBm lay past the 1 dB
point.

Drive switched on from zero
^^^^^^^^^^^^^^^^^^^^^^^^^^^

The turnon bench settles the bias with en high, then switches a 915 MHz
drive of 2 dBm available power on from zero within one cycle and holds it
200 cycles, in HP and in LP. The drive is 6 dB past the largest HP input
1 dB point of the five corners at vddh 3.6 V in single-corner runs of this
revision (ss_hot's, -4.55 dBm), rounded up. A third case settles LP with
that drive and raises hp, held 2 us. The table gives each case's peaks over
every device of the netlist and the output's settling to within 0.1 dB
(sign-off run, turnon runs at each corner, vddh 3.6 V, extracted core with
the other blocks as schematics).

.. list-table:: Stress and settling after the drive is switched on, vddh 3.6 V (sign-off run, turnon runs, extracted core)
   :header-rows: 1

   * - Corner
     - sg13_lv peak (V)
     - sg13_hv gate peak (V)
     - sg13_hv drain-source peak, HP / LP / LP to HP (V)
     - Settling, HP / LP / LP to HP (ns)
     - Steady output, HP / LP (dBm)
   * - tt
     - 1.548
     - 3.424
     - 4.150 / 3.426 / 3.566
     - 101.6 / 77.6 / 591
     - 12.75 / 8.81
   * - ss_cold
     - 1.536
     - 2.898
     - 3.759 / 3.134 / 3.430
     - 108.2 / 88.5 / 750
     - 12.78 / 7.46
   * - ss_hot
     - 1.477
     - 2.710
     - 3.577 / 3.151 / 3.477
     - 102.7 / 48.1 / 729
     - 13.04 / 5.34
   * - ff_cold
     - 1.606
     - 4.313
     - 4.866 / 3.770 / 3.581
     - 96.2 / 99.5 / 487
     - 12.01 / 9.22
   * - ff_hot
     - 1.539
     - 3.674
     - 4.323 / 3.547 / 3.659
     - 95.1 / 100.5 / 484
     - 12.57 / 9.00

The sg13_lv peak is within 1.65 V at every corner, 1.606 V at ff_cold. The
sg13_hv gate peak exceeds 3.3 V at tt, ff_cold and ff_hot (row
turnon_hv_gate), and the drain-source peak exceeds 3.6 V in HP at every
corner but ss_hot, by up to 1.27 V at ff_cold (row turnon_hv_drain). In LP
the drain-source peak also exceeds it at ff_cold (3.770 V), and in the
change from LP to HP at ff_hot (3.659 V). The resistive pre-driver's outputs
sit at 0.64 to 0.80 V, below the level at which the limiter's shunt clips at
rest, so nothing clips the first cycles after the switch, before the
integrator has left its rest. Both rows stand in the pending list with six
recorded attempts (Fast drive bound). Until they are met, no way of
switching the drive on is known to keep the ratings with vddh near 3.6 V. A
drive ramped linearly from zero over 64 cycles also exceeds the sg13_hv
drain-source rating on this revision. The output settles within 24.0 to 28.4
ns in the 3.0 and 3.3 V holds at every corner.

The next table is of the revision before the coupled drain pair, with its
coil-loaded pre-driver and 0.1 dBm of drive. There the same bench with the
drive's amplitude ramped linearly from zero over 64 cycles kept every device
within its rating at every corner (``make turnon-ramp`` on commit 40f4ecc,
the bench's own cases with the 3.0 and 3.3 V holds lengthened to 120 cycles,
extracted core with the other blocks as schematics). On this revision a
64-cycle ramp exceeds the sg13_hv drain-source rating. Settling counts from
the start of the ramp. Shorter ramps were run only on a working copy cut to
the HP case: at ff_cold a ramp of 32 cycles still gave a drain-source peak
of 3.686 V and one of 16 cycles 3.842 V.

.. list-table:: Stress and settling with the drive ramped on over 64 cycles, vddh 3.6 V, revision before the coupled drain pair, not rerun (make turnon-ramp on commit 40f4ecc, extracted core)
   :header-rows: 1

   * - Corner
     - sg13_lv peak (V)
     - sg13_hv gate peak (V)
     - sg13_hv drain-source peak, HP / LP / LP to HP (V)
     - Settling, HP / LP / LP to HP (ns)
     - Steady output, HP / LP (dBm)
   * - tt
     - 1.433
     - 2.671
     - 3.537 / 3.253 / 3.438
     - 47.0 / 66.7 / 672
     - 12.19 / 5.58
   * - ss_cold
     - 1.531
     - 2.549
     - 3.452 / 3.124 / 3.406
     - 57.9 / 88.5 / 816
     - 12.64 / 5.66
   * - ss_hot
     - 1.478
     - 2.585
     - 3.401 / 3.189 / 3.376
     - 45.9 / 69.9 / 814
     - 12.42 / 4.82
   * - ff_cold
     - 1.410
     - 2.701
     - 3.567 / 3.211 / 3.434
     - 39.3 / 65.6 / 561
     - 11.54 / 4.91
   * - ff_hot
     - 1.423
     - 2.672
     - 3.418 / 3.210 / 3.427
     - 31.7 / 92.9 / 573
     - 11.31 / 3.94

At ff_cold the margin was 33 mV. On the revision before, the output in the
holds of the sign-off run's turnon runs carried, at ff_hot and ff_cold only,
lines other than the drive's harmonics at up to -63.9 dBc (at ff_hot,
multiples of a third of 915 MHz). The design notes give the reading, which
has not been traced, and the lines were not read on this revision.

Low-power compression point
~~~~~~~~~~~~~~~~~~~~~~~~~~~

In LP mode the output 1 dB compression point is 2.71 to 8.76 dBm over the
five corners (results table), 7.44 dBm at tt, lowest at ss_hot. The
specification asks only for this figure to be reported. In the clean-clone
sign-off run of commit efd080f, the earlier limiter, it was 6.76 dBm at tt.
The limiter's replica now sits on both cascode lines and the lower line sets
the threshold, and in LP segment B's line is lowered to about 0.21 of vddh;
whether that threshold is what holds LP's output has not been run down. If
you need more than about 2.7 dBm at every corner, use HP mode.

DC power and back-off
~~~~~~~~~~~~~~~~~~~~~

.. figure:: sheet_dcpower.png

   DC power of both supplies (solid) and of vddh alone (dotted) against output
   power at 915 MHz in both modes. The squares are the backoff testbench's
   figures at 1 dBm output. Runs sheet_power and backoff of
   ``make datasheet-records`` at commit be1e4c9, corner tt, extracted core
   with the other blocks as schematics.

At 1 dBm output the driver draws 38.5 mW in LP mode against 80.0 mW in HP
mode, a ratio of 0.481 at tt (records, backoff run). Over the five corners
the ratio is 0.473 (ff_cold) to 0.496 (ss_cold) against the specification's
0.6 (results table). The stepped sweep agrees with the backoff testbench at
1 dBm within 0.21 mW in HP and 0.04 mW in LP. Between the two halves of each
step's reading the total DC power moves by at most 0.09 mW in LP and
0.56 mW in HP, except on the HP step at -7 dBm input, next to the 1 dB point,
where it moves by 1.11 mW (drift_mw in ``doc/records/sheet_power.csv``). The HP
quiescent power is 77.10 mW at tt against the specification's 80 mW
(records, startup run).

Supply current
--------------

The supply currents below are read with no drive and the RF ports terminated
in 50 ohm, after the supplies, the reference and the logic have ramped up
together in 2 us. Each figure is the average from 18 to 20 us. In every mode
the power agrees with its average from 16 to 18 us within 1 nW, and in the
run without the reference (below) within 0.31 uW (drift columns of
``doc/records/sheet_idle.csv``). The HP power agrees with the quiescent
power of the startup testbench within 0.1 uW at every corner
(``doc/records/sheet_bias.csv``).

.. list-table:: Supply current in each mode and disabled, every corner (records, sheet_idle run at commit be1e4c9, extracted core with the other blocks as schematics)
   :header-rows: 1
   :widths: 40 9 9 9 9 9 7

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Unit
   * - HP, vddh current
     - 20.46
     - 18.90
     - 19.36
     - 21.29
     - 21.42
     - mA
   * - HP, vddl current
     - 7.989
     - 6.130
     - 6.724
     - 9.375
     - 9.675
     - mA
   * - HP, power of both supplies
     - 77.10
     - 63.32
     - 65.35
     - 89.01
     - 89.88
     - mW
   * - LP, vddh current
     - 5.893
     - 5.431
     - 5.588
     - 6.158
     - 6.202
     - mA
   * - LP, vddl current
     - 7.980
     - 6.122
     - 6.724
     - 9.356
     - 9.667
     - mA
   * - LP, power of both supplies
     - 29.02
     - 22.90
     - 24.02
     - 34.52
     - 35.09
     - mW
   * - Disabled, vddh current
     - 155.2
     - 128.3
     - 126.2
     - 190.9
     - 192.1
     - uA
   * - Disabled, vddl current
     - 739.7
     - 586.6
     - 659.3
     - 829.5
     - 970.8
     - uA
   * - Disabled, power of both supplies
     - 1400.0
     - 1018.3
     - 1090.5
     - 1782.2
     - 1973.0
     - uW
   * - Disabled, part of the vddl current drawn by the reference
     - 733.4
     - 586.0
     - 642.8
     - 827.1
     - 803.6
     - uA
   * - Disabled, part of the power drawn by the reference
     - 881.4
     - 634.0
     - 695.3
     - 1093.5
     - 1062.1
     - uW
   * - Disabled, iref pin voltage
     - 0.419
     - 0.465
     - 0.456
     - 0.385
     - 0.374
     - V

In LP mode the vddh current falls by 13.5 to 15.2 mA. The pre-driver and the
bias mirrors on vddl run in both modes, so the vddl current changes by at most
19 uA with hp (ff_cold).

Disabling the driver does not remove its whole supply current. The resistive
dividers on vddh stay connected, chiefly the two cascode line dividers, whose
taps are lowered but not opened, so the vddh current follows vddh and reaches
192 uA at 3.6 V. The reference keeps flowing as well. Your 100 uA into iref
still feeds the bias block's vddl mirrors and the pre-driver's tail reference.
The pre-driver's off switch grounds its tail gate but does not stop the
current that the tail reference sends into it. The table gives this part as
the difference from a run with the reference current taken back out of the
pin. It lies almost wholly on vddl (0.34 to 0.47 uA on vddh) and is 54 to 64
percent of the disabled power. The rest of the vddl current grows with
temperature, from under 2.5 uA at the cold corners to 167 uA at ff_hot. The
figures leave out the reference current itself, which your source supplies
at the pin voltage in the table (about 37 to 47 uW).

You can save the reference's part by stopping the reference current while en
is low. The device voltages in that state have not been checked, and the
start of the reference with the supplies already up has not been simulated,
so allow at least the settling time under Modes after you restart it.

Device stress
-------------

The compress testbench runs at vddh = 3.6 V at every corner and takes the peak
voltage across every sg13_lv and sg13_hv device of the netlist, logic cells
included, over the HP sweep up to 6 dB past the 1 dB point, an LP sweep up
to 6 dB past LP's own 1 dB point, and the HP drive with en low. These are
stepped drives. A drive switched on from zero is under Drive bound, where
both sg13_hv peaks miss their ratings.

.. list-table:: Peak device voltages at 3.6 V, worst of five corners (results table)
   :header-rows: 1
   :widths: 46 14 14 12 14

   * - Device and voltage
     - Peak (V)
     - Rating (V)
     - Margin (V)
     - Where
   * - sg13_lv, \|Vgs\|, \|Vgd\| or \|Vds\|
     - 1.501
     - 1.65
     - 0.15
     - ss_cold
   * - sg13_hv, \|Vgs\| or \|Vgd\|
     - 2.932
     - 3.3
     - 0.37
     - ff_hot
   * - sg13_hv, \|Vds\|
     - 3.531
     - 3.6
     - 0.07
     - ff_hot

The margins on the LV devices and on the HV drains are small. Drive beyond
6 dB past compression, a supply above 3.6 V or a load far from 100 ohm has not
been simulated and can exceed the ratings.

Balance and second harmonic
---------------------------

.. figure:: sheet_mismatch.png

   Imbalance of the two halves' output currents (half p over half n) and
   second harmonic at the balun's 50 ohm port, each mismatch sample at 868 and
   915 MHz with the drive set for 7 dBm output. The dotted lines on the left
   are the specification's bound on the mean plus and minus three sigma, not
   on single samples. Run mismatch of ``make datasheet-records`` at commit
   be1e4c9 (30 samples, fixed seeds 1 to 30), corner tt, extracted core with
   the other blocks as schematics.

The mismatch run draws every device's mismatch with a fixed seed a sample and
sets the drive for 7 dBm output at each frequency. In the record the samples'
output lies between 6.81 and 6.85 dBm. The imbalance is untrimmed.

.. list-table:: Mismatch samples at tt, 7 dBm output (records, mismatch run at commit be1e4c9)
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - Least
     - Greatest
     - Limit
     - Unit
   * - Imbalance at 868 MHz, per sample
     - -0.003
     - +0.135
     -
     - dB
   * - Imbalance at 915 MHz, per sample
     - +0.038
     - +0.184
     -
     - dB
   * - Imbalance at 915 MHz, mean less and plus three sigma
     - -0.011
     - +0.225
     - -0.3 to +0.3
     - dB
   * - Second harmonic at 868 MHz
     - -44.46
     - -42.56
     - -40
     - dBc
   * - Second harmonic at 915 MHz
     - -43.47
     - -41.68
     - -40
     - dBc

The specification's imbalance row reads the 915 MHz figure, and its mean and
three sigma are signoff's statistic of the run (recorded in the header of
``doc/records/sheet_mismatch.csv``). The imbalance at 915 MHz is positive in
every sample, so the mean plus three sigma is the side nearer the bound.
Every sample meets the -40 dBc limit on the second harmonic, the worst
(sample 8) by 1.68 dB at 915 MHz, and none meets the specification's stretch
goal of -50 dBc.

Results at every corner
-----------------------

The table below holds every row of the specification from the sign-off run,
with its worst value over the five corners (tt, ss_cold, ss_hot, ff_cold,
ff_hot) and the corner where it lies. The mismatch rows come from 30
fixed-seed samples at tt. Stretch rows are printed and gate nothing. ``scripts/results_table.py --rst`` wrote the table
from that run's ``build/signoff/tulip/spec/table.md``, and the last column
gives each figure's view.

.. list-table:: Every row of the specification, worst of five corners (sign-off run of .ci/run)
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Margin
     - Unit
     - Where
     - Least
     - Greatest
     - Status
     - View
   * - High-power small-signal gain, lower of 868 and 915 MHz
     - at least 15
     - 16.83
     - 1.83
     - dB
     - ss_hot mode=1
     - 16.83
     - 21.349
     - met
     - extracted core, other blocks schematic
   * - Input reflection, worst over 865 to 923 MHz, both modes
     - at most -10
     - -11.972
     - 1.972
     - dB
     - ff_cold mode=1
     - -24.383
     - -11.972
     - met
     - extracted core, other blocks schematic
   * - Rollett K, least over 10 MHz to 10 GHz, both modes
     - at least 1
     - 48.576
     - 47.58
     -
     - ff_cold mode=1
     - 48.576
     - 204.71
     - met
     - extracted core, other blocks schematic
   * - High-power gain at 10 dBm output, below small-signal gain
     - at least -1, at most 1
     - 0.64113
     - 0.3589
     - dB
     - ss_hot
     - -0.063468
     - 0.64113
     - met
     - extracted core, other blocks schematic
   * - High-power output 1 dB compression point, typical corner
     - at least 10
     - 11.651
     - 1.651
     - dBm
     - tt
     - 11.651
     - 11.651
     - met
     - extracted core, other blocks schematic
   * - High-power output 1 dB compression point
     - at least 10
     - 11.028
     - 1.028
     - dBm
     - ss_hot
     - 11.028
     - 11.651
     - met
     - extracted core, other blocks schematic
   * - Low-power output 1 dB compression point, reported
     - no limit
     - 7.4404
     -
     - dBm
     - tt mode=0
     - 2.7136
     - 8.7608
     - measured (stretch)
     - extracted core, other blocks schematic
   * - Peak \|Vgs\|, \|Vgd\| or \|Vds\| of any sg13_lv device, drive up to 6 dB past high-power compression, and disabled
     - at most 1.65
     - 1.5007
     - 0.1493
     - V
     - ss_cold vdd=3.6
     - 1.435
     - 1.5007
     - met
     - extracted core, other blocks schematic
   * - Peak \|Vgs\| or \|Vgd\| of any sg13_hv device, drive up to 6 dB past high-power compression, and disabled
     - at most 3.3
     - 2.9319
     - 0.3681
     - V
     - ff_hot vdd=3.6
     - 2.5557
     - 2.9319
     - met
     - extracted core, other blocks schematic
   * - Peak \|Vds\| of any sg13_hv device, drive up to 6 dB past high-power compression, and disabled
     - at most 3.6
     - 3.5311
     - 0.0689
     - V
     - ff_hot vdd=3.6
     - 3.3972
     - 3.5311
     - met
     - extracted core, other blocks schematic
   * - Low-power over high-power total DC power, each at 1 dBm output
     - at most 0.6
     - 0.49571
     - 0.1043
     -
     - ss_cold
     - 0.47271
     - 0.49571
     - met
     - extracted core, other blocks schematic
   * - High-power quiescent power, both supplies
     - at most 80
     - 77.095
     - 2.905
     - mW
     - tt
     - 77.095
     - 77.095
     - met
     - extracted core, other blocks schematic
   * - Bias settled within 2 percent after the supply ramp
     - at most 10
     - 1.0359
     - 8.964
     - us
     - ss_cold
     - 0.75251
     - 1.0359
     - met
     - extracted core, other blocks schematic
   * - Amplitude imbalance of the two halves' output currents, untrimmed, mean plus and minus three sigma
     - at least -0.3, at most 0.3
     - 0.22457
     - 0.07543
     - dB
     - tt, 3sigma of 30 samples
     - -0.01113
     - 0.22457
     - met
     - extracted core, other blocks schematic
   * - Second harmonic at the balun 50 ohm port, every sample
     - at most -40
     - -41.683
     - 1.683
     - dBc
     - tt sample 8
     - -43.47
     - -41.683
     - met
     - extracted core, other blocks schematic
   * - Second harmonic at the balun 50 ohm port, every sample
     - at most -50
     - -41.683
     - -8.317
     - dBc
     - tt sample 8
     - -43.47
     - -41.683
     - missed (stretch)
     - extracted core, other blocks schematic
   * - Model small-signal gain less transistor gain, larger error of 868 and 915 MHz
     - at least -0.5, at most 0.5
     - 0.051031
     - 0.449
     - dB
     - ss_hot
     - -0.024132
     - 0.051031
     - met
     - model against the extracted core, other blocks schematic
   * - Model two-tone IM3 at 4 dBm per tone, high-power mode
     - at most -30
     - -34.566
     - 4.566
     - dBc
     - ss_hot
     - -53.192
     - -34.566
     - met (stretch)
     - model
   * - Failed checks of the control logic bench and reset test
     - at most 0
     - 0
     - 0
     -
     - tt
     - 0
     - 0
     - met
     - RTL in Icarus
   * - Worst setup slack of the routed control logic
     - at least 0
     - 7.08
     - 7.08
     - ns
     - tt
     - 7.08
     - 7.08
     - met
     - routed layout of the stock flow
   * - Worst hold slack of the routed control logic
     - at least 0
     - 0.25361
     - 0.2536
     - ns
     - tt
     - 0.25361
     - 0.25361
     - met
     - routed layout of the stock flow
   * - Routing violations of the control logic
     - at most 0
     - 0
     - 0
     -
     - tt
     - 0
     - 0
     - met
     - routed layout of the stock flow
   * - Simulated extracted core's HP gain less the per-finger extraction's
     - at least -0.1, at most 0.1
     - 2.5876e-05
     - 0.09997
     - dB
     - ss_hot
     - -8.0998e-11
     - 2.5876e-05
     - met
     - extracted core, merged against per finger, other blocks schematic
   * - Peak \|Vgs\|, \|Vgd\| or \|Vds\| of any sg13_lv device, drive switched on from zero 6 dB past high-power compression in each mode, and LP to HP with that drive
     - at most 1.65
     - 1.6056
     - 0.0444
     - V
     - ff_cold vdd=3.6
     - 1.4774
     - 1.6056
     - met
     - extracted core, other blocks schematic
   * - Peak \|Vgs\| or \|Vgd\| of any sg13_hv device, drive switched on from zero 6 dB past high-power compression in each mode, and LP to HP with that drive
     - at most 3.3
     - 4.3134
     - -1.013
     - V
     - ff_cold vdd=3.6
     - 2.7105
     - 4.3134
     - missed
     - extracted core, other blocks schematic
   * - Peak \|Vds\| of any sg13_hv device, drive switched on from zero 6 dB past high-power compression in each mode, and LP to HP with that drive
     - at most 3.6
     - 4.866
     - -1.266
     - V
     - ff_cold vdd=3.6
     - 3.5765
     - 4.866
     - missed
     - extracted core, other blocks schematic
   * - High-power output 1 dB compression point, vddh at 3.0 and 3.6 V with vddl at 1.08 V
     - at least 10
     - 10.391
     - 0.391
     - dBm
     - ff_cold stressjob=0 vdd=3.0 vddl=1.08
     - 10.391
     - 12.049
     - met
     - extracted core, other blocks schematic
   * - High-power gain at 10 dBm output below small-signal gain, vddh at 3.0 and 3.6 V with vddl at 1.08 V
     - at least -1, at most 1
     - 0.64113
     - 0.3589
     - dB
     - ss_hot stressjob=0 vdd=3.0 vddl=1.08
     - 0.010829
     - 0.64113
     - met
     - extracted core, other blocks schematic
   * - High-power output 1 dB compression point at the band edges, 865 and 923 MHz, vddh at 3.0 V and vddl at 1.08 V
     - at least 10
     - 10.085
     - 0.085
     - dBm
     - ff_cold freq=865000000.0 stressjob=0 vdd=3.0 vddl=1.08
     - 10.085
     - 11.414
     - met
     - extracted core, other blocks schematic

The control logic rows come from its own benches. Its testbench runs the RTL
in Icarus over every input pattern and a reset test from unknown inputs, and
its flow routes tulip_ctrl through the stock OpenROAD flow and times it at
the kit's slow and fast corners with a 5 percent derate.

Model
-----

The model describes the driver by its blocks' equations. The input network,
the output network with the bond wires and the balun, the pre-driver and the
output stage are each simulated at the corner as S-parameters between
differential ports, and cascaded into the small-signal gain. The pre-driver
and the output stage also carry complex transfer curves (AM-AM and AM-PM at
915 MHz) that set the compression and the two-tone IM3. The
imbalance is each block's mismatch spread, weighted by how much of an input
imbalance the following blocks pass on. The model bench simulates the whole
circuit's gain as well, and the specification holds the model's gain within
0.5 dB of it at every corner.

.. list-table:: Model figures at every corner (sign-off run, model bench; transistor gains from the same bench, extracted core with the other blocks as schematics)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Unit
   * - Model gain less transistor gain, larger error of 868 and 915 MHz
     - +0.0339
     - +0.0504
     - +0.0510
     - -0.0241
     - -0.0241
     - dB
   * - Transistor gain, HP, 868 MHz
     - 19.51
     - 19.31
     - 17.29
     - 21.35
     - 19.59
     - dB
   * - Model gain, HP, 868 MHz
     - 19.51
     - 19.33
     - 17.31
     - 21.32
     - 19.57
     - dB
   * - Transistor gain, HP, 915 MHz
     - 19.29
     - 18.85
     - 16.83
     - 21.46
     - 19.70
     - dB
   * - Model gain, HP, 915 MHz
     - 19.32
     - 18.90
     - 16.88
     - 21.47
     - 19.72
     - dB
   * - Model gain, LP, 915 MHz
     - 10.07
     - 9.83
     - 7.72
     - 12.23
     - 10.39
     - dB
   * - Model output 1 dB compression point, HP
     - 11.76
     - 11.56
     - 11.32
     - 11.00
     - 11.88
     - dBm
   * - Model output at the curves' top drive (2.5 V), HP
     - 12.57
     - 12.21
     - 12.66
     - 12.09
     - 12.16
     - dBm
   * - Model output 1 dB compression point, LP
     - 7.43
     - 5.51
     - 2.96
     - 8.69
     - 8.26
     - dBm
   * - Model output at the curves' top drive (2.5 V), LP
     - 9.08
     - 7.68
     - 5.71
     - 9.39
     - 9.39
     - dBm
   * - Model two-tone IM3, HP, 4 dBm a tone
     - -53.19
     - -44.80
     - -34.57
     - -48.58
     - -45.42
     - dBc
   * - Model imbalance, mean and three sigma, 915 MHz
     - -0.228
     - -0.225
     - -0.231
     - -0.237
     - -0.213
     - dB
   * - Model imbalance, sigma, 915 MHz
     - 0.071
     - 0.072
     - 0.070
     - 0.075
     - 0.065
     - dB

The model's HP 1 dB point lies between 0.08 dB below and 0.29 dB above the
compress testbench's at the corners of the sign-off run (testbench: 11.65,
11.40, 11.03, 11.08 and 11.65 dBm), and its LP 1 dB point between 0.09 dB
below and 0.25 dB above the testbench's. The model's curves come from one
stepped sweep of 12 cycles a step and the compress testbench reads 24-cycle
steps over cycles 17 to 24. With the limiter acting inside the curves the
two differ more than before, and the difference has not been traced
further. Its imbalance is a
small-signal figure with a sigma of 0.065 to 0.075 dB. At tt its sigma of
0.071 dB lies above the spread of the sign-off run's 30 mismatch samples at
7 dBm (a sigma of about 0.039 dB).
The model leaves out the phase imbalance and the drive level.
The curves end at 2.5 V of differential drive on the pre-driver's gates, so
the output at that drive is the highest that the model reaches, not a true
saturated power.

``make model-records`` runs the model at tt for the records that are too long
for the sign-off run (AM-AM and AM-PM curves at 865, 892, 915 and 923 MHz,
IM3 against tone power and 1000 imbalance draws). It writes
``doc/model_records.rst`` and its CSV files in ``doc/records/``.

Coils
-----

Every coil is modelled with a Q of 11.2 at 892 MHz and placed outside the
drawn core. The areas are estimates, scaled linearly with inductance from the
7 nH coil of Q 11.2 at 892 MHz that takes 0.21 mm2 in "Multiband CMOS Power
Amplifier with Integrated High-Q Compact Inductor for LoRa Application"
(abstract). No coil is drawn, so treat them as a budget.

.. list-table:: Coils of the macro (estimated areas)
   :header-rows: 1

   * - Coil
     - Block
     - Inductance (nH)
     - Coupling
     - Q at 892 MHz
     - Count
     - Area each, estimate (mm2)
   * - Input shunt coils
     - tulip_imatch
     - 14.6
     - none
     - 11.2
     - 2
     - 0.44
   * - Drain coil pair, centre-tapped
     - tulip_omatch
     - 3 a half, 5.4 a side differential, 10.8 end to end
     - 0.8
     - 11.2 in the differential mode
     - 1
     - 0.32
   * - Second-harmonic trap
     - tulip_omatch
     - 1.33
     - none
     - 11.2
     - 1
     - 0.040

The pair's area is scaled from its 10.8 nH end to end, as one spiral. The
four coils hold about 1.24 mm2 by this estimate, against 0.063 mm2 for the
drawn core. The pre-driver has no coil.

Known limits
------------

- The drive bound holds the drain swing, not the drive. Its threshold is
  0.21 of the cascode line's source voltage plus a fixed term, so the 1 dB
  point has its least margin at the fast corners with vddh at 3.0 V and
  the cascodes have theirs at 3.6 V (Operating range and Device stress).
- The bound settled a 1 dB drive step in 11 to 16 cycles where the swing
  first crossed its threshold, against an aim of 8, on the revision before
  the coupled drain pair. A drive of 2 dBm switched on from zero puts up to
  4.866 V across a cascode and 4.313 V from its drain to its gate at
  ff_cold and 3.6 V before the bound acts (sign-off run, Drive bound). The
  settling aim and both turn-on rows stand in the pending list.
- The design aims of a 10.5 dBm 1 dB point and at most 3.45 V across any
  sg13_hv device at 3.6 V are missed. The 1 dB point is 10.39 dBm at
  ff_cold with vddh 3.0 V (10.09 dBm at 865 MHz), and the cascodes carry
  3.45 to 3.53 V at 3.6 V at every corner but ss_cold (sign-off run).
- The segment currents follow the corners. In the records' startup runs
  segment A draws 5.20 to 5.91 mA and segment B 13.32 to 15.06 mA (both
  halves), against design shares of 5.6 and 14.4 mA, which is -7.5 to +5.5
  percent. The quiescent power reaches 89.0 mW at ff_cold and 89.9 mW at
  ff_hot (records, startup run). The specification holds the 80 mW at tt
  only.
- The second harmonic misses the specification's stretch goal of -50 dBc
  and has little margin to its -40 dBc limit. Every sample meets -40 dBc,
  but the worst is -41.68 dBc at 915 MHz (records, mismatch run, sample 8).
- The imbalance uses most of its budget. Its mean plus three sigma is
  +0.225 dB against the 0.3 dB bound (records, mismatch run). The reading of
  each half's current was checked against the cascodes' channel currents,
  and at 915 MHz and tt the two readings of a planted 2 percent offset differ
  by 0.011 dB, just outside the 0.01 dB that the check allows (see the
  imbalance reading check).
- Lowering hp or raising en with the drive applied takes an sg13_lv device
  past its rating at vddh 3.6 V. Noise and harmonics above the second have
  not been simulated.
- The balun, the bond wires and the coils are lumped models. The core's
  extraction carries capacitance only, so wiring inductance and resistance
  inside the core are not included.
- Disabled, the driver still draws 1.02 to 1.97 mW (Supply current). The
  cascode line dividers must stay on to protect the devices, but the
  reference's part could be removed by gating the pre-driver's feed mirror,
  which this revision does not do.
