Fast drive bound
================

The drive bound has to settle within the compress sweep's own step (the
output within 0.05 dB of its settled value by cycle 8 after a 1 dB drive
step) and keep every device within the stress rows' limits when the drive is
switched on from zero 6 dB past compression, while leaving the 1 dB point
above 10 dBm at both supply ends. Four limiter designs were run. The
first three were run against all these aims; the third is the product's
limiter (tulip_limit). The fourth adds a fast branch to it and was run
against the turn-on peak only, at ff_cold; its settling and main figure were
not run, and it was not kept. None of the four meets the aims together, so the row turnon_hv_drain and the settling aim (bound_settling)
stay in signoff/pending. The row turnon_hv_gate is met at every corner with
the third.

The figures of the first two attempts come from single-corner runs of the
project's compress and turn-on decks on working copies of circuits/tulip_limit.sp,
made outside the sign-off with the kit's corner libraries, temperature and
supplies of the named corner: the extracted core in the view that keeps each
finger (m copies), the other blocks as schematics. Those runs were not kept
and are not sign-off runs. The third attempt's figures name their runs.

Attempt 1: proportional comparator with a replica rest point
------------------------------------------------------------

A faster comparator drove the shunt's gate through a resistor, and a
replica diode held that node near the shunt's threshold without drive, so
that the shunt needed only a small move to act.

- A 1 dB drive step settled within 0.05 dB in about 12 cycles.
- Drive switched on from zero at ff_cold and 3.6 V: the drain swing peaked
  at about 1.82 V.
- The gain from a drain's trough to the shunt's gate was only about 5, so the
  shunt began to clip more than 1 dB below the threshold. At ff_hot with vddh
  3.0 V and vddl 1.08 V the output was 8.94 and 9.41 dBm at the drive steps
  of -8 and -7 dBm, and the 1 dB point fell below 9 dBm.

Not kept: the soft knee costs the main figure at the low-supply end more
than the speed gains.

Attempt 2: peak-tracking clip level
-----------------------------------

A clip level that rose only as fast as a limited current, and only while a
320 um shunt clipped, so that a drive switched on from zero met a low clip
level first.

- Drive switched on from zero at ff_cold and 3.6 V: the drain swing stayed
  below 1.45 V, the best of the three.
- In steady state the shunt clipped at every level above its floor: the
  1 dB point was about 9.3 dBm at ss_hot and 3.6 V, and 8.27 dBm at ff_hot
  with vddh 3.0 V and vddl 1.08 V.

Not kept: it protects by clipping the drive that the main figure needs.

Attempt 3: integrator with a degenerated comparator and a lead zero (kept)
--------------------------------------------------------------------------

A push-pull comparator with split tails and a 4 kohm degeneration between
them drives an integrator (an rppd to vddl and a 12 by 12 um MIM with a
3.2 kohm zero), whose output x rests near vddl and moves only once the
threshold is crossed; a 160 um PMOS shunt across the pre-driver's outputs,
gated by x, clips their peaks one threshold above x. The replica is stacked on both cascode lines, so the lower line
sets the threshold in either mode. This is the circuit of
circuits/tulip_limit.sp.

- Main figure: every locked row met on settled 24-cycle steps in the
  working copy's compress runs at the five corners and 3.3 and 3.6 V. At
  vddh 3.0 V and vddl 1.08 V the 1 dB point is 9.19 dBm at ff_hot and
  9.90 dBm at ff_cold (function_supply, pending with the output network's
  loss as its reason).
- A 1 dB drive step settles within 0.05 dB in 5 to 9 cycles once the loop
  holds, but in 11 to 16 cycles on the steps where the swing first crosses
  the threshold, because the integrator must first leave its rest near
  vddl. The RF network alone (the pre-driver's loads, the core and the
  output network without the limiter) takes 5 to 6 cycles.
