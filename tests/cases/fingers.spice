* two fingers of one device, drain and source swapped, and a resistor
.subckt cell d g s b
X0 d g s b sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=1.7u l=0.18u pre_layout=0
X1 s g d b sg13_lv_nmos ad=5p pd=6u as=7p ps=8u w=1.7u l=0.18u pre_layout=0
X2 d g s b sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=3.4u l=0.18u pre_layout=0
X3 d s b rppd w=1u l=2u
C0 d s 1f
.ends cell
