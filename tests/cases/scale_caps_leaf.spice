* small_leaf, extracted by Magic
.subckt small_leaf A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=68.39999f pd=0.74u as=70.3f ps=0.77u w=0.36u l=0.13u pre_layout=0
X1 Y A VDD VDD sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
Cw0 A VSS 1.3344e-16
Cw1 A Y 0.32641f
Cw2 Y VDD 2p
C3 Y VSS 1.5fF
c4 VDD VSS 7E-17
.ends small_leaf
