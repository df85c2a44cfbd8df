Resistive pre-driver and drain-swing bound
==========================================

The specification names a resistively loaded pre-driver, and the drive bound
must follow what it protects rather than a trim fitted at the five corners.
Three attempts at both together were run first and none was kept. A fourth
attempt put the drain-swing limiter of the second and third on the existing
pre-driver, in place of its vddh trim, and that one is the product's bound
now (tulip_limit). The pre-driver's 20 nH coils stay, so the resistive
pre-driver is still open in signoff/pending. This record gives each attempt
with its figures, the analysis that limits the resistive pre-driver, and the
netlists of the third attempt, so that the work can go on from them.

Every figure below comes from single-corner runs of the project's compress
and sparam decks on working copies of the circuits, made outside the
sign-off with the kit's corner libraries, temperature and supplies of the
named corner. The core is the extracted core in the view that keeps each
finger (m copies), the other blocks are schematics. None of these runs is a
sign-off run.

Attempt 1: resistive loads, PTAT tail, no trim
----------------------------------------------

Each load is a 190 ohm rppd (10 um wide) to vddl with a PMOS current source
beside it, the 20 nH coils are gone, the degeneration is about 30 ohm and the tail
is the existing PTAT reference at 2.9 mA a side without the vddh trim.

.. list-table::
   :header-rows: 1

   * - Corner
     - Small-signal gain (dB)
     - 1 dB point (dBm)
     - Output 6 dB past it (dBm)
     - Drain swing there (V)
   * - tt
     - 18.86
     - 10.61
     - 13.26
     - 1.15
   * - ss_hot
     - 16.40
     - 7.29
     - 10.13
     - 0.80
   * - ss_cold at 3.6 V
     - 18.40
     - 7.06
     - 9.88
     - 0.78
   * - ff_cold
     - 20.46
     - 12.24
     - 14.82
     - 1.38
   * - ff_hot
     - 18.66
     - 12.50
     - 15.15
     - 1.43

The spread of 5 dB in the saturated output between ss and ff is the stage's
own strength together with the tail's, and no drive bound of this kind can
hold both ends inside the window of about 2.3 dB that the stress rows and the
1 dB row leave at 3.6 V.

Attempt 2: constant tail and a drain-swing limiter
--------------------------------------------------

The tail was raised to about 4 mA a side, taken from iref so that it does not
fall at the cold corners, and a limiter (tulip_limit) was added. Each drain is
divided down by 80 fF over 121 fF onto a node biased from a divider on the
source of a replica cascode finger whose gate sits on the cascode line. That
replica's source is the voltage that the cascode's source reaches at cut-off,
so the drain swing that the HV device can take at 3.6 V is read against the
device that it protects. PMOS followers hold the troughs of both divided
drains, and a comparator against a matched follower on the divider's lower tap
injects current into the tail's PMOS reference diode, which lowers the tail.

With a weak-inversion comparator and a current-mirror output the limiter
started stealing well below its threshold at the slow corners (1 dB point
7.9 dBm at ss_hot) and pumped at ff_cold, where the drain swing reached 2.07 V
before it acted and the HV drain-source peak was 4.39 V. A larger share of the
load current in the PMOS sources moved the pre-driver's drain to the middle of
its window, and the ss_hot 1 dB point rose to 8.9 dBm.

Attempt 3: limiter with a held comparator output, output network retuned
------------------------------------------------------------------------

The comparator's output node is held about 0.15 V above the injection
device's threshold by a resistor to a reference diode, so that the loop has no
dead travel, and 1.9 pF on that node sets its bandwidth. The output network
was retuned for the extracted drain capacitance (52 um DC-block MIMs and
1.9 nH drain coils), which raised the gain at ss_hot from 18.09 to 18.31 dB at
868 MHz and from 17.20 to 18.07 dB at 915 MHz.

.. list-table::
   :header-rows: 1

   * - Corner
     - 1 dB point (dBm)
     - Gain drop at 10 dBm (dB)
     - sg13_hv drain-source peak (V)
   * - tt
     - 12.71
     - 0.15
     - 3.90 (at 3.6 V)
   * - ss_hot
     - 9.19
     - 1.36
     - 3.46 (at 3.6 V)
   * - ss_cold at 3.6 V
     - 12.00
     - 0.40
     - 3.68
   * - ff_cold
     - 11.93
     - -0.17
     - 4.08
   * - ff_hot
     - 12.61
     - 0.25
     - 3.79

The limiter now settles at a drain swing of about 1.2 to 1.45 V at 3.6 V,
but it reacts to each 1 dB drive step of the compress sweep one or two steps
late, and the overshoot puts the cascodes above 3.6 V. A faster loop
oscillated: in the pre-driver's window-limited regime the tail has to fall by
about a third before the swing moves, which acts as a dead zone inside the
loop.

