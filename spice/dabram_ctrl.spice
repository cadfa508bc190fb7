* ============================================================================
* dabram_ctrl.spice  input flops and self-timed read and write control
* ============================================================================
* Built from kit standard cells only. The testbench or the macro netlist
* includes the kit's sg13g2_stdcell.spice.

.subckt dabram_ctrl CLK A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 REN WEN SAE RWLR
+ AQ0 AQ1 AQ2 AQ3 DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 DQ7 DQ8 DQ9 DQ10 DQ11 DQ12 DQ13 DQ14 DQ15 RWLEN WWLEN FLOAT PREB VDD VSS

* ----------------------------------------------------------------------------
* reset tie-off
* ----------------------------------------------------------------------------
XTIE   tie_high      VDD           VSS           sg13g2_tiehi

* ----------------------------------------------------------------------------
* address flops, every edge
* ----------------------------------------------------------------------------
XAQ0   AQ0           CLK           A0            tie_high      VDD           VSS           sg13g2_dfrbpq_1
XAQ1   AQ1           CLK           A1            tie_high      VDD           VSS           sg13g2_dfrbpq_1
XAQ2   AQ2           CLK           A2            tie_high      VDD           VSS           sg13g2_dfrbpq_1
XAQ3   AQ3           CLK           A3            tie_high      VDD           VSS           sg13g2_dfrbpq_1

* ----------------------------------------------------------------------------
* data flops, write edges only
* ----------------------------------------------------------------------------
* The write drivers follow DQ at all times, so the data clock is gated by WEN
* alone and DQ holds through reads and idle cycles.
XGATE  data_clock    CLK           WEN           VDD           VSS           sg13g2_lgcp_1

XDQ0   DQ0           data_clock    D0            tie_high      VDD           VSS           sg13g2_dfrbpq_1
XDQ1   DQ1           data_clock    D1            tie_high      VDD           VSS           sg13g2_dfrbpq_1
XDQ2   DQ2           data_clock    D2            tie_high      VDD           VSS           sg13g2_dfrbpq_1
XDQ3   DQ3           data_clock    D3            tie_high      VDD           VSS           sg13g2_dfrbpq_1
XDQ4   DQ4           data_clock    D4            tie_high      VDD           VSS           sg13g2_dfrbpq_1
XDQ5   DQ5           data_clock    D5            tie_high      VDD           VSS           sg13g2_dfrbpq_1
XDQ6   DQ6           data_clock    D6            tie_high      VDD           VSS           sg13g2_dfrbpq_1
XDQ7   DQ7           data_clock    D7            tie_high      VDD           VSS           sg13g2_dfrbpq_1
XDQ8   DQ8           data_clock    D8            tie_high      VDD           VSS           sg13g2_dfrbpq_1
XDQ9   DQ9           data_clock    D9            tie_high      VDD           VSS           sg13g2_dfrbpq_1
XDQ10  DQ10          data_clock    D10           tie_high      VDD           VSS           sg13g2_dfrbpq_1
XDQ11  DQ11          data_clock    D11           tie_high      VDD           VSS           sg13g2_dfrbpq_1
XDQ12  DQ12          data_clock    D12           tie_high      VDD           VSS           sg13g2_dfrbpq_1
XDQ13  DQ13          data_clock    D13           tie_high      VDD           VSS           sg13g2_dfrbpq_1
XDQ14  DQ14          data_clock    D14           tie_high      VDD           VSS           sg13g2_dfrbpq_1
XDQ15  DQ15          data_clock    D15           tie_high      VDD           VSS           sg13g2_dfrbpq_1

* ----------------------------------------------------------------------------
* read one-shot, cleared by SAE
* ----------------------------------------------------------------------------
XRREQ  read_request  WEN           REN           VDD           VSS           sg13g2_nor2b_1
XSAEB  sense_b       SAE           VDD           VSS           sg13g2_inv_1
XRF    read_flag     CLK           read_request  sense_b       VDD           VSS           sg13g2_dfrbpq_1

* RF and the address flops share CLK and cell, so their clock-to-Q match and
* this delay only has to cover the predecoder's two gates.
XRSET  read_settled  read_flag     VDD           VSS           sg13g2_dlygate4sd2_1
* double drive for 25 fF of decoder and delay line
XRWL   RWLEN         read_flag     read_settled  VDD           VSS           sg13g2_and2_2

* ----------------------------------------------------------------------------
* precharge off while any read is in flight
* ----------------------------------------------------------------------------
* PREB rises on read_flag, a settle delay and an AND ahead of RWLEN, so the
* precharge is off before any read wordline rises. RWLEN high implies
* read_flag high, and SAE covers the gap when read_flag clears first.
* double drive for 40 fF of precharge gates
XPRE   PREB          read_flag     SAE           RWLR          VDD           VSS           sg13g2_or3_2

* ----------------------------------------------------------------------------
* write one-shot and its delay chain
* ----------------------------------------------------------------------------
XWF    write_flag    CLK           WEN           write_reset_b VDD           VSS           sg13g2_dfrbpq_1

* address settle, T1
XWS    write_settled write_flag    VDD           VSS           sg13g2_dlygate4sd3_1
XWWL   WWLEN         write_flag    write_settled VDD           VSS           sg13g2_and2_1

* The chain runs from the main supply. It leaks about 2 nA at tt, which the
* standby budget carries, and has no powered-down nodes left floating.

* float window, T2: eleven cells keep it above 2.5 ns at ff, 1.32 V
XFL1   float1        write_settled VDD           VSS           sg13g2_dlygate4sd3_1
XFL2   float2        float1        VDD           VSS           sg13g2_dlygate4sd3_1
XFL3   float3        float2        VDD           VSS           sg13g2_dlygate4sd3_1
XFL4   float4        float3        VDD           VSS           sg13g2_dlygate4sd3_1
XFL5   float5        float4        VDD           VSS           sg13g2_dlygate4sd3_1
XFL6   float6        float5        VDD           VSS           sg13g2_dlygate4sd3_1
XFL7   float7        float6        VDD           VSS           sg13g2_dlygate4sd3_1
XFL8   float8        float7        VDD           VSS           sg13g2_dlygate4sd3_1
XFL9   float9        float8        VDD           VSS           sg13g2_dlygate4sd3_1
XFL10  float10       float9        VDD           VSS           sg13g2_dlygate4sd3_1
XFL11  float_end     float10       VDD           VSS           sg13g2_dlygate4sd3_1

* T2 falls after WWLEN when WF clears, so FLOAT cannot pulse at the end
XFLOAT FLOAT         float_end     WWLEN         VDD           VSS           sg13g2_nor2b_1

* restore, T3, clears WF
XRS1   restore1      float_end     VDD           VSS           sg13g2_dlygate4sd3_1
XRS2   restore2      restore1      VDD           VSS           sg13g2_dlygate4sd3_1
XRS3   restore3      restore2      VDD           VSS           sg13g2_dlygate4sd3_1
XRS4   restore_end   restore3      VDD           VSS           sg13g2_dlygate4sd3_1

* T1 stretches the reset one cell delay past WF clearing
XWRST  write_reset_b restore_end   write_settled VDD           VSS           sg13g2_nand2_1

* ----------------------------------------------------------------------------
* wire loads
* ----------------------------------------------------------------------------
XCW_CLK  CLK        VSS cparasitic c=8f
XCW_DCLK data_clock VSS cparasitic c=10f
XCW_WF   write_flag VSS cparasitic c=3f

.ends dabram_ctrl
