* three fingers of one device and a wider device, with a resistor and a capacitor
.subckt cell d g s b
* X0 and X1 are inner fingers, drain and source swapped; X2 is the end finger
X0 d g s b sg13_lv_nmos ad=0.323p pd=2.08u as=0.5p ps=3u w=1.7u l=0.18u pre_layout=0
X1 s g d b sg13_lv_nmos ad=0.5p pd=3u as=0.323p ps=2.08u w=1.7u l=0.18u pre_layout=0
X2 d g s b sg13_lv_nmos ad=0.578p pd=4.08u as=0.5p ps=3u w=1.7u l=0.18u pre_layout=0
X3 d g s b sg13_lv_nmos ad=0.323p pd=2.08u as=0.5p ps=3u w=3.4u l=0.18u pre_layout=0
X4 d s b rppd w=1u l=2u
C0 d s 1f
.ends cell
