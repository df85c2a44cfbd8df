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
