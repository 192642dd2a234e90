* pair, extracted by Magic
.subckt pair INP INN OUTP OUTN TAIL VSS
X0 OUTP INP TAIL TAIL sg13_lv_pmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.5u pre_layout=0
X1 TAIL INP OUTP TAIL sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u
+ l=0.5u pre_layout=0
X2 OUTP INP TAIL TAIL sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X3 OUTN INN TAIL TAIL sg13_lv_pmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.5u pre_layout=0
X4 OUTN INN TAIL TAIL sg13_lv_pmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=1u pre_layout=0
X5 OUTP INN VSS VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.15u pre_layout=0
X6 OUTP OUTN cap_cmim l=6.3u w=6.3u
X7 OUTN VSS VSS rppd l=40u w=2u b=0
Cw0 OUTP OUTN 1.5e-15
Cw1 INP VSS 2.25e-16
.ends pair