The same retuned output network with the signed-off pre-driver and its trim
raised the ss_hot 1 dB point from 10.39 to 11.29 dBm and the 1 dB point at
ss_cold, 3.6 V and vddl 1.08 V from 9.01 to 9.94 dBm, but the sg13_hv
drain-source peak rose to 3.83 V at ff_hot and 3.68 V at tt and 3.6 V, because
the trim was fitted to the old tuning. It was not kept.

Attempt 4: the limiter's shunt on the existing pre-driver (kept)
----------------------------------------------------------------

The limiter's output no longer lowers the tail. A PMOS (40 um, l = 0.13 um)
across the pre-driver's outputs, driven by the comparator's output, shunts
the drive directly, so there is no dead zone in the loop and it settles
within a drive step. The pre-driver is the signed-off one with its coils,
less the vddh trim, and the output network has the retune of attempt 3.

.. list-table::
   :header-rows: 1

   * - Corner
     - 1 dB point (dBm)
     - Gain drop at 10 dBm (dB)
     - sg13_hv drain-source peak at 3.6 V (V)
   * - tt at 3.6 V
     - 11.61
     - -0.08
     - 3.42
   * - ss_hot
     - 10.56
     - 0.39
     - 3.33
   * - ss_cold
     - 10.89
     - 0.44
     - 3.37
   * - ff_cold
     - 11.01
     - -0.15
     - 3.43
   * - ff_hot
     - 10.85
     - -0.08
     - 3.45

The table is for the second of three thresholds. At ff_cold with vddl at
1.08 V the 1 dB point is 11.11 dBm there, and the output 6 dB past the 1 dB
point lies between 0.75 dB below and 0.37 dB above it, so the bound is sharp.
The first threshold, 8 percent lower, held the drain swing at 0.93 V at
ss_hot and put the 1 dB point there at 9.85 dBm. The second left the 1 dB
point at 9.42 dBm at ff_hot and 9.72 dBm at ff_cold with vddh at 3.0 V and
vddl at 1.08 V, because the threshold follows the cascode line down with
vddh although the cascodes can take more swing at low vddh. The third, 8
percent above the second, is the one kept. In single-corner runs it gave
10.00 dBm at ff_hot and 10.23 dBm at ff_cold with vddh at 3.0 V and vddl at
1.08 V, and 3.53 V across the cascodes at ff_cold and 3.6 V, so little margin
is left at either end. A threshold that falls with vddh, a linear term from
the cascode tap, would widen both margins. The sign-off run's figures of the
kept limiter are in the datasheet.

Analysis
--------

A resistively loaded pair on vddl can swing between the pair's triode edge,
about 0.25 to 0.3 V, and vddl, because neither the rppd nor a PMOS current
source on vddl can lift its drain above vddl. At vddl 1.08 V that leaves about
0.4 V of peak swing at the core's coupling MIMs. The core's gain from its gate
line to its drain is 2.3 at ss_hot (2.9 at tt, 3.5 at ff_cold), read from the
compress runs of attempt 2 in the linear region, so 10 dBm (about 0.81 V at
each drain) needs 0.35 V at the gates at ss_hot. The pre-driver is then within
1 dB of its own headroom at the output that the 1 dB row is judged at, and the
1 dB point lands near 9.2 dBm. Meeting the row needs about 1.5 to 2 dB more,
from the core's gain (a larger drain load through the output network, which
raises the drain swing at 3.6 V in proportion) or from a pre-driver that can
swing above vddl without a coil. The stress side is now held by the limiter
of attempt 4, which works on any pre-driver whose output it can shunt.

Netlists of attempt 3
---------------------

These are the working copies as run, with every parameter substituted. They
are kept here as a record and are not part of the product.

