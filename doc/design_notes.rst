Design notes
============

Each entry is a failure met while designing, with its cause and its fix.

Replica diodes copied the wrong current density
-----------------------------------------------

The first bias split drew 31 mA from vddh against the 17 mA intended. The
replica diodes were single fingers 1.4 to 3.2 um wide beside output devices
with 11 um fingers, and the LV model's narrow-width shift made the wide
fingers carry about 1.5 times the current density of the narrow ones at the
same gate voltage. Every device that mirrors iref (replicas, dumps, output
stage and pre-driver) now uses 1.7 um fingers at l = 0.18 um, and the split is
set by finger counts. The remaining 1.28 times ratio between an output finger
and a replica finger is the drain voltage (0.48 V in the replica against
0.98 V under the cascode), and the output finger counts carry it.

Core ports left the replica lines unconnected
---------------------------------------------

The first netlist named the replica gate lines vga and vgb inside tulip_core
but listed ia and ib as its ports, so the bias split saw two open branches
and iref rose to 2.7 V. The ports are now the lines themselves.

Second-harmonic trap made the drains unstable near 3 GHz
---------------------------------------------------------

With the 2f0 trap in place, sparam in high power showed a magnitude of S22 of
1.4 near 3 GHz and a negative Rollett K. Above its resonance the trap presents
an inductive common-mode load to the drains, which the cascoded stage turns
into a negative resistance. A 120 ohm rppd across the trap coil damps it. A
series RC snubber on the trap node also damped it, but shifted the trap and
cost 6 dB of second-harmonic rejection, so it was not kept.

Second harmonic at the 868 MHz band
-----------------------------------

The first trap (5 pF MIMs, 0.76 nH) left the second harmonic at -40.5 dBc at
868 MHz and -41.5 dBc at 915 MHz at 7 dBm with mismatch off, and 6 of 30
mismatch samples above -40 dBc. Its reactance changes by about 1 ohm across
1.73 to 1.85 GHz, against a series loss of 0.4 ohm. The trap now uses 10 pF
MIMs and a 0.4 nH coil, which halves both the slope and the loss, at the cost
of about 1 dB of gain because the drain coils shrink to 2.26 nH.

Pre-driver does not limit the drain swing by its bias current
-------------------------------------------------------------

The plan limits the drain swing to about 1.3 V by the pre-driver's cutoff,
its bias current times its load (0.39 V at 2.6 mA and 150 ohm). In
simulation the pre-driver's output reached 0.14 to 1.21 V at the top of the
compress sweep, because under large drive its average current rises and its
drain's DC level falls, so the cutoff side of the swing grows with the drive.
The drains then swung 1.5 V peak at 3.3 V, and the cascodes saw 3.94 V at
3.6 V. Lowering the load to 115 ohm cost 1 dB of gain and left the swing
unchanged.

A diode clamp on the pre-driver loads was tried against this, an LV device
from vddl to each pre-driver drain. Simulated at tt with mos_tt models and the
main sweep only, a 20 um clamp held the cascodes to 3.45 V at 3.6 V, but the
gain already fell 0.78 dB at 10 dBm and the 1 dB point dropped to 11.0 dBm.
An 8 um clamp kept the 1 dB point at 12.2 dBm at 3.3 V but let the cascodes
reach 3.73 V. The clamp conducts from the DC point on, so it compresses
softly, and it was not kept.

The fix kept is a pair of diode-connected LV devices (10 um) across the two
pre-driver drains. They carry nothing at the DC point and clamp the
differential swing near 0.6 V. At tt the 1 dB point became 12.2 dBm with a
gain drop of 0.29 dB at 10 dBm, and at 3.6 V the peaks fell to 1.57 V (LV),
2.63 V (HV gate) and 3.50 V (HV drain). The LP 1 dB point fell to 1.3 dBm,
because LP needs the same pre-driver swing for 1 dBm as HP needs for 11 dBm,
but the LP ratio at 1 dBm stayed at 0.57.

Compression at ss_hot came from the cascodes
---------------------------------------------

The first full run gave a 1 dB point of 8.75 dBm and a gain drop of 1.59 dB at
ss_hot. At the current peaks the cascodes (800 um a half) needed about 1.55 V
of gate drive, which pulled the LV drains down to 0.39 V and into triode. The
cascodes are now 1600 um a half (480 um in segment A, 1120 um in segment B),
which gave 10.3 dBm and 0.91 dB at ss_hot in a single-corner run. The drain
coils stayed at 2.26 nH, since the gains at 868 and 915 MHz still matched.

