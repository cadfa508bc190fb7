* ============================================================================
* dabram_sense.spice  read-bitline precharge, sense latch, output
* ============================================================================
* Diffusion: contacted ends are 0.34 um long, a contact shared by two gates of
* equal width is 0.38 um and split between them, and an uncontacted series
* node is 0.18 um, split. Perimeters include the gate edge, which the kit's
* model (swjuncap = 3) takes off again. The drawn column gives every device its
* own contacted ends and draws the series nodes 0.38 um long, and sign-off
* simulates its extracted netlist.

* WBL and WBLB only pass through, on Metal2 to the write driver below.
.subckt dabram_sense RBL WBL WBLB PREB SAE Q VDD VSS

* ----------------------------------------------------------------------------
* precharge
* ----------------------------------------------------------------------------
* 0 V to 95 % well inside 3 ns, ss
XPC   RBL   PREB  VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p  as=0.204p  pd=1.88u ps=1.88u

* ----------------------------------------------------------------------------
* local sense enable
* ----------------------------------------------------------------------------
* Only XEN1/XEP1 load SAE. The N-heavy skew switches SAEB early on the
* slow SAE edge.
* 1.2 fF of SAE per column
XEN1  SAEB  SAE   VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p  as=0.136p  pd=1.48u ps=1.48u
XEP1  SAEB  SAE   VDD VDD sg13_lv_pmos w=0.20u l=0.13u ng=1 ad=0.068p  as=0.068p  pd=1.08u ps=1.08u
* fans out to 4 gates
XEN2  SAED  SAEB  VSS VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.068p  as=0.068p  pd=1.08u ps=1.08u
XEP2  SAED  SAEB  VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 ad=0.136p  as=0.136p  pd=1.48u ps=1.48u
* drives 2 gates
XEN3  SAEDB SAED  VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p  as=0.051p  pd=0.98u ps=0.98u
XEP3  SAEDB SAED  VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p  as=0.102p  pd=1.28u ps=1.28u

* ----------------------------------------------------------------------------
* pass gate, open while SAE is low
* ----------------------------------------------------------------------------
* The pass gate closes on SAED and SAEDB, the last two enable stages.
* Near mid-rail both pass devices are barely on at 0.8 V, so S trails RBL
* and a late close lets it catch up before the decision.
* min, keeps RBL and S light
XTN   RBL   SAEDB S   VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p  as=0.102p  pd=1.28u ps=1.28u
XTP   RBL   SAED  S   VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p  as=0.102p  pd=1.28u ps=1.28u

* ----------------------------------------------------------------------------
* sense latch
* ----------------------------------------------------------------------------
* P/N = 4 puts the trip at 0.52 VDD, tt
XSP   SB    S     VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p  as=0.204p  pd=1.88u ps=1.88u
* XSN and XFN1 are equal width and share their VSS contact
XSN   SB    S     VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p  as=0.0285p pd=0.98u ps=0.53u

* clocked feedback, on while SAE is high
* min, S is under 2 fF
XFP1  FP    SB    VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.0135p as=0.051p  pd=0.33u ps=0.98u
XFP2  S     SAEDB FP  VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p  as=0.0135p pd=0.98u ps=0.33u
XFN1  FN    SB    VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0135p as=0.0285p pd=0.33u ps=0.53u
XFN2  S     SAED  FN  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p  as=0.0135p pd=0.98u ps=0.33u

* ----------------------------------------------------------------------------
* output latch, transparent while SAE is high
* ----------------------------------------------------------------------------
* input stage, QL follows S
* read 1 pulls QL up on SAEB, 0.4 um keeps SAEB and SB light
XIP1  IP    SB    VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 ad=0.036p  as=0.136p  pd=0.58u ps=1.48u
XIP2  QL    SAEB  IP  VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 ad=0.136p  as=0.036p  pd=1.48u ps=0.58u
* read 0 pulls QL down on SAED, the slow path, so as wide as QN
XIN1  IN    SB    VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.054p  as=0.204p  pd=0.78u ps=1.88u
XIN2  QL    SAED  IN  VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p  as=0.054p  pd=1.88u ps=0.78u

* storage inverter
* drives the Q driver, fanout 2, and raises QLB on a read 0
XLP   QLB   QL    VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p  as=0.204p  pd=1.88u ps=1.88u
XLN   QLB   QL    VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p  as=0.102p  pd=1.28u ps=1.28u

* hold feedback, on while SAE is low
* min, never fights the input stage
XHP1  HP    QLB   VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.0135p as=0.051p  pd=0.33u ps=0.98u
XHP2  QL    SAED  HP  VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p  as=0.0135p pd=0.98u ps=0.33u
XHN1  HN    QLB   VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0135p as=0.051p  pd=0.33u ps=0.98u
XHN2  QL    SAEB  HN  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p  as=0.0135p pd=0.98u ps=0.33u

* ----------------------------------------------------------------------------
* Q driver
* ----------------------------------------------------------------------------
* 4x min, drives 10 fF
XQP   Q     QLB   VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 ad=0.408p  as=0.408p  pd=3.08u ps=3.08u
XQN   Q     QLB   VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p  as=0.204p  pd=1.88u ps=1.88u

.ends dabram_sense