- Drive switched on from zero at vddh 3.6 V (turnon bench, 0.1 dBm of
  available drive, 6 dB past ss_hot's HP input 1 dB point at 3.6 V, the
  largest of the five corners; runs of ``signoff sim signoff/tulip.toml
  turnon`` at each corner on this revision, extracted core with the other
  blocks as schematics): the sg13_lv peak is 1.442 to 1.547 V and the sg13_hv
  gate peak 2.770 to 3.269 V, both within their ratings at every corner. The
  sg13_hv drain-source peak in HP is 3.962 V at tt, 3.652 V at ss_cold,
  3.603 V at ss_hot, 4.101 V at ff_cold and 3.816 V at ff_hot, against
  3.6 V; in LP it is at most 3.349 V and after LP to HP with the drive
  applied at most 3.439 V. The drain swing peaks in the first cycles after
  the switch, before the integrator has left its rest, and the output
  settles within 0.1 dB after 14 to 65 ns in the drive cases and 563 to
  814 ns after LP to HP. An earlier run of the same circuit at -1.8 dBm,
  from earlier single-corner compress runs that read ss_hot's point at
  -8.4 dBm and ff_hot's -7.85 dBm as the largest, gave 4.024 V at ff_cold and
  met the row at ss_hot (3.566 V).