.. code-block:: spice

   * tulip_predrv: resistively loaded differential pair
   .subckt tulip_predrv gp gn dp dn vb ipk lim on_n vddl vss
   
   * input pair, 37 um2 a side
   XMp dp gp csp vss sg13_lv_nmos w=205.7u l=0.18u ng=121
   XMn dn gn csn vss sg13_lv_nmos w=205.7u l=0.18u ng=121
   
   * loads
   XRlp vdp dp vss rppd w=10u l=7u
   XRln vdp dn vss rppd w=10u l=7u
   XRf vddl vdp vss rppd w=40u l=6u
   XCd vdp vss cap_cmim w=80u l=80u
   
   * load current sources
   XPlp dp pl vddl vddl sg13_lv_pmos w=180u l=0.18u ng=36
   XPln dn pl vddl vddl sg13_lv_pmos w=180u l=0.18u ng=36
   XNl pl ipk vss vss sg13_lv_nmos w=320u l=1u ng=32
   XPl pl pl vddl vddl sg13_lv_pmos w=2u l=0.18u
   
   * split tail
   XMtp csp gt vss vss sg13_lv_nmos w=450u l=0.5u ng=90
   XMtn csn gt vss vss sg13_lv_nmos w=450u l=0.5u ng=90
   XRdeg csp csn vss rppd w=20u l=2u
   
   * gate bias
   XMr vb vb sr vss sg13_lv_nmos w=1.7u l=0.18u
   XRs sr vss vss rppd w=1u l=31u
   
   * tail reference, lim takes current from the PMOS diode
   XM1 ipk ipk vss vss sg13_lv_nmos w=100u l=1u ng=10
   XM2 lim ipk vss vss sg13_lv_nmos w=200u l=1u ng=20
   XP2 lim lim vddl vddl sg13_lv_pmos w=2u l=0.5u
   XP3 gt lim vddl vddl sg13_lv_pmos w=24u l=0.5u ng=12
   XN3 gt gt vss vss sg13_lv_nmos w=20u l=0.5u ng=4
   
   XMoff gt on_n vss vss sg13_lv_nmos w=4u l=0.13u
   
   XCd2 vddl vdmp cap_cmim w=80u l=80u
   XRd vdmp vss vss rppd w=40u l=1.2u
   XCd3 vddl vss cap_cmim w=80u l=80u
   .ends tulip_predrv

.. code-block:: spice

   * tulip_limit: drain swing limiter
   .subckt tulip_limit dp dn vcas lim ipk vddh vddl vss
   
   * cascode source replica and its divider
   XHs vddh vcas srep vss sg13_hv_nmos w=10u l=0.6u
   XR1 srep gbias vss rppd w=0.5u l=318u
   XR2 gbias rfl vss rppd w=0.5u l=127u
   XR3 rfl vss vss rppd w=0.5u l=132u
   
   * drain sense dividers
   XCcp dp gpk cap_cmim w=7.3u l=7.3u
   XCgp gpk vss cap_cmim w=9u l=9u
   XRgp gpk gbias vss rppd w=0.5u l=192u
   XCcn dn gnk cap_cmim w=7.3u l=7.3u
   XCgn gnk vss cap_cmim w=9u l=9u
   XRgn gnk gbias vss rppd w=0.5u l=192u
   
   * pull-up reference
   XNu pu ipk vss vss sg13_lv_nmos w=80u l=1u ng=8
   XPu pu pu vddl vddl sg13_lv_pmos w=2u l=0.5u
   
   * trough followers and reference follower
   XFp vss gpk mn mn sg13_lv_pmos w=8u l=0.18u
   XFn vss gnk mn mn sg13_lv_pmos w=8u l=0.18u
   XUm mn pu vddl vddl sg13_lv_pmos w=8u l=0.5u
   XCm mn vss cap_cmim w=11u l=11u
   XFr vss rfl mr mr sg13_lv_pmos w=8u l=0.18u
   XUr mr pu vddl vddl sg13_lv_pmos w=8u l=0.5u
   XCr mr vss cap_cmim w=11u l=11u
   
   * comparator, its output x held near the injection device's threshold
   XTc cs ipk vss vss sg13_lv_nmos w=320u l=1u ng=32
   XCa da mn cs vss sg13_lv_nmos w=8u l=0.5u
   XCb db mr cs vss sg13_lv_nmos w=8u l=0.5u
   XPa da da vddl vddl sg13_lv_pmos w=8u l=0.5u
   XPb db db vddl vddl sg13_lv_pmos w=8u l=0.5u
   XPa2 x da vddl vddl sg13_lv_pmos w=8u l=0.5u
   XPb2 y db vddl vddl sg13_lv_pmos w=8u l=0.5u
   XNy y y vss vss sg13_lv_nmos w=4u l=1u
   XNx x y vss vss sg13_lv_nmos w=4u l=1u
   XNq pq ipk vss vss sg13_lv_nmos w=80u l=1u ng=8
   XPq pq pq vddl vddl sg13_lv_pmos w=2u l=0.5u
   XCq pq vddl cap_cmim w=20u l=20u
   XRx x pq vss rppd w=1u l=28u
   XCx x vss cap_cmim w=36u l=36u
   XPi lim x vddl vddl sg13_lv_pmos w=1u l=0.5u
   .ends tulip_limit

Closed
------

The revision with the coupled drain coil pair closed this item. Its output
network passes 0.70 to 0.72 of the drains' power to the balun port (0.54
before), so the output stage needs less gate swing, and the pre-driver has
no coil: rppd loads of about 200 ohm, PMOS sources beside them and a tail
mirrored from iref (circuits/tulip_predrv.sp). In single-corner compress
runs with vddh 3.0 V and vddl 1.08 V its 1 dB point is 10.91 dBm at ff_hot
(10.63 dBm at 865 MHz) and 10.92 dBm at ss_hot and 923 MHz. The sign-off run
of 188b39b read at least 10.09 dBm at every corner and band edge there
(ff_cold, 865 MHz).
