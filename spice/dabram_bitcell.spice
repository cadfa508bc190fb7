* ============================================================================
* dabram_bitcell.spice  10T bitcell, latch with read buffer
* ============================================================================
* Diffusion: contacted ends are 0.34 um long, a shared contact is split
* between its two devices, and an uncontacted series node is 0.18 um long.

.subckt dabram_bitcell WBL WBLB RBL WWL RWL VVDD VDD VSS

* latch, pull-ups on the floating row supply
* PU/WA = 0.15/0.26 = 0.58, weak enough to lose to WA while VVDD floats
XPU_L Q  QB VVDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.026p pd=0.98u ps=0.49u
XPU_R QB Q  VVDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.026p pd=0.98u ps=0.49u
* PD/WA = 0.36/0.26 = 1.38, above the 1.2 cell ratio
XPD_L Q  QB VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1 ad=0.061p as=0.061p pd=0.70u ps=0.70u
XPD_R QB Q  VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1 ad=0.061p as=0.061p pd=0.70u ps=0.70u

* write access
XWA_L WBL  WWL Q  VSS sg13_lv_nmos w=0.26u l=0.13u ng=1 ad=0.044p as=0.044p pd=0.60u ps=0.60u
XWA_R WBLB WWL QB VSS sg13_lv_nmos w=0.26u l=0.13u ng=1 ad=0.044p as=0.044p pd=0.60u ps=0.60u

* read buffer, discharges RBL when Q = 0
* 3-high stack at 0.30 um: about 10 uA at 0.8 V, tt, into a 16-cell RBL
XRA RBL RWL X   VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.64u ps=0.64u
XRD X   QB  F   VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.054p as=0.027p pd=0.66u ps=0.33u
XRF F   RWL VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.027p as=0.051p pd=0.33u ps=0.64u
* Keeper holds X at VDD while Q = 1, so RA sees no voltage and the cell does not leak onto RBL.
* An unselected cell holding 0 leaks through RA and RF, both off, in series.
XRK X   QB  VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.026p pd=0.98u ps=0.49u

.ends dabram_bitcell