Low-power ratio above 0.6 at the typical corner
-----------------------------------------------

After the second-harmonic trap change the backoff bench gave 0.61 at tt.
Segment B was raised from 5.9 to 7.0 mA a half, which adds HP quiescent
power (71 mW at tt against 80 mW allowed) and leaves the LP power as it was,
so the ratio became 0.56. In single-corner runs at that point, ss_cold (0.75)
and ss_hot (0.63) were still above 0.6, because segment A works near its own compression at 1 dBm there.

Off segment B overstressed in low power
----------------------------------------

With vcas at 0.65 of vddh in every mode, the LP drive sweep at 3.6 V put
1.96 V across segment B's LV gate and drain at tt. Its gate rests at 0 V and
swings with the pre-driver, while its cascode node sits near vcas less a
subthreshold threshold. tulip_cbias now lowers vcas to 0.5 of vddh whenever
segment B is off (LP and disabled), by shorting the lowest 6 of its 20 units.
A first step to 0.53 of vddh (5 units) still gave 1.69 V at ss_cold and
1.66 V at ff_hot in the whole run. At 0.5 of vddh the CI run gave at most
1.59 V on any LV device, while the cascodes in LP stayed below 3.2 V. The LP 1 dB point fell by about 1 dB at those corners,
and at ss_hot LP mode now saturates at about 0.8 dBm, so the backoff bench
finds no drive for 1 dBm there and lp_ratio is not measured at that corner.

Pre-driver overstressed when disabled
-------------------------------------

Disabled under drive, the pre-driver's gates were pulled to 0 V by their bias
switch while the drains sat at vddl, so the input swing put 1.66 V across
gate and drain. The pre-driver is now switched off at its sources, by a
switch under each degeneration resistor, and its replica stays biased. The
disabled run then peaks at 1.36 V on any LV device at 3.6 V.

Imbalance from the ground bond wires
------------------------------------

With mismatch off, the halves' currents at 7 dBm differed by -0.42 dB at
868 MHz and -0.15 dB at 915 MHz, and the whole mismatch run gave -0.46 dB at
three sigma against 0.3 dB. The two gates of the pre-driver already differed,
with common mode 29 to 31 dB below the differential signal. With ideal ground
wires in a scratch copy of the fixture the imbalance fell to 0.01 dB, so the
cause is the chip ground's bounce on its four bond wires, which the input
networks saw against the board-referenced sources. For common mode the input
L-sections resonate at f0 like they do for the differential signal, so they
raised that bounce at the gates. The MIM on the coils' common return is now
3 pF, which puts the common-mode series resonance at f0 and ties the gates to
the chip's ground. Mismatch off, the imbalance became -0.09 dB at 868 MHz and
+0.09 dB at 915 MHz. A 10 nH common-mode coil under the pre-driver's sources
was tried first and made the common mode 3 dB worse.

Imbalance still at the limit
----------------------------

With the input fixed, the mismatch run gave a mean of +0.07 dB and a sigma of
0.076 dB, which is 0.300 dB at three sigma. Runs with mismatch switched off
block by block put 0.067 dB of the sigma in the pre-driver pair (37 um2 a
side), 0.031 dB in the swing clamp and 0.034 dB in everything else. A pair of
l = 0.36 um (50 um2 a side) cut the sigma to 0.060 dB, but it moved the input
network's common-mode tuning, so the mean rose to +0.16 dB and the figure got
worse (0.35 dB), and it cost 1.7 dB of gain. It was not kept. The pair's area
and the input's common-mode tuning have to be set together.

Bias mirrors lost current at low drain voltage
----------------------------------------------

The first PMOS-mirror bias split fed segment A's replica 54.8 uA at ss_cold
against 62.5 uA intended, because the feed mirror's drain sat at 0.21 V under
its HV cascode while the reference diode sat at 0.47 V, and the 1 um devices
lost current to that difference. Longer devices alone recovered half of it.
Every NMOS mirror device is now a self-cascode pair (l = 1 um over l = 4 um)
and the HV cascode above the feed mirror is five times wider, which holds the
feeds within -4.5 and +3 percent of their share at the five corners
(operating points of the schematic, not a bench).

A tail current from the gate-voltage step did not track
-------------------------------------------------------

