* small_leaf, extracted by Magic
.subckt small_leaf A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=68.39999f pd=0.74u as=70.3f ps=0.77u w=0.36u l=0.13u pre_layout=0
Cw0 A VSS 1.3344e-16
Cw1 A Y 0.3264l1f
.ends small_leaf