Against the earlier limiter (before this attempt, whose turn-on bench drove
0.26 dBm, 6 dB past that revision's largest HP input 1 dB point), the
drain-source peak in HP fell from 4.484 to 4.101 V at ff_cold and the sg13_hv
gate peak from 3.660 to 3.269 V, which brought turnon_hv_gate within its
limit.

Attempt 4: a fast-attack branch beside the integrator
-----------------------------------------------------

How early the bound has to act was measured first, with the shunt's gate
driven by an ideal source in place of x: single-corner runs at ff_cold and
vddh 3.6 V of a working copy of the turn-on deck cut to its HP case (the same
drive of 0.1 dBm, switched on over cycle 12, which ends at 14.21 ns, and held
40 cycles; the extracted core in the view that keeps each finger, the other
blocks as schematics). The same copy with the product's limiter gives the
sign-off figure, 4.101 V. The runs were not kept and are not sign-off runs.

- Gate held at 1.244 V, x's rest without drive: the drain-source peak is
  4.406 V.
- Gate held at 0.92 V, about x's held value, from the start: 3.459 V, the
  held peak itself. Stepped from 1.244 to 0.92 V at 13.66 or 14.75 ns: 3.459 V.
  Stepped at 15.85 ns: 3.769 V.

So x has to reach its held value within about half a cycle of the drive
reaching its full level, 1.5 cycles after the drive starts. The drain swing
builds over three cycles through the output network: the drain peaks at
4.32 V in cycle 13, 4.99 V in cycle 14 and 5.46 V in cycle 16, against
4.79 V held. The trough node mn first falls below the reference mr in cycle
14, so any detector of the drain swing sees the crossing after the time by
which x had to move.

A branch was added to the integrator that pulls x down hard only when mn
falls below mr: a pair of l = 0.18 um NMOS (80 um on mn, 20 or 40 um on mr)
on a tail of about 200 to 800 uA mirrored from ipk (l = 0.5 um against
the reference's 1 um, so the ratio is approximate). Runs of the same working copy:

- Its mr side into x directly: 3.666 V with about 200 uA of tail, much of it
  from x resting lower, because the pair cannot turn off within the 20 to
  115 mV between mn and mr (held and at rest), and its leakage through the
  integrator's 100 kohm moved x's rest from 1.244 to 1.124 V and the held
  output swing from 1.198 to 0.854 V (-2.9 dB). With 400 or 800 uA the
  output collapsed (drain-source peak 2.46 to 2.58 V).
- Its mr side into a node of its own with a 10 or 21 kohm pull-up to vddl,
  coupled to x through a 12 or 20 um MIM, so that only a change of its
  current moves x: x's rest and the held output (1.186 against 1.198 V) stay
  as they were, and the drain-source peak is 3.894 to 4.015 V. The branch
  fires in cycle 14 with the integrator's own comparator.

Not kept: the branch cannot act before the drain swing it reads has passed
its held value, so it takes at most 0.21 V off the peak at ff_cold, and the
coupled form does not bring the row within 3.6 V.

Why the aims conflict
---------------------

The shunt acts on the pre-driver's output, which has to swing about 0.35 V
at the core's gates for 10 dBm at ss_hot. A bound that acts within a cycle
or two must either rest close to that swing (attempts 1 and 2, which clip
the main figure) or move from a rest far from it (attempt 3, which is slow
on the first crossing). A detector on the drain cannot be fast enough
(attempt 4): the drain swing passes its held value only after the time by
which the bound had to act. The margin between the two is the output network's
loss: with the drains delivering only about 0.54 of their power to the balun
port, the core runs with a larger swing for the same output, and the
threshold sits close to the swing that 10 dBm needs at the low-supply end.
The next revision of the output network (the coupled drain coil pair) is
expected to widen that margin; the rows stay pending until then. No row is
claimed out of reach here.

Not tried yet
-------------

The other route, a cascode gate that takes a share of the drain swing
through a capacitive divider so that the sg13_hv device needs no fast loop,
has not been built or simulated. It changes the drawn core: each segment's
cascode gates are one line for both halves, whose drains swing in
antiphase, so a divider into that line would cancel, and each half needs a
gate line of its own, fed through a resistor from the bias line, with a MIM
from its drain. It also moves the lv device's swing toward its 1.65 V, so it
is left to a revision that redraws the core.

A budget read from the turnon bench's HP waveforms at ff_cold in the
clean-clone CI run of commit 591ef95 (not from a run of the divider): the
sg13_hv drain-source peak of about 4.10 V falls at 17.6 ns, where the drain
itself peaks at 5.461 V and the lv drain below it sits at 1.380 V. The two
devices' ratings add to 3.6 + 1.65 = 5.25 V, so no share of that drain peak
between them meets both: a divider alone cannot meet the row there, and the
drain's overshoot has to fall by at least 0.21 V as well (by 0.48 V without
a divider).

On the revision with the coupled drain coil pair
------------------------------------------------

The resistive pre-driver's outputs sit at 0.64 to 0.80 V, where the coil
loads held them near vddl. The limiter's shunt clips the outputs' peaks
only above its integrator's output plus a PMOS threshold, and that output
rests near vddl, so nothing clips the first cycles after the drive is
switched on. The turnon run at ff_cold with 0.1 dBm of drive read 4.845 V
across a cascode in HP and 4.246 V from its drain to its gate (4.101 and
3.269 V on the revision before), and 3.722 V in LP.

Attempt 5: the integrator's output rested at about 0.5 of vddl, set by a
104 kohm rppd from it to vss against its 104 kohm pull-up, so that the
shunt would clip the outputs' peaks at rest. Turnon at ff_cold with 2 dBm
of drive: 4.862 V drain-source and 4.308 V drain-gate in HP. The 1 dB point
at ss_hot with vddh 3.0 V and vddl 1.08 V stayed at 10.87 to 11.12 dBm.

Attempt 6: the same at about 0.42 of vddl (75 kohm). Turnon at ff_cold with
2 dBm: 4.851 V and 4.295 V in HP, 3.763 V drain-source in LP; the 1 dB point
at ss_hot and 3.0 V 10.83 to 11.00 dBm. Neither was kept. The peaks fall
3.7 cycles after the switch (17.19 ns), at the first cycles that the
shunt's rest should have clipped, so the shunt at rest did not reach the
outputs' peaks; why was not traced (the outputs' swing in those cycles was
not read).

The turnon rows turnon_hv_drain and turnon_hv_gate stay in the pending list
on this revision.