The first drive bound took its tail current from the gate-voltage step of an
output finger between bias density and six times that density, turned into a
current by an rppd. The step grows only 6 percent from tt to ss_hot, while
the stage needed about 40 percent more swing there, and the rppd's corner and
the transconductor's body effect took away part of even that. In 2 dB-step
sweeps of a working copy the 1 dB point was 9.1 dBm at tt and 5.5 dBm at
ss_hot. The tail is now a PTAT current from two weak-inversion devices at 1 to
8 density, which holds the bound within about 0.5 dB from -40 to 85 C at each
process corner.

Resistive pre-driver loads ran out of swing at 1.08 V
-----------------------------------------------------

With 150 ohm rppd loads the tail current that the slow corners need drops the
pair's drains to about 0.6 V at 1.08 V, and the pair went into triode before
its tail limit. Raising the tail current at ss_hot moved the 1 dB point only
from 8.7 to 11.5 dBm while tt rose to 13.6 dBm. Each load is now a 300 ohm
rppd with a 20 nH coil across it, which carries the DC current and tunes out
the output stage's input capacitance. The rppd still sets the gain and the
limit at f0.

Large drive collapsed the stage at ff_cold
-------------------------------------------

At ff_cold and 3.6 V the stage ran normally up to about 17 dBm and then
collapsed within a few tens of cycles, with vddl inside the chip swinging from
-0.5 to 3.1 V and the ground by 0.8 V. The two 80 um vddl MIMs (19 pF)
resonate with the vddl and vss bond wires near 1 GHz, and the stage's supply
current pumped that resonance. One of the two MIMs now returns through a 7
ohm rppd, which damps it, and the same drive then settles.

Degeneration and neutralisation traded gain for sharpness
---------------------------------------------------------

With 150 ohm between the pair's sources the gain fell below 15 dB at ss_hot
(14.2 dB). The degeneration is now 75 ohm. Cross-coupled 7 um MIMs from each
drain to the opposite gate were tried against the pair's feedback capacitance,
and they softened the compression and cost 0.8 dB of gain, so they were not
kept.

Extracted core ten times slower than its schematic
--------------------------------------------------

Magic writes every finger of the core as a device of its own (944 MOS
fingers). A 2 dB-step sweep at tt took 5 min 16 s on that netlist against 32 s
on the schematic, and the per-finger devices carry about a third more gate
capacitance than the kit's multi-finger model, which cost 0.9 dB of gain.
scripts/merge_fingers.py writes the fingers back as multi-finger devices with
their junction areas summed net by net and every extracted capacitor kept,
and the benches simulate that netlist. It takes 32 s and gives 0.3 dB more
gain than the schematic with its estimated wire loads.

Cascode lines at 0.65 of vddh capped the drain swing
----------------------------------------------------

At 3.6 V the cascode's source at cut-off sits at vcas less a raised HV
threshold, 1.24 V at ss_cold, which caps the drain swing there. The cascode
lines are now one HV threshold (a cascode finger at cut-off density) above a
tap near 0.4 of vddh, so the off half's LV drain rises to about the tap
voltage at every corner and the cascode can take about 1.5 V of drain swing
at 3.6 V.

LP over HP power above 0.6 at the slow corners
----------------------------------------------

With segment B at 6.0 mA a half the backoff bench gave 0.614 at ss_cold and
0.617 at ss_hot (schematic). Segment B is now 7.2 mA a half, which raised the
HP power and gave 0.564 at ss_hot, with 70.9 mW of quiescent power at tt.

Layout failures met while drawing the core
------------------------------------------

- rppd was not recognised as a device, because Magic writes no EXTBlock
  layer. It is drawn as a mask hint on the rppd cell, in microns (internal
  units gave a wrong box).
- Metal1 spacing (M1.b) between the LV gate pads of the kit device, 0.13 um
  apart. They are merged into one strap.
- Metal2 minimum area (M2.d) of single HV gate pads. They are joined by a
  Metal2 strap.
- Wide Metal4 spacing (M4.f) between the vss sheet and a cascode line. The
  line moved to 0.6 um.
- TopVia1 enclosure (TV1.d) of 0.42 um. The pads were widened.
- Substrate-tie distance (LU.b) at the off switches, more than 20 um from a
  tie. A local tie was added.
- LVS refused the estimated wire loads as ideal elements. They were removed
  from the core's schematic when the benches moved to the extracted core.
