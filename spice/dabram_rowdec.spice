* ============================================================================
* dabram_rowdec.spice  row decoder, wordline drivers, supply headers
* ============================================================================
* Diffusion: contacted ends are 0.34 um long, a contact shared by two gates of
* equal width is 0.38 um and split between them, and an uncontacted series
* node is 0.18 um, split. Perimeters include the gate edge, which the kit's
* model (swjuncap = 3) takes off again. Two-finger devices have the drain in
* the middle.

* ----------------------------------------------------------------------------
* one row: read and write wordline gates, drivers, header
* ----------------------------------------------------------------------------
* Loads per row: RWL 16 x (RA + RF gates) + wire, about 22 fF; WWL 16 x two
* WA gates + wire, about 20 fF; VVDD 16 latch pull-up pairs + wire, about 8 fF.
.subckt dabram_rowdec_row PA PB RWLEN WWLEN FLOAT RWL WWL VVDD VDDA VDD VSS

* read wordline: NAND3 then driver
* pull-ups on one diffusion, in order RN, XRP1, VDD, XRP2, RN, XRP3, VDD
XRP1 RN PA    VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.057p pd=1.28u ps=0.68u
XRP2 RN PB    VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.057p as=0.057p pd=0.68u ps=0.68u
XRP3 RN RWLEN VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.057p as=0.102p pd=0.68u ps=1.28u
* 3-high stack at 3x the PMOS width, balanced fall
* RN and VSS are contacted ends, R1 and R2 uncontacted
XRN1 RN PA    R1  VSS sg13_lv_nmos w=0.90u l=0.13u ng=1 ad=0.306p as=0.081p pd=2.48u ps=1.08u
XRN2 R1 PB    R2  VSS sg13_lv_nmos w=0.90u l=0.13u ng=1 ad=0.081p as=0.081p pd=1.08u ps=1.08u
XRN3 R2 RWLEN VSS VSS sg13_lv_nmos w=0.90u l=0.13u ng=1 ad=0.081p as=0.306p pd=1.08u ps=2.48u
* driver, 22 fF in about 0.3 ns at tt
* RWL in the middle of the two fingers, VDD at both ends
XRDP RWL RN VDD VDD sg13_lv_pmos w=2.00u l=0.13u ng=2 ad=0.380p as=0.680p pd=2.76u ps=5.36u
XRDN RWL RN VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u

* write wordline: NAND3 then driver, drawn like the read side
XWP1 WN PA    VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.057p pd=1.28u ps=0.68u
XWP2 WN PB    VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.057p as=0.057p pd=0.68u ps=0.68u
XWP3 WN WWLEN VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.057p as=0.102p pd=0.68u ps=1.28u
XWN1 WN PA    W1  VSS sg13_lv_nmos w=0.90u l=0.13u ng=1 ad=0.306p as=0.081p pd=2.48u ps=1.08u
XWN2 W1 PB    W2  VSS sg13_lv_nmos w=0.90u l=0.13u ng=1 ad=0.081p as=0.081p pd=1.08u ps=1.08u
XWN3 W2 WWLEN VSS VSS sg13_lv_nmos w=0.90u l=0.13u ng=1 ad=0.081p as=0.306p pd=1.08u ps=2.48u
XWDP WWL WN VDD VDD sg13_lv_pmos w=2.00u l=0.13u ng=2 ad=0.380p as=0.680p pd=2.76u ps=5.36u
XWDN WWL WN VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u

* header gate: high only while this row is written and FLOAT is high
* drawn like the wordline NAND3s
XHP1 HN PA    VDD VDD sg13_lv_pmos w=0.20u l=0.13u ng=1 ad=0.068p as=0.038p pd=1.08u ps=0.58u
XHP2 HN PB    VDD VDD sg13_lv_pmos w=0.20u l=0.13u ng=1 ad=0.038p as=0.038p pd=0.58u ps=0.58u
XHP3 HN FLOAT VDD VDD sg13_lv_pmos w=0.20u l=0.13u ng=1 ad=0.038p as=0.068p pd=0.58u ps=1.08u
XHN1 HN PA    H1  VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.041p pd=1.58u ps=0.63u
XHN2 H1 PB    H2  VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 ad=0.041p as=0.041p pd=0.63u ps=0.63u
XHN3 H2 FLOAT VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 ad=0.041p as=0.153p pd=0.63u ps=1.58u
XHIP HG HN VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XHIN HG HN VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* header: restores the written '1' of 16 cells while WWL is still high
* VVDD in the middle, so the floating row supply sees the smaller drain
XHDR VVDD HG VDDA VDDA sg13_lv_pmos w=1.50u l=0.13u ng=2 ad=0.285p as=0.510p pd=2.26u ps=4.36u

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
* the two inverters share their supply contacts
XI0P A0B A0 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.114p pd=1.88u ps=0.98u
XI0N A0B A0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.057p pd=1.28u ps=0.68u
XI1P A1B A1 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.114p pd=1.88u ps=0.98u
XI1N A1B A1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.057p pd=1.28u ps=0.68u

