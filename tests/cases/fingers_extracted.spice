* a hand-written extraction in Magic's form: a two-finger pair with a shared drain, a
* dummy, a resistor, a one-finger device and three wire capacitors, two of them in parallel
.subckt pair d g s vdda vssa
X0 d g s vssa sg13_lv_nmos ad=0.1p pd=1u as=0.3p ps=3u w=0.7u l=0.5u pre_layout=0
X1 s g d vssa sg13_lv_nmos ad=0.2p pd=2u as=0.1p ps=1u w=0.7u l=0.5u pre_layout=0
X2 vssa vssa vssa vssa sg13_lv_nmos ad=0.2p pd=2u as=0.2p ps=2u w=0.7u l=0.5u pre_layout=0
X3 vdda g d vdda sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.7u l=0.5u pre_layout=0
X4 d s vssa rppd l=0.92u w=10u
C0 d vssa 1.5e-15
C1 vssa d 0.5e-15
C2 g s 1e-16
.ends pair