- Saving a .mag under a path renamed the cell, and extraction found no
  tulip_core. No .mag is saved.
- The planted layout fault first shorted dp to the substrate, because the
  longer row ran into the side devices. The side devices now follow the
  longest row.

Drive bound still spread over process and supply
------------------------------------------------

With the PTAT tail alone, the compress runs on the extracted core put the
1 dB point at 9.0 dBm at ss_cold and 14.5 dBm at ff_hot, because the bound
compresses softly (the output 6 dB past the 1 dB point is about 2.3 dB above
it) and the stage's own strength differs by about 3 dB between ss at 3.0 V
and ff at 3.6 V. Raising the tail met the function rows and put 4.0 V across
the cascodes at ff and 3.6 V. The tail reference now loses a share to a
device whose gate sits at 0.11 of vddh, which takes little at ss and 3.0 V
and about half at ff and 3.6 V. A first setting at 0.12 of vddh took too
much at ff_cold (8.9 dBm). At 0.11 of vddh every compress row was met at the
five corners, with the 1 dB point between 10.7 and 12.9 dBm. The cascode tap
was lowered from 0.41 to 0.37 of vddh at the same time, because the off
half's LV drain rises about 0.2 V above the tap and reached 1.77 V.

Pre-driver loads carried the ground bounce as common mode
---------------------------------------------------------

The first mismatch run on the extracted core gave -0.82 dB of imbalance at
three sigma and a second harmonic of -39.3 dBc in one sample, against -45.4
dBc in the first cut. With nominal models the halves differed by -1.0 dB at
868 MHz, and the pre-driver's outputs carried common mode 22 dB below the
signal. The common-mode trap returns the balun's common-mode current to the
chip ground, whose bond wires bounce, and vddl does not follow that bounce
through its own bond wire. Returned to vddl, the coil-shunted loads passed
it to the output gates. With the vddl bond wire made ideal in a scratch copy
the imbalance fell to +0.07 dB. More vddl decoupling (97 pF) moved the
supply resonance below f0 but let the stage oscillate after about 70 cycles,
so it was not kept. The loads now return to a node of their own, 40 ohm
from vddl and decoupled to vss, which gave -0.13 dB at 868 MHz and -0.10 dB
at 915 MHz with nominal models and a second harmonic of -49.3 and -44.4 dBc
(scratch runs at tt, fixed drive near 7 dBm).

Off segment overstressed at the slow, cold crossing
---------------------------------------------------

The crossing run at ss, -40 C, 3.6 V and vddl at 1.32 V put 1.657 V across
the gate and drain of segment B's LV device in the LP sweep. With vddl high
the pre-driver swings further, the off segment's gate trough goes lower, and
its drain rests about 0.2 V above the off tap. The off tap moved from 0.25 to
0.21 of vddh, and the rerun of the crossings gave 1.533 V there, with every
row met at the crossings but the quiescent power at ff, 85 C and 3.6 V with
wcs passives (80.6 mW), which the specification holds at tt alone. The case
stays in the crossing runs (doc/crossings.rst) rather than in CI.

Model curves taken with each block alone
----------------------------------------

The model's first transfer curves drove each block alone: the pre-driver into
a resistor and capacitor standing for the core's input, and the core from a
pure sine. With them the model put the high-power 1 dB point at tt 1.1 dB
above the transistors. The core's gain depends on the harmonics that the
pre-driver leaves on its gates, which a pure sine does not carry. Both curves
now come from one transient of the pre-driver and the core in series, loaded
by the output network and the balun, and the model's 1 dB point at tt is
12.62 dBm against 12.61 dBm from the compress bench.

Control logic core too narrow for the power straps
--------------------------------------------------

The first floorplan of tulip_ctrl gave the decoder a core sized to its few
cells, and the stock flow stopped in the power grid (PDN-0185) because the
platform's TopMetal straps need a core at least 54 um wide. The core is now
60 by 56.7 um, so the decoder and its port buffers fill about 2 percent of
it.

Reference current kept running while disabled
---------------------------------------------

With en low the driver still draws 0.58 to 1.08 mW over the corners
(datasheet record sheet_idle). On vddh the cascode line dividers, which hold
the cascode gates at the off tap to protect the devices, take about 140 uA
and cannot be removed. On vddl most of the current is the reference: the
pre-driver's off switch grounds the tail gate, but the mirror that feeds that
gate keeps running into the switch (about 143 uA of 212 uA at tt, from an
operating-point probe that was not kept). It was not changed in this
revision. Gating the pre-driver's feed mirror with on, as the segments'
mirrors are gated, would remove it. The datasheet gives the reference's share
of the disabled power.

