* tulip_coil: lumped on-chip coil
* Q of 11.2 at 892 MHz, so the series resistance is 2*pi*892e6*l/11.2.
* Oxide capacitance of about 15 fF per nH at each end, from a spiral of
* 200 to 300 um on the top metals.
.subckt tulip_coil a b sub l=5n
L1 a mid {l}
R1 mid b {2*3.14159265*892e6*l/11.2}
C1 a sub {15f*l/1n}
C2 b sub {15f*l/1n}
.ends tulip_coil

* tulip_cpair: centre-tapped coupled coil pair
* Each half has inductance l and the halves couple by k, so a differential
* current sees l*(1+k) a side and a common-mode one l*(1-k). The Q of 11.2
* holds in the differential mode, as the pair is used, so each half's series
* resistance is 2*pi*892e6*l*(1+k)/11.2. Oxide capacitance of about 15 fF per
* nH of l*(1+k) at each end.
.subckt tulip_cpair a b ct sub l=3n k=0.8
R1 a m1 {2*3.14159265*892e6*l*(1+k)/11.2}
L1 m1 ct {l}
L2 ct m2 {l}
R2 m2 b {2*3.14159265*892e6*l*(1+k)/11.2}
K12 L1 L2 {k}
C1 a sub {15f*l*(1+k)/1n}
C2 b sub {15f*l*(1+k)/1n}
.ends tulip_cpair
