* The cells of the model bench, with tulip_core left out
.subckt tulip_coil a b sub l=5n
L1 a mid {l}
R1 mid b {2*3.14159265*892e6*l/11.2}
C1 a sub {15f*l/1n}
C2 b sub {15f*l/1n}
.ends tulip_coil