Merged core simulated stronger than drawn
-----------------------------------------

The benches simulated the extracted core with each half's fingers merged into
one device with the summed width and ng up to 192. The kit's MOS wrappers
scale instance parameters with ng (the sg13_lv outer fringe capacitance is
divided by ng, the sg13_hv gate and body resistances grow with it), so the
merged core had less gate capacitance and more cascode gate resistance than
its fingers in parallel, and its HP gain was 0.5 to 0.85 dB above the
per-finger extraction. scripts/merge_fingers.py now writes each group of
identical fingers as one single-finger device with m copies. The view bench
compares the two views on the band S-parameters: the gain differs by
0.0006 dB at tt and 0.0004 dB at ss_hot, and the old merge, applied as the
planted fault merge_ng, differs by 0.815 and 0.780 dB.

Resistive pre-driver short of swing at vddl 1.08 V
--------------------------------------------------

With the pre-driver's coils removed and rppd loads with PMOS current sources
beside them, the 1 dB point at ss_hot stayed between 7.3 and 9.2 dBm in three
attempts. A resistively loaded pair on vddl cannot lift its drain above vddl,
so at 1.08 V it swings about 0.4 V peak, and the core needs 0.35 V at its
gates for 10 dBm at ss_hot. The signed-off pre-driver with its coils stays in
place until the pre-driver gets more swing or the core more gain. The
attempts, their figures and the analysis are recorded in "Resistive
pre-driver and drain-swing bound" under doc/attempts.

Drain-swing limiter overshot the cascode rating
-----------------------------------------------

A limiter that reads each drain's trough against a replica of the cascode's
source at cut-off and lowers the pre-driver's tail held the drain swing near
1.3 V at 3.6 V in steady state, but it reacted one or two drive steps late in
the compress sweep, and the overshoot put 3.68 to 4.08 V across the cascodes.
A faster loop oscillated, because the pre-driver's tail has to fall by about a
third before its window-limited swing moves. The limiter now shunts the
pre-driver's outputs with a PMOS instead, which acts on the swing at once.
In single-corner runs of that version the cascodes peaked at 3.33 to 3.45 V
at 3.6 V, and the vddh trim of the tail was removed.

Limiter threshold followed vddh the wrong way
---------------------------------------------

The limiter's threshold is a share of the cascode line's source voltage,
which rises with vddh, while the swing that the cascodes can take falls with
vddh. A threshold that held 3.45 V across the cascodes at 3.6 V left the 1 dB
point at 9.42 dBm at ff_hot with vddh at 3.0 V and vddl at 1.08 V. It was
raised by 8 percent, which gave 10.00 dBm there and 3.53 V across the
cascodes at ff_cold and 3.6 V in single-corner runs. Both ends now sit close
to their limits, and a threshold with a term that falls with vddh would
widen them.

Output network retune overstressed the cascodes with the fitted trim
--------------------------------------------------------------------

Smaller DC-block MIMs (52 um) and 1.9 nH drain coils centre the drain tanks on
the band with the extracted capacitance, and raised the 1 dB point at ss_hot
from 10.39 to 11.29 dBm with the signed-off pre-driver. The vddh trim of the
drive bound was fitted to the old tuning, so the stronger stage put 3.83 V
across the cascodes at ff_hot and 3.68 V at tt and 3.6 V. The retune went in
together with the limiter, which holds the swing whatever the tuning.

Compress rows at the supply ends refused by the sign-off
--------------------------------------------------------

The operating-range rows set a deck parameter, stressjob, that removes the LP
and disabled sweeps from their jobs at 3.6 V. The first deck used it only
inside another parameter's expression, and the sign-off refused the rows
because the deck never named {stressjob} itself. It is now handed to the
control block as a parameter of its own.

Limiter slower than a compress step
-----------------------------------

The limiter's comparator slewed a 1 pF node with 20 uA and had to travel 0.3
to 0.45 V before the shunt held, so the output settled 18 to 72 cycles after
a 1 dB drive step, while the sweep read cycles 9 to 16. The sweep read the
overshoot, and with each drive held the 1 dB point at ff_hot with vddh 3.0 V
and vddl 1.08 V was 9.29 dBm against 10.00 dBm swept. The compress testbench
now refuses a figure from a step whose output changed by more than 0.05 dB
between its last two windows, and the limiter was redesigned (the notes
below).

