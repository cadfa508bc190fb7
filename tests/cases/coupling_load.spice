* ============================================================================
* coupling_load.spice  leaf with one pmos, for tests
* ============================================================================
* Per net: A 5 fF, Y 2 fF, n 3 fF and the junction of X0's drain.
.subckt load A Y VDD VSS
X0 n A VDD VDD sg13_lv_pmos ad=50f pd=0.9u as=50f ps=0.9u
+ w=0.15u l=0.13u pre_layout=0
Cw0 A VSS 3f
Cw1 A n 2f
Cw2 n VDD 1f
Cw3 Y VSS 2f
.ends load
