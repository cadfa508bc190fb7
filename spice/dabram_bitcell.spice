* ============================================================================
* dabram_bitcell.spice  10T bitcell, latch with read buffer
* ============================================================================
* Diffusion: a contacted end is 0.34 um long, a contact shared by two gates
* is 0.38 um and split between them, and an uncontacted series node is
* 0.18 um and split. Perimeters include the gate edge.

.subckt dabram_bitcell WBL WBLB RBL WWL RWL VVDD VDD VSS

* latch, pull-ups on the floating row supply
* PU/WA = 0.15/0.26 = 0.58, weak enough to lose to WA while VVDD floats
XPU_L Q  QB VVDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.0285p pd=0.98u ps=0.53u
XPU_R QB Q  VVDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.0285p pd=0.98u ps=0.53u
* PD/WA = 0.36/0.26 = 1.38, above the 1.2 cell ratio
XPD_L Q  QB VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1 ad=0.0684p as=0.0684p pd=0.74u ps=0.74u
XPD_R QB Q  VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1 ad=0.0684p as=0.0684p pd=0.74u ps=0.74u

* write access
XWA_L WBL  WWL Q  VSS sg13_lv_nmos w=0.26u l=0.13u ng=1 ad=0.0494p as=0.0494p pd=0.64u ps=0.64u
XWA_R WBLB WWL QB VSS sg13_lv_nmos w=0.26u l=0.13u ng=1 ad=0.0494p as=0.0494p pd=0.64u ps=0.64u

* read buffer, discharges RBL when Q = 0
* 3-high stack at 0.30 um: about 10 uA at 0.8 V, tt, into a 16-cell RBL
XRA RBL RWL X   VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.057p as=0.057p pd=0.68u ps=0.68u
XRD X   QB  F   VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.057p as=0.027p pd=0.68u ps=0.48u
XRF F   RWL VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.027p as=0.057p pd=0.48u ps=0.68u
* Keeper holds X at VDD while Q = 1, so RA sees no voltage and the cell does not leak onto RBL.
* An unselected cell holding 0 leaks through RA and RF, both off, in series.
XRK X   QB  VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.0285p pd=0.98u ps=0.53u

.ends dabram_bitcell