Fast proportional limiter with a soft knee
------------------------------------------

A faster comparator into a resistor, with its output held near the shunt's
threshold by a replica diode, settled a 1 dB step in about 12 cycles. Its
gain from the trough to the shunt's gate was only about 5, so the shunt
started clipping more than 1 dB before the threshold, and the 1 dB point at
ff_hot with vddh 3.0 V fell below 9 dBm (single-corner step runs of the
working copy). The comparator now drives an integrator, whose output rests
near vddl and moves only once the threshold is crossed.

Limiter loop oscillating at ff_cold
-----------------------------------

With an integrator and a small capacitor the loop rang or oscillated at
ff_cold with about 8 cycles a period, where the comparator's gm, the shunt
and the core are all strongest. A 4 kohm degeneration between the
comparator's split tails keeps its gm nearly constant over the corners, and a
3.2 kohm zero in series with the integrating capacitor adds phase. In the
step runs at ff_cold the ringing dies out within about 12 cycles of the drive
switched on and within 8 cycles of a 1 dB step.

Comparator starved at vddl 1.08 V
---------------------------------

With the divider taps at 0.45 and 0.19 of the replica's source, the
comparator's inputs sat at 0.72 to 0.94 V at the slow corners. Its PMOS
loads needed 0.65 V, so the input device on the trough side went into
triode, and its tail current leaked to the other side and pulled the shunt's
gate down with no drive. The taps now sit at 0.37 and 0.09, and a clamp
follower holds the trough node one tap above the reference without drive.

Wide single fingers in the LV MOS model
---------------------------------------

Working copies that gave a PMOS w = 40 to 80 um as one finger drew four
orders of magnitude less current than the same width in 5 um fingers at
ss_cold (2.7 nA against 27 uA at 0.5 V of gate drive), and 0.35 of it at
tt for w = 20 um. Several early limiter runs were wrong for this reason.
Every LV device of the project is drawn in fingers of 10 um or less, and
the new limiter's devices in fingers of about 5 um.

Peak-tracking clip level
------------------------

A clip level that rose only as fast as a limited current, and only while the
shunt clipped, kept the drive switched on from zero below 1.45 V of drain
swing at ff_cold. In steady state the shunt then clipped at every level above
the floor, and the 1 dB point at ss_hot fell to about 9.3 dBm. It was not
kept. The attempts record gives the figures.

Knee steps unsettled in 16-cycle steps
--------------------------------------

With the fast limiter, one or two steps around the threshold still moved by
0.05 to 0.07 dB between cycles 9 to 12 and 13 to 16 at tt, ss_cold, ss_hot and
ff_cold, because the loop has to move its output from rest there. Steps of
24 cycles, read over cycles 17 to 24, settle within 0.03 dB at every corner.
Fewer 1 dB steps below the knee keep the sweep's length close to before.

Drain overshoot when the drive is switched on from zero
-------------------------------------------------------

With the integrating limiter, a drive switched on from zero 6 dB past HP
compression still puts 4.101 V across a cascode at ff_cold and 3.6 V, and
3.603 to 3.962 V at the other four corners (turnon runs at each corner at
0.1 dBm, extracted core). The peak falls in the first cycles after the switch,
while the integrator's output is still near its rest at vddl and the shunt
clips only one threshold above it. The sg13_hv gate peak fell from 3.660 to
3.269 V against the earlier limiter and meets its row. No fix is in yet:
the row turnon_hv_drain stands in the pending list with the four attempts
of the fast bound recorded.

Fast-attack branch leaking into the integrator
----------------------------------------------

A pair that pulled the shunt's gate x down directly whenever the trough node
fell below the reference (attempt 4 of the fast bound) moved x's rest without
drive from 1.244 to 1.124 V at ff_cold and cut the held output swing by
2.9 dB. Cause: a pair on a 200 uA tail cannot turn off within the 20 to
115 mV that separate the trough node from the reference, and the integrator's
100 kohm turns its leakage into volts on x. Coupling the branch to x through
a MIM removed the leak, but the branch still fires only once the drain has
passed its held swing, so it was not kept. The attempts record of the fast
bound gives the figures.

Non-harmonic lines in the turn-on holds at the fast corners
-----------------------------------------------------------