XG0 A0B A1B N0 VDD VSS dabram_rowdec_nand2
XG1 A0  A1B N1 VDD VSS dabram_rowdec_nand2
XG2 A0B A1  N2 VDD VSS dabram_rowdec_nand2
XG3 A0  A1  N3 VDD VSS dabram_rowdec_nand2

* drivers in pairs, each pair on one supply contact
XD0P P0 N0 VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 ad=0.408p as=0.228p pd=3.08u ps=1.58u
XD0N P0 N0 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.114p pd=1.88u ps=0.98u
XD1P P1 N1 VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 ad=0.408p as=0.228p pd=3.08u ps=1.58u
XD1N P1 N1 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.114p pd=1.88u ps=0.98u
XD2P P2 N2 VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 ad=0.408p as=0.228p pd=3.08u ps=1.58u
XD2N P2 N2 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.114p pd=1.88u ps=0.98u
XD3P P3 N3 VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 ad=0.408p as=0.228p pd=3.08u ps=1.58u
XD3N P3 N3 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.114p pd=1.88u ps=0.98u

XC_P0 P0 VSS cparasitic c=5f
XC_P1 P1 VSS cparasitic c=5f
XC_P2 P2 VSS cparasitic c=5f
XC_P3 P3 VSS cparasitic c=5f
.ends dabram_rowdec_pre

.subckt dabram_rowdec_nand2 A B Y VDD VSS
* Y shared between the pull-ups, VDD at the ends
XP1 Y A VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.057p as=0.102p pd=0.68u ps=1.28u
XP2 Y B VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.057p as=0.102p pd=0.68u ps=1.28u
* 2-high stack at 2x, M uncontacted
XN1 Y A M   VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.054p pd=1.88u ps=0.78u
XN2 M B VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.054p as=0.204p pd=0.78u ps=1.88u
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
* no PA and PB pull-ups, so RRN has a contacted end only
XRRP1 RRN RWLEN VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRRN1 RRN RWLEN RR1 VSS sg13_lv_nmos w=0.90u l=0.13u ng=1 ad=0.306p as=0.081p pd=2.48u ps=1.08u
XRRN2 RR1 VDD   RR2 VSS sg13_lv_nmos w=0.90u l=0.13u ng=1 ad=0.081p as=0.081p pd=1.08u ps=1.08u
XRRN3 RR2 VDD   VSS VSS sg13_lv_nmos w=0.90u l=0.13u ng=1 ad=0.081p as=0.306p pd=1.08u ps=2.48u
XRRDP RWLR RRN VDD VDD sg13_lv_pmos w=2.00u l=0.13u ng=2 ad=0.380p as=0.680p pd=2.76u ps=5.36u
XRRDN RWLR RRN VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u
* 16 cells' RA and RF gates, then the row's wire
* Drain, source and bulk are all on VSS, so the junctions carry no charge and
* the contacted ends only complete the cards.
XRL0  VSS RWLR VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRL1  VSS RWLR VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRL2  VSS RWLR VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRL3  VSS RWLR VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRL4  VSS RWLR VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRL5  VSS RWLR VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRL6  VSS RWLR VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRL7  VSS RWLR VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRL8  VSS RWLR VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRL9  VSS RWLR VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRL10 VSS RWLR VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRL11 VSS RWLR VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRL12 VSS RWLR VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRL13 VSS RWLR VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRL14 VSS RWLR VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRL15 VSS RWLR VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRL16 VSS RWLR VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRL17 VSS RWLR VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRL18 VSS RWLR VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRL19 VSS RWLR VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRL20 VSS RWLR VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRL21 VSS RWLR VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRL22 VSS RWLR VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRL23 VSS RWLR VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRL24 VSS RWLR VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRL25 VSS RWLR VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRL26 VSS RWLR VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRL27 VSS RWLR VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRL28 VSS RWLR VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRL29 VSS RWLR VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRL30 VSS RWLR VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRL31 VSS RWLR VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XC_RWLR RWLR VSS cparasitic c=4.8f
.ends dabram_rowdec
