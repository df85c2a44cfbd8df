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