The output waveforms of the turnon bench in the clean-clone CI run of commit
2c9a620 were read for lines other than the harmonics of 915 MHz, with a
Hann window over cycles 84 to 212 of the HP and LP holds and over the last
1024 cycles of the hold after LP to HP, by a working script that is not
committed. At tt, ss_cold and ss_hot the strongest such line is -82.6 dBc or
lower. At ff_hot it is -63.9 dBc in HP, -66.7 dBc in LP and -64.5 dBc after
LP to HP, and in that last window the drains carry lines at 305, 610, 1220
and 1525 MHz, multiples of a third of the drive frequency. At ff_cold it is
-64.2, -67.8 and -73.5 dBc, at 915 MHz plus and minus about 251 and 332 MHz.
The line does not decay over the 2 us hold at ff_hot. These are below the
-60 dBc of the review's long-hold run, but they are a sustained response
that the drive does not explain: a weak instability or a division of the
drive at the fast corners. It is not traced yet. The mixed-mode stability
rows and the long-hold record, not built yet, are where it is to be run
down.

Turn-on bench too slow for CI
-----------------------------

With gear integration at 64 points a cycle and reltol 1e-4, one turnon job
took 14.1 minutes at ff_cold, which the CI budget could not hold at five
corners. Trapezoidal steps of 40 points a cycle at reltol 1e-3, a lead of 12
cycles and supply holds of 50 cycles took 5.1 minutes there. Compared at
ff_cold only, every stress peak agreed within 5 mV, the settling times were
the same and the output agreed within 0.016 dB. At 32 points a cycle the
transient could stop at the flat supplies' 1 ns corner with a timestep too
small, so 40 points are kept.

Turn-on drive below 6 dB past compression
-----------------------------------------

The turnon bench drove -1.8 dBm, 6 dB past the largest HP input 1 dB point
at vddh 3.6 V as earlier single-corner compress runs read it (ff_hot's
-7.85 dBm, with ss_hot's at -8.4 dBm). The clean-clone CI run of commit
5d842a1 read ss_hot's point at 3.6 V as -5.99 dBm, so the bench drove ss_hot
only 4.2 dB past it. Why those runs read ss_hot lower was not traced. The
drive is now 0.1 dBm, from that run's five points, and the bench's comment
names the run. At 0.1 dBm the drain-source peak misses its row at ss_hot
too (3.603 V) and reaches 4.101 V at ff_cold; the sg13_hv gate peak is
3.269 V at ff_cold, 31 mV inside its row.

Compress bench too slow for CI
------------------------------

With the 24-cycle steps and the turnon bench, the clean-clone CI run of
commit 5d842a1 took 31.8 minutes against a budget of 30. The compress bench
was 55 percent of the sign-off's CPU time. Gear integration at 64 points a
cycle also reads the small-signal gain about 0.05 dB low at ss_hot and
923 MHz against trapezoidal steps, from gear's own damping (0.11 dB lower
still at 48 points). Trapezoidal steps of 40 points a cycle at reltol 1e-3
took 183 against 301 s at ff_cold and 3.6 V, with every stress peak within
1 mV and the 1 dB points within 0.032 dB on the jobs compared (the deck's
comment lists them). The tests now run beside the sign-off in CI.

Coupled drain pair wired in opposition
--------------------------------------

The first netlist of the centre-tapped pair ran both halves from their
drain end towards the tap, so a differential current flowed through the
second half against its dot and saw l*(1-k) in place of l*(1+k). The sparam
run at ss_hot read an HP gain of -1.4 dB and an output network efficiency
of 0.07. The second half now runs from the tap to its drain, so the
differential current aids in both halves.

Cascodes' negative differential resistance uncovered
----------------------------------------------------

With the coupled pair and the 2f0 trap shrunk from 10 to 3 pF a drain, K
fell to -3.2 at tt, -11.7 at ff_cold and -14.9 at ff_hot near 5 GHz. The
core's differential drain impedance, read with ideal feeds in place of the
output network at ff_cold, has a negative real part from 0.6 to 10 GHz
(-6.6 ohm with -65 ohm of reactance at 5 GHz). Grounding the core's inputs,
the LV gates or the cascode lines with 1 uF leaves it; grounding the
cascodes' sources removes it, so it comes from the cascodes with their
sources on the LV devices' drains. The 10 pF trap had loaded it. The core is
drawn, so the damping sits beside it: a 0.16 pF, 100 ohm snubber across the
drains, about 500 ohm at 5 GHz and 12 kohm at f0. K is then 48 at ff_cold
and 72 at tt, and the efficiency 0.70 to 0.72.

