* ============================================================================
* dabram_wdrv.spice  write-bitline driver, one column
* ============================================================================
* WBL and WBLB each carry 16 WA drains and the column wire, about 8 fF.
* Diffusion as in dabram_sense: contacted ends 0.34 um, a contact shared by two
* gates of equal width 0.38 um and split, perimeters with the gate edge.

.subckt dabram_wdrv D WBL WBLB VDD VSS

* complement of D for the true-side driver
XIP  DB   D  VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XIN  DB   D  VSS VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u

* bitline drivers, pull-down 2.3x the cell's WA so the written node falls fast
* the two pull-ups share one VDD contact and the two pull-downs one VSS contact
XBP  WBL  DB VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 ad=0.408p as=0.228p pd=3.08u ps=1.58u
XBN  WBL  DB VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.114p pd=1.88u ps=0.98u
XBBP WBLB D  VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 ad=0.408p as=0.228p pd=3.08u ps=1.58u
XBBN WBLB D  VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.114p pd=1.88u ps=0.98u

.ends dabram_wdrv
