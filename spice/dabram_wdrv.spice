* ============================================================================
* dabram_wdrv.spice  write-bitline driver, one column
* ============================================================================
* WBL and WBLB each carry 16 WA drains and the column wire, about 8 fF.

.subckt dabram_wdrv D WBL WBLB VDD VSS

* complement of D for the true-side driver
XIP DB D VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1
XIN DB D VSS VSS sg13_lv_nmos w=0.20u l=0.13u ng=1

* bitline drivers, pull-down 2.3x the cell's WA so the written node falls fast
XBP  WBL  DB VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1
XBN  WBL  DB VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XBBP WBLB D  VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1
XBBN WBLB D  VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1

.ends dabram_wdrv