Snubber's inner nodes without a DC path
---------------------------------------

The snubber's two inner nodes sat between MIMs with no DC path. The whole
circuit's runs found an operating point, but the model's core-halves run of
seed 3002 at ff_hot failed with dynamic gmin stepping and a timestep too
small. Each inner node now returns to the trap node through 20 kohm.

Limiter reference against the resistive pre-driver
--------------------------------------------------

With the coupled pair and the resistive pre-driver, the stress run at
ff_cold and 3.6 V put 3.68 V across a cascode, with 1.56 V of drain swing
6 dB past the 1 dB point. Widening the limiter's shunt to 320 and 640 um
moved that swing to 1.53 and 1.51 V. A PMOS from vddl into each of the
pair's sources, driven by the integrator, which takes tail current from the
pair, moved it to 1.52 V and left steps of the compress sweep unsettled
(0.05 to 0.40 dB between the last two windows). The loop was holding its
reference; the reference was too high. A reference tap 0.057 of srep
higher, tried with those PMOS in place, cost the 1 dB point at 3.0 V:
9.98 dBm at ff_hot. The reference is now 0.29 of srep less a fixed
0.19 V, which holds 1.27 to 1.30 V of swing at 3.0 V and 1.28 to 1.38 V at
3.6 V in single-corner runs: 10.63 dBm at ff_hot, 865 MHz and 3.0 V, and
3.46 to 3.53 V across a cascode at ff_cold and ff_hot and 3.6 V. The design
aim of 3.45 V is missed by up to 0.08 V at ff_hot, where the hot followers
hold about 0.1 V more swing than at ff_cold. ff_cold at 3.0 V was not rerun
after this change, and the sign-off run of 188b39b read its 1 dB point at
10.39 dBm (10.09 dBm at 865 MHz), with 1.19 V of swing held: below the
design aim of 10.5 dBm, though within the row.

Model's pre-driver without the limiter's shunt
----------------------------------------------

The model bench at ff_hot stopped with "the gain never falls 1 dB within
the sweep": the lineup's pre-driver output passed the top of the core's
transfer curve at 0.62 dB of compression. The pre-driver's block benches
left out the limiter, whose shunt loads the pre-driver's outputs, so its
in-place gain read higher than in the chain run that gives the curves. With
coil loads this mattered less; against about 120 ohm it does. The
pre-driver's block benches now carry the limiter at rest, its drain inputs
on vddh.

Network efficiency read at one frequency point
----------------------------------------------

The sparam bench's AC run of the output network with lin 2 between 868 and
915 MHz wrote one row, at 868 MHz, and the post-processor refused it. It now
runs 48 points in 1 MHz steps and reads the row at 915 MHz.

Second harmonic and imbalance margins after the network change
--------------------------------------------------------------

With the coupled pair and the resistive pre-driver, the 30 mismatch samples
at tt give -41.6 dBc of second harmonic at worst (-47.6 dBc before) and an
imbalance of -0.05 to +0.27 dB over mean plus and minus three sigma (-0.12
to +0.14 dB before). Both rows hold, with less margin. A 4.5 pF trap with
0.89 nH gave the same -42 dBc at 915 MHz in the nine samples run, so the
trap's size does not set it. With mismatch off the drains differ by 0.07 to
0.09 dB; coupling of 0.85 and 0.9 moved that by 0.008 and 0.015 dB. The
cause of both was not traced in this revision.

DC blocks against the band edges
--------------------------------

With the coupled pair the 1 dB point at vddh 3.0 V and vddl 1.08 V was
least at ff_hot and 865 MHz (10.63 dBm) and the gain drop at 10 dBm largest
at ss_hot and 923 MHz (0.67 dB). Larger DC blocks lower the drain load:
57 by 57 um MIMs (4.8 pF) gave 11.17 dBm at ff_hot and 865 MHz but a gain
drop of 0.705 dB at ss_hot and 923 MHz, and 62 by 62 um 11.45 dBm at ff_hot
and 865 MHz with 0.3 dB less small-signal gain (its ss_hot case was not
run). The 52 by 52 um blocks (4 pF) are kept: of the sizes run at both
corners, they alone meet both design aims (10.5 dBm and 0.7 dB) in these
single-corner compress runs.
