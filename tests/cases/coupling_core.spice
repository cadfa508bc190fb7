* ============================================================================
* coupling_core.spice  flat pair that equals its leaves, for tests
* ============================================================================
.subckt pair IN OUT VDD VSS
X0 xd_n IN VSS VSS sg13_lv_nmos ad=0.1p pd=1.4u as=0.1p ps=1.4u w=0.3u l=0.13u pre_layout=0
X1 xl_n mid VDD VDD sg13_lv_pmos ad=50f pd=0.9u as=50f ps=0.9u w=0.15u l=0.13u pre_layout=0
Cw0 IN VSS 2e-15
Cw1 IN xd_n 1e-15
Cw2 xd_n VSS 5e-16
Cw3 mid VSS 7e-15
Cw4 mid VDD 1e-15
Cw5 mid xl_n 2e-15
Cw6 xl_n VDD 1e-15
Cw7 OUT VSS 2e-15
.ends pair
