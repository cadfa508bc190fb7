* ============================================================================
* coupling_drive.spice  leaf with one nmos, for tests
* ============================================================================
* Per net: A 3 fF, Y 5 fF, n 1.5 fF and the junction of X0's drain.
.subckt drive A Y VDD VSS
X0 n A VSS VSS sg13_lv_nmos ad=0.1p pd=1.4u as=0.1p ps=1.4u w=0.3u l=0.13u pre_layout=0
Cw0 A VSS 2f
Cw1 A n 1f
Cw2 n VSS 0.5f
Cw3 Y VSS 4f
Cw4 Y VDD 1f
.ends drive
