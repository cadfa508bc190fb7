* ============================================================================
* dabram_rowdec.spice  row decoder, wordline drivers, supply headers
* ============================================================================

* ----------------------------------------------------------------------------
* one row: read and write wordline gates, drivers, header
* ----------------------------------------------------------------------------
* Loads per row: RWL 16 x (RA + RF gates) + wire, about 22 fF; WWL 16 x two
* WA gates + wire, about 20 fF; VVDD 16 latch pull-up pairs + wire, about 8 fF.
.subckt dabram_rowdec_row PA PB RWLEN WWLEN FLOAT RWL WWL VVDD VDDA VDD VSS

* read wordline: NAND3 then driver
XRP1 RN PA    VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XRP2 RN PB    VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XRP3 RN RWLEN VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
* 3-high stack at 3x the PMOS width, balanced fall
XRN1 RN PA    R1  VSS sg13_lv_nmos w=0.90u l=0.13u ng=1 ad=0.153p as=0.081p pd=1.24u ps=0.18u
XRN2 R1 PB    R2  VSS sg13_lv_nmos w=0.90u l=0.13u ng=1 ad=0.081p as=0.081p pd=0.18u ps=0.18u
XRN3 R2 RWLEN VSS VSS sg13_lv_nmos w=0.90u l=0.13u ng=1 ad=0.081p as=0.153p pd=0.18u ps=1.24u
* driver, 22 fF in about 0.3 ns at tt
XRDP RWL RN VDD VDD sg13_lv_pmos w=2.00u l=0.13u ng=2
XRDN RWL RN VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1

* write wordline: NAND3 then driver
XWP1 WN PA    VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XWP2 WN PB    VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XWP3 WN WWLEN VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XWN1 WN PA    W1  VSS sg13_lv_nmos w=0.90u l=0.13u ng=1 ad=0.153p as=0.081p pd=1.24u ps=0.18u
XWN2 W1 PB    W2  VSS sg13_lv_nmos w=0.90u l=0.13u ng=1 ad=0.081p as=0.081p pd=0.18u ps=0.18u
XWN3 W2 WWLEN VSS VSS sg13_lv_nmos w=0.90u l=0.13u ng=1 ad=0.081p as=0.153p pd=0.18u ps=1.24u
XWDP WWL WN VDD VDD sg13_lv_pmos w=2.00u l=0.13u ng=2
XWDN WWL WN VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1

* header gate: high only while this row is written and FLOAT is high
XHP1 HN PA    VDD VDD sg13_lv_pmos w=0.20u l=0.13u ng=1
XHP2 HN PB    VDD VDD sg13_lv_pmos w=0.20u l=0.13u ng=1
XHP3 HN FLOAT VDD VDD sg13_lv_pmos w=0.20u l=0.13u ng=1
XHN1 HN PA    H1  VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 ad=0.077p as=0.041p pd=0.79u ps=0.18u
XHN2 H1 PB    H2  VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 ad=0.041p as=0.041p pd=0.18u ps=0.18u
XHN3 H2 FLOAT VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 ad=0.041p as=0.077p pd=0.18u ps=0.79u
XHIP HG HN VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XHIN HG HN VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
* header: restores the written '1' of 16 cells while WWL is still high
XHDR VVDD HG VDDA VDDA sg13_lv_pmos w=1.50u l=0.13u ng=2

* wire loads
XC_RN RN VSS cparasitic c=0.3f
XC_WN WN VSS cparasitic c=0.3f
XC_HG HG VSS cparasitic c=0.3f
.ends dabram_rowdec_row

* ----------------------------------------------------------------------------
* 2-to-4 predecoder
* ----------------------------------------------------------------------------
* Each output drives 4 rows x 3 NAND3 gates and 30 um of wire, about 15 fF.
.subckt dabram_rowdec_pre A0 A1 P0 P1 P2 P3 VDD VSS
XI0P A0B A0 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XI0N A0B A0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XI1P A1B A1 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XI1N A1B A1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1

XG0 A0B A1B N0 VDD VSS dabram_rowdec_nand2
XG1 A0  A1B N1 VDD VSS dabram_rowdec_nand2
XG2 A0B A1  N2 VDD VSS dabram_rowdec_nand2
XG3 A0  A1  N3 VDD VSS dabram_rowdec_nand2

XD0P P0 N0 VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1
XD0N P0 N0 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XD1P P1 N1 VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1
XD1N P1 N1 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XD2P P2 N2 VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1
XD2N P2 N2 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XD3P P3 N3 VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1
XD3N P3 N3 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1

XC_P0 P0 VSS cparasitic c=5f
XC_P1 P1 VSS cparasitic c=5f
XC_P2 P2 VSS cparasitic c=5f
XC_P3 P3 VSS cparasitic c=5f
.ends dabram_rowdec_pre

.subckt dabram_rowdec_nand2 A B Y VDD VSS
XP1 Y A VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XP2 Y B VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
* 2-high stack at 2x
XN1 Y A M   VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.102p as=0.054p pd=0.94u ps=0.18u
XN2 M B VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.054p as=0.102p pd=0.18u ps=0.94u
.ends dabram_rowdec_nand2

* ----------------------------------------------------------------------------
* decoder
* ----------------------------------------------------------------------------
.subckt dabram_rowdec A0 A1 A2 A3 RWLEN WWLEN FLOAT
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ VVDD0 VVDD1 VVDD2 VVDD3 VVDD4 VVDD5 VVDD6 VVDD7 VVDD8 VVDD9 VVDD10 VVDD11 VVDD12 VVDD13 VVDD14 VVDD15
+ RWLR VDDA VDD VSS

XPL A0 A1 PL0 PL1 PL2 PL3 VDD VSS dabram_rowdec_pre
XPH A2 A3 PH0 PH1 PH2 PH3 VDD VSS dabram_rowdec_pre

* enables run the height of the decoder, 50 um
XC_RWLEN RWLEN VSS cparasitic c=8f
XC_WWLEN WWLEN VSS cparasitic c=8f
XC_FLOAT FLOAT VSS cparasitic c=8f

* row r = 4 x A[3:2] + A[1:0]
XR0  PL0 PH0 RWLEN WWLEN FLOAT RWL0  WWL0  VVDD0  VDDA VDD VSS dabram_rowdec_row
XR1  PL1 PH0 RWLEN WWLEN FLOAT RWL1  WWL1  VVDD1  VDDA VDD VSS dabram_rowdec_row
XR2  PL2 PH0 RWLEN WWLEN FLOAT RWL2  WWL2  VVDD2  VDDA VDD VSS dabram_rowdec_row
XR3  PL3 PH0 RWLEN WWLEN FLOAT RWL3  WWL3  VVDD3  VDDA VDD VSS dabram_rowdec_row
XR4  PL0 PH1 RWLEN WWLEN FLOAT RWL4  WWL4  VVDD4  VDDA VDD VSS dabram_rowdec_row
XR5  PL1 PH1 RWLEN WWLEN FLOAT RWL5  WWL5  VVDD5  VDDA VDD VSS dabram_rowdec_row
XR6  PL2 PH1 RWLEN WWLEN FLOAT RWL6  WWL6  VVDD6  VDDA VDD VSS dabram_rowdec_row
XR7  PL3 PH1 RWLEN WWLEN FLOAT RWL7  WWL7  VVDD7  VDDA VDD VSS dabram_rowdec_row
XR8  PL0 PH2 RWLEN WWLEN FLOAT RWL8  WWL8  VVDD8  VDDA VDD VSS dabram_rowdec_row
XR9  PL1 PH2 RWLEN WWLEN FLOAT RWL9  WWL9  VVDD9  VDDA VDD VSS dabram_rowdec_row
XR10 PL2 PH2 RWLEN WWLEN FLOAT RWL10 WWL10 VVDD10 VDDA VDD VSS dabram_rowdec_row
XR11 PL3 PH2 RWLEN WWLEN FLOAT RWL11 WWL11 VVDD11 VDDA VDD VSS dabram_rowdec_row
XR12 PL0 PH3 RWLEN WWLEN FLOAT RWL12 WWL12 VVDD12 VDDA VDD VSS dabram_rowdec_row
XR13 PL1 PH3 RWLEN WWLEN FLOAT RWL13 WWL13 VVDD13 VDDA VDD VSS dabram_rowdec_row
XR14 PL2 PH3 RWLEN WWLEN FLOAT RWL14 WWL14 VVDD14 VDDA VDD VSS dabram_rowdec_row
XR15 PL3 PH3 RWLEN WWLEN FLOAT RWL15 WWL15 VVDD15 VDDA VDD VSS dabram_rowdec_row

* replica read wordline: always selected, same driver and load as a row
XRRP1 RRN RWLEN VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XRRN1 RRN RWLEN RR1 VSS sg13_lv_nmos w=0.90u l=0.13u ng=1 ad=0.153p as=0.081p pd=1.24u ps=0.18u
XRRN2 RR1 VDD   RR2 VSS sg13_lv_nmos w=0.90u l=0.13u ng=1 ad=0.081p as=0.081p pd=0.18u ps=0.18u
XRRN3 RR2 VDD   VSS VSS sg13_lv_nmos w=0.90u l=0.13u ng=1 ad=0.081p as=0.153p pd=0.18u ps=1.24u
XRRDP RWLR RRN VDD VDD sg13_lv_pmos w=2.00u l=0.13u ng=2
XRRDN RWLR RRN VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
* 16 cells' RA and RF gates, then the row's wire
XRL0  VSS RWLR VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XRL1  VSS RWLR VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XRL2  VSS RWLR VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XRL3  VSS RWLR VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XRL4  VSS RWLR VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XRL5  VSS RWLR VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XRL6  VSS RWLR VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XRL7  VSS RWLR VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XRL8  VSS RWLR VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XRL9  VSS RWLR VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XRL10 VSS RWLR VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XRL11 VSS RWLR VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XRL12 VSS RWLR VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XRL13 VSS RWLR VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XRL14 VSS RWLR VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XRL15 VSS RWLR VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XRL16 VSS RWLR VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XRL17 VSS RWLR VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XRL18 VSS RWLR VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XRL19 VSS RWLR VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XRL20 VSS RWLR VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XRL21 VSS RWLR VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XRL22 VSS RWLR VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XRL23 VSS RWLR VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XRL24 VSS RWLR VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XRL25 VSS RWLR VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XRL26 VSS RWLR VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XRL27 VSS RWLR VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XRL28 VSS RWLR VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XRL29 VSS RWLR VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XRL30 VSS RWLR VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XRL31 VSS RWLR VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XC_RWLR RWLR VSS cparasitic c=4.8f
.ends dabram_rowdec
