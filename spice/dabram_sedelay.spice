* ============================================================================
* dabram_sedelay.spice  trimmed self-timed sense-enable delay line
* ============================================================================
* Diffusion: a contacted end is 0.34 um long, a contact shared by two gates
* is 0.38 um and split between them, and an uncontacted series node is
* 0.18 um and split. Perimeters include the gate edge.

.subckt dabram_sedelay START TRIM0 TRIM1 TRIM2 SAE VDD VSS

* ----------------------------------------------------------------------------
* START buffer
* ----------------------------------------------------------------------------
XIN1N     SB     START  VSS    VSS  sg13_lv_nmos w=0.6u  l=0.13u ng=1 ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u  $ light load on START
XIN1P     SB     START  VDD    VDD  sg13_lv_pmos w=1.2u  l=0.13u ng=1 ad=0.408p  as=0.408p  pd=3.08u  ps=3.08u
XIN2N     S      SB     VSS    VSS  sg13_lv_nmos w=1.2u  l=0.13u ng=1 ad=0.408p  as=0.408p  pd=3.08u  ps=3.08u  $ nine resets, output gate
XIN2P     S      SB     VDD    VDD  sg13_lv_pmos w=2.4u  l=0.13u ng=1 ad=0.816p  as=0.816p  pd=5.48u  ps=5.48u

* ----------------------------------------------------------------------------
* base stages, read-stack replica
* ----------------------------------------------------------------------------
* Each stage discharges through a copy of the cell read stack, so the base
* delay follows the read bitline over corners. Retune the base with the
* number of stages or the XB*C loads.

* stage 1
XB1PS     XB1    S      VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p  as=0.051p  pd=0.98u  ps=0.98u  $ min, START is low in reset
XB1N1     XB1    START  MB1A   VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 ad=0.102p  as=0.027p  pd=1.28u  ps=0.48u  $ cell read stack copy
XB1N2     MB1A   VDD    MB1B   VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 ad=0.027p  as=0.027p  pd=0.48u  ps=0.48u
XB1N3     MB1B   VDD    VSS    VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 ad=0.027p  as=0.102p  pd=0.48u  ps=1.28u
XB1C      VSS    XB1    VSS    VSS  sg13_lv_nmos w=1.8u  l=0.5u  ng=1 ad=0.612p  as=0.612p  pd=4.28u  ps=4.28u  $ code 000 past the drawn latch decision at ss
XB1IN     YB1    XB1    VSS    VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u
XB1IP     YB1    XB1    VDD    VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1 ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u

* stage 2
XB2PS     XB2    S      VDD    VDD  sg13_lv_pmos w=0.3u  l=0.13u ng=1 ad=0.057p  as=0.102p  pd=0.68u  ps=1.28u  $ beats the stack on reset
XB2PA     XB2    YB1    VDD    VDD  sg13_lv_pmos w=0.3u  l=0.13u ng=1 ad=0.057p  as=0.102p  pd=0.68u  ps=1.28u  $ static hold
XB2N1     XB2    YB1    MB2A   VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 ad=0.102p  as=0.027p  pd=1.28u  ps=0.48u  $ cell read stack copy
XB2N2     MB2A   VDD    MB2B   VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 ad=0.027p  as=0.027p  pd=0.48u  ps=0.48u
XB2N3     MB2B   VDD    VSS    VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 ad=0.027p  as=0.102p  pd=0.48u  ps=1.28u
XB2C      VSS    XB2    VSS    VSS  sg13_lv_nmos w=1.8u  l=0.5u  ng=1 ad=0.612p  as=0.612p  pd=4.28u  ps=4.28u  $ code 000 past the drawn latch decision at ss
XB2IN     T0     XB2    VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p  as=0.051p  pd=0.98u  ps=0.98u  $ matches a step output
XB2IP     T0     XB2    VDD    VDD  sg13_lv_pmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  $ drives a long gate

* ----------------------------------------------------------------------------
* step stages, long-channel starved
* ----------------------------------------------------------------------------
* The 2.5 um starving device sits on the flat part of the threshold roll-off
* and its gate is the previous tap, so no bias node is needed. One inverter
* per stage trips on the ramp and drives the next gate and the tap directly.
* XS*C sets the step.
* As the tap turns the starving device on, its drain takes part of the
* channel charge while XS is held only by a PMOS that the same tap turns off.
* That kick goes with W*L over the node capacitance, and at a fixed step with
* L squared. A 0.3 um by 5 um device lifted XS1 0.28 V and the other steps
* 0.12 V above a 1.32 V supply. At 0.2 um by 2.5 um the gate area is a third
* and XS*C twice as large, so the pulse energy rises by only 5 % at tt.
* Narrower devices lose current to the narrow-width shift at ss and widen the
* step spread over corners.

* step 1
XS1PS     XS1    S      VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.0285p  as=0.051p  pd=0.53u  ps=0.98u  $ min, fights 5 uA only
XS1PA     XS1    T0     VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.0285p  as=0.051p  pd=0.53u  ps=0.98u  $ static hold
XS1NL     XS1    T0     VSS    VSS  sg13_lv_nmos w=0.2u  l=2.5u  ng=1 ad=0.068p  as=0.068p  pd=1.08u  ps=1.08u  $ flat threshold, about 5 uA
XS1C      VSS    XS1    VSS    VSS  sg13_lv_nmos w=0.87u l=2u    ng=1 ad=0.296p  as=0.296p  pd=2.42u  ps=2.42u  $ T0 has a sharp edge, so step 1 loads less
XS1IN     T1     XS1    VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p  as=0.051p  pd=0.98u  ps=0.98u  $ weak, limits crowbar
XS1IP     T1     XS1    VDD    VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1 ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u  $ trips high, drives a long gate

* step 2
XS2PS     XS2    S      VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.0285p  as=0.051p  pd=0.53u  ps=0.98u  $ min, fights 5 uA only
XS2PA     XS2    T1     VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.0285p  as=0.051p  pd=0.53u  ps=0.98u  $ static hold
XS2NL     XS2    T1     VSS    VSS  sg13_lv_nmos w=0.2u  l=2.5u  ng=1 ad=0.068p  as=0.068p  pd=1.08u  ps=1.08u  $ flat threshold, about 5 uA
XS2C      VSS    XS2    VSS    VSS  sg13_lv_nmos w=1u    l=2u    ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  $ sets the step, holds the kick
XS2IN     T2     XS2    VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p  as=0.051p  pd=0.98u  ps=0.98u  $ weak, limits crowbar
XS2IP     T2     XS2    VDD    VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1 ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u  $ trips high, drives a long gate

* step 3
XS3PS     XS3    S      VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.0285p  as=0.051p  pd=0.53u  ps=0.98u  $ min, fights 5 uA only
XS3PA     XS3    T2     VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.0285p  as=0.051p  pd=0.53u  ps=0.98u  $ static hold
XS3NL     XS3    T2     VSS    VSS  sg13_lv_nmos w=0.2u  l=2.5u  ng=1 ad=0.068p  as=0.068p  pd=1.08u  ps=1.08u  $ flat threshold, about 5 uA
XS3C      VSS    XS3    VSS    VSS  sg13_lv_nmos w=1u    l=2u    ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  $ sets the step, holds the kick
XS3IN     T3     XS3    VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p  as=0.051p  pd=0.98u  ps=0.98u  $ weak, limits crowbar
XS3IP     T3     XS3    VDD    VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1 ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u  $ trips high, drives a long gate

* step 4
XS4PS     XS4    S      VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.0285p  as=0.051p  pd=0.53u  ps=0.98u  $ min, fights 5 uA only
XS4PA     XS4    T3     VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.0285p  as=0.051p  pd=0.53u  ps=0.98u  $ static hold
XS4NL     XS4    T3     VSS    VSS  sg13_lv_nmos w=0.2u  l=2.5u  ng=1 ad=0.068p  as=0.068p  pd=1.08u  ps=1.08u  $ flat threshold, about 5 uA
XS4C      VSS    XS4    VSS    VSS  sg13_lv_nmos w=1u    l=2u    ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  $ sets the step, holds the kick
XS4IN     T4     XS4    VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p  as=0.051p  pd=0.98u  ps=0.98u  $ weak, limits crowbar
XS4IP     T4     XS4    VDD    VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1 ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u  $ trips high, drives a long gate

* step 5
XS5PS     XS5    S      VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.0285p  as=0.051p  pd=0.53u  ps=0.98u  $ min, fights 5 uA only
XS5PA     XS5    T4     VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.0285p  as=0.051p  pd=0.53u  ps=0.98u  $ static hold
XS5NL     XS5    T4     VSS    VSS  sg13_lv_nmos w=0.2u  l=2.5u  ng=1 ad=0.068p  as=0.068p  pd=1.08u  ps=1.08u  $ flat threshold, about 5 uA
XS5C      VSS    XS5    VSS    VSS  sg13_lv_nmos w=1u    l=2u    ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  $ sets the step, holds the kick
XS5IN     T5     XS5    VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p  as=0.051p  pd=0.98u  ps=0.98u  $ weak, limits crowbar
XS5IP     T5     XS5    VDD    VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1 ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u  $ trips high, drives a long gate

* step 6
XS6PS     XS6    S      VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.0285p  as=0.051p  pd=0.53u  ps=0.98u  $ min, fights 5 uA only
XS6PA     XS6    T5     VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.0285p  as=0.051p  pd=0.53u  ps=0.98u  $ static hold
XS6NL     XS6    T5     VSS    VSS  sg13_lv_nmos w=0.2u  l=2.5u  ng=1 ad=0.068p  as=0.068p  pd=1.08u  ps=1.08u  $ flat threshold, about 5 uA
XS6C      VSS    XS6    VSS    VSS  sg13_lv_nmos w=1u    l=2u    ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  $ sets the step, holds the kick
XS6IN     T6     XS6    VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p  as=0.051p  pd=0.98u  ps=0.98u  $ weak, limits crowbar
XS6IP     T6     XS6    VDD    VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1 ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u  $ trips high, drives a long gate

* step 7
XS7PS     XS7    S      VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.0285p  as=0.051p  pd=0.53u  ps=0.98u  $ min, fights 5 uA only
XS7PA     XS7    T6     VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.0285p  as=0.051p  pd=0.53u  ps=0.98u  $ static hold
XS7NL     XS7    T6     VSS    VSS  sg13_lv_nmos w=0.2u  l=2.5u  ng=1 ad=0.068p  as=0.068p  pd=1.08u  ps=1.08u  $ flat threshold, about 5 uA
XS7C      VSS    XS7    VSS    VSS  sg13_lv_nmos w=1u    l=2u    ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  $ sets the step, holds the kick
XS7IN     T7     XS7    VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p  as=0.051p  pd=0.98u  ps=0.98u  $ weak, limits crowbar
XS7IP     T7     XS7    VDD    VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1 ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u  $ trips high, drives a long gate

* T7 carries the gate load of a following stage, so step 7 matches the others.
XT7L      VSS    T7     VSS    VSS  sg13_lv_nmos w=0.2u  l=1.7u  ng=1 ad=0.068p  as=0.068p  pd=1.08u  ps=1.08u  $ channel fully on, 2/3 of 2.5 um

* ----------------------------------------------------------------------------
* trim decode and tap mux
* ----------------------------------------------------------------------------
* Every tap sees one off gate pair whatever the code, so the steps are equal.
* A binary tree hung the unused branches on earlier taps and moved the steps
* by up to 5 %.
XTR0N     TRIMB0 TRIM0  VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p  as=0.051p  pd=0.98u  ps=0.98u  $ static, min
XTR0P     TRIMB0 TRIM0  VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p  as=0.051p  pd=0.98u  ps=0.98u
XTR1N     TRIMB1 TRIM1  VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p  as=0.051p  pd=0.98u  ps=0.98u  $ static, min
XTR1P     TRIMB1 TRIM1  VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p  as=0.051p  pd=0.98u  ps=0.98u
XTR2N     TRIMB2 TRIM2  VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p  as=0.051p  pd=0.98u  ps=0.98u  $ static, min
XTR2P     TRIMB2 TRIM2  VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p  as=0.051p  pd=0.98u  ps=0.98u

* Each NOR3 has its PMOS in series and its NMOS in a row, VSS-SEL-VSS-SEL.
* Neighbouring pass gates share their MSEL contact.

* code 000
XD0P2     VDD    TRIM2  D0A    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p  as=0.013p  pd=0.98u  ps=0.33u  $ static, min
XD0P1     D0A    TRIM1  D0B    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.013p  as=0.013p  pd=0.33u  ps=0.33u
XD0P0     D0B    TRIM0  SEL0   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.013p  as=0.051p  pd=0.33u  ps=0.98u
XD0N0     SEL0   TRIM0  VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0285p  as=0.051p  pd=0.53u  ps=0.98u
XD0N1     SEL0   TRIM1  VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0285p  as=0.0285p  pd=0.53u  ps=0.53u
XD0N2     SEL0   TRIM2  VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p  as=0.0285p  pd=0.98u  ps=0.53u
XD0IN     SELB0  SEL0   VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p  as=0.051p  pd=0.98u  ps=0.98u
XD0IP     SELB0  SEL0   VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p  as=0.051p  pd=0.98u  ps=0.98u
XM0N      T0     SEL0   MSEL   VSS  sg13_lv_nmos w=0.6u  l=0.13u ng=1 ad=0.204p  as=0.114p  pd=1.88u  ps=0.98u  $ one pass gate, drives the SAE gate
XM0P      T0     SELB0  MSEL   VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1 ad=0.204p  as=0.114p  pd=1.88u  ps=0.98u

* code 001
XD1P2     VDD    TRIM2  D1A    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p  as=0.013p  pd=0.98u  ps=0.33u  $ static, min
XD1P1     D1A    TRIM1  D1B    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.013p  as=0.013p  pd=0.33u  ps=0.33u
XD1P0     D1B    TRIMB0 SEL1   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.013p  as=0.051p  pd=0.33u  ps=0.98u
XD1N0     SEL1   TRIMB0 VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0285p  as=0.051p  pd=0.53u  ps=0.98u
XD1N1     SEL1   TRIM1  VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0285p  as=0.0285p  pd=0.53u  ps=0.53u
XD1N2     SEL1   TRIM2  VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p  as=0.0285p  pd=0.98u  ps=0.53u
XD1IN     SELB1  SEL1   VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p  as=0.051p  pd=0.98u  ps=0.98u
XD1IP     SELB1  SEL1   VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p  as=0.051p  pd=0.98u  ps=0.98u
XM1N      T1     SEL1   MSEL   VSS  sg13_lv_nmos w=0.6u  l=0.13u ng=1 ad=0.204p  as=0.114p  pd=1.88u  ps=0.98u  $ one pass gate, drives the SAE gate
XM1P      T1     SELB1  MSEL   VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1 ad=0.204p  as=0.114p  pd=1.88u  ps=0.98u

* code 010
XD2P2     VDD    TRIM2  D2A    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p  as=0.013p  pd=0.98u  ps=0.33u  $ static, min
XD2P1     D2A    TRIMB1 D2B    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.013p  as=0.013p  pd=0.33u  ps=0.33u
XD2P0     D2B    TRIM0  SEL2   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.013p  as=0.051p  pd=0.33u  ps=0.98u
XD2N0     SEL2   TRIM0  VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0285p  as=0.051p  pd=0.53u  ps=0.98u
XD2N1     SEL2   TRIMB1 VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0285p  as=0.0285p  pd=0.53u  ps=0.53u
XD2N2     SEL2   TRIM2  VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p  as=0.0285p  pd=0.98u  ps=0.53u
XD2IN     SELB2  SEL2   VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p  as=0.051p  pd=0.98u  ps=0.98u
XD2IP     SELB2  SEL2   VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p  as=0.051p  pd=0.98u  ps=0.98u
XM2N      T2     SEL2   MSEL   VSS  sg13_lv_nmos w=0.6u  l=0.13u ng=1 ad=0.204p  as=0.114p  pd=1.88u  ps=0.98u  $ one pass gate, drives the SAE gate
XM2P      T2     SELB2  MSEL   VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1 ad=0.204p  as=0.114p  pd=1.88u  ps=0.98u

* code 011
XD3P2     VDD    TRIM2  D3A    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p  as=0.013p  pd=0.98u  ps=0.33u  $ static, min
XD3P1     D3A    TRIMB1 D3B    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.013p  as=0.013p  pd=0.33u  ps=0.33u
XD3P0     D3B    TRIMB0 SEL3   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.013p  as=0.051p  pd=0.33u  ps=0.98u
XD3N0     SEL3   TRIMB0 VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0285p  as=0.051p  pd=0.53u  ps=0.98u
XD3N1     SEL3   TRIMB1 VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0285p  as=0.0285p  pd=0.53u  ps=0.53u
XD3N2     SEL3   TRIM2  VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p  as=0.0285p  pd=0.98u  ps=0.53u
XD3IN     SELB3  SEL3   VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p  as=0.051p  pd=0.98u  ps=0.98u
XD3IP     SELB3  SEL3   VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p  as=0.051p  pd=0.98u  ps=0.98u
XM3N      T3     SEL3   MSEL   VSS  sg13_lv_nmos w=0.6u  l=0.13u ng=1 ad=0.204p  as=0.114p  pd=1.88u  ps=0.98u  $ one pass gate, drives the SAE gate
XM3P      T3     SELB3  MSEL   VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1 ad=0.204p  as=0.114p  pd=1.88u  ps=0.98u

* code 100
XD4P2     VDD    TRIMB2 D4A    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p  as=0.013p  pd=0.98u  ps=0.33u  $ static, min
XD4P1     D4A    TRIM1  D4B    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.013p  as=0.013p  pd=0.33u  ps=0.33u
XD4P0     D4B    TRIM0  SEL4   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.013p  as=0.051p  pd=0.33u  ps=0.98u
XD4N0     SEL4   TRIM0  VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0285p  as=0.051p  pd=0.53u  ps=0.98u
XD4N1     SEL4   TRIM1  VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0285p  as=0.0285p  pd=0.53u  ps=0.53u
XD4N2     SEL4   TRIMB2 VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p  as=0.0285p  pd=0.98u  ps=0.53u
XD4IN     SELB4  SEL4   VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p  as=0.051p  pd=0.98u  ps=0.98u
XD4IP     SELB4  SEL4   VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p  as=0.051p  pd=0.98u  ps=0.98u
XM4N      T4     SEL4   MSEL   VSS  sg13_lv_nmos w=0.6u  l=0.13u ng=1 ad=0.204p  as=0.114p  pd=1.88u  ps=0.98u  $ one pass gate, drives the SAE gate
XM4P      T4     SELB4  MSEL   VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1 ad=0.204p  as=0.114p  pd=1.88u  ps=0.98u

* code 101
XD5P2     VDD    TRIMB2 D5A    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p  as=0.013p  pd=0.98u  ps=0.33u  $ static, min
XD5P1     D5A    TRIM1  D5B    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.013p  as=0.013p  pd=0.33u  ps=0.33u
XD5P0     D5B    TRIMB0 SEL5   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.013p  as=0.051p  pd=0.33u  ps=0.98u
XD5N0     SEL5   TRIMB0 VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0285p  as=0.051p  pd=0.53u  ps=0.98u
XD5N1     SEL5   TRIM1  VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0285p  as=0.0285p  pd=0.53u  ps=0.53u
XD5N2     SEL5   TRIMB2 VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p  as=0.0285p  pd=0.98u  ps=0.53u
XD5IN     SELB5  SEL5   VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p  as=0.051p  pd=0.98u  ps=0.98u
XD5IP     SELB5  SEL5   VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p  as=0.051p  pd=0.98u  ps=0.98u
XM5N      T5     SEL5   MSEL   VSS  sg13_lv_nmos w=0.6u  l=0.13u ng=1 ad=0.204p  as=0.114p  pd=1.88u  ps=0.98u  $ one pass gate, drives the SAE gate
XM5P      T5     SELB5  MSEL   VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1 ad=0.204p  as=0.114p  pd=1.88u  ps=0.98u

* code 110
XD6P2     VDD    TRIMB2 D6A    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p  as=0.013p  pd=0.98u  ps=0.33u  $ static, min
XD6P1     D6A    TRIMB1 D6B    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.013p  as=0.013p  pd=0.33u  ps=0.33u
XD6P0     D6B    TRIM0  SEL6   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.013p  as=0.051p  pd=0.33u  ps=0.98u
XD6N0     SEL6   TRIM0  VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0285p  as=0.051p  pd=0.53u  ps=0.98u
XD6N1     SEL6   TRIMB1 VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0285p  as=0.0285p  pd=0.53u  ps=0.53u
XD6N2     SEL6   TRIMB2 VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p  as=0.0285p  pd=0.98u  ps=0.53u
XD6IN     SELB6  SEL6   VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p  as=0.051p  pd=0.98u  ps=0.98u
XD6IP     SELB6  SEL6   VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p  as=0.051p  pd=0.98u  ps=0.98u
XM6N      T6     SEL6   MSEL   VSS  sg13_lv_nmos w=0.6u  l=0.13u ng=1 ad=0.204p  as=0.114p  pd=1.88u  ps=0.98u  $ one pass gate, drives the SAE gate
XM6P      T6     SELB6  MSEL   VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1 ad=0.204p  as=0.114p  pd=1.88u  ps=0.98u

* code 111
XD7P2     VDD    TRIMB2 D7A    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p  as=0.013p  pd=0.98u  ps=0.33u  $ static, min
XD7P1     D7A    TRIMB1 D7B    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.013p  as=0.013p  pd=0.33u  ps=0.33u
XD7P0     D7B    TRIMB0 SEL7   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.013p  as=0.051p  pd=0.33u  ps=0.98u
XD7N0     SEL7   TRIMB0 VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0285p  as=0.051p  pd=0.53u  ps=0.98u
XD7N1     SEL7   TRIMB1 VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0285p  as=0.0285p  pd=0.53u  ps=0.53u
XD7N2     SEL7   TRIMB2 VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p  as=0.0285p  pd=0.98u  ps=0.53u
XD7IN     SELB7  SEL7   VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p  as=0.051p  pd=0.98u  ps=0.98u
XD7IP     SELB7  SEL7   VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p  as=0.051p  pd=0.98u  ps=0.98u
XM7N      T7     SEL7   MSEL   VSS  sg13_lv_nmos w=0.6u  l=0.13u ng=1 ad=0.204p  as=0.114p  pd=1.88u  ps=0.98u  $ one pass gate, drives the SAE gate
XM7P      T7     SELB7  MSEL   VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1 ad=0.204p  as=0.114p  pd=1.88u  ps=0.98u

* ----------------------------------------------------------------------------
* SAE gate and driver
* ----------------------------------------------------------------------------
* START takes SAE down directly, without waiting for the chain to reset.
* S sits above MSEL in the stack. With MSEL on top, SAEB rising at reset
* pulled the MSEL channel up with it and lifted MSEL and the selected tap up to
* 0.16 V above a 1.32 V supply. With S on top, SAEM floats while the taps
* reset, and the charge that XOGNA's channel leaves on it as MSEL falls took it
* 0.1 V below VSS until XOGCM was added. XOGCM is a PMOS to VDD so that it is
* fully inverted while SAEM is low.
XOGNB     SAEB   S      SAEM   VSS  sg13_lv_nmos w=1.5u  l=0.13u ng=1 ad=0.51p   as=0.135p  pd=3.68u  ps=1.68u  $ START low ends SAE
XOGNA     SAEM   MSEL   VSS    VSS  sg13_lv_nmos w=1.5u  l=0.13u ng=1 ad=0.135p  as=0.51p   pd=1.68u  ps=3.68u  $ drives 12 um of gate
XOGCM     VDD    SAEM   VDD    VDD  sg13_lv_pmos w=2u    l=0.5u  ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  $ takes the channel charge XOGNA leaves as MSEL falls
XOGPA     SAEB   MSEL   VDD    VDD  sg13_lv_pmos w=1.5u  l=0.13u ng=1 ad=0.285p  as=0.51p   pd=1.88u  ps=3.68u
XOGPB     SAEB   S      VDD    VDD  sg13_lv_pmos w=1.5u  l=0.13u ng=1 ad=0.285p  as=0.51p   pd=1.88u  ps=3.68u
XODN      SAE    SAEB   VSS    VSS  sg13_lv_nmos w=4u    l=0.13u ng=1 ad=1.36p   as=1.36p   pd=8.68u  ps=8.68u
XODP      SAE    SAEB   VDD    VDD  sg13_lv_pmos w=8u    l=0.13u ng=1 ad=2.72p   as=2.72p   pd=16.68u ps=16.68u $ 80 fF in 0.5 ns at ss

* ----------------------------------------------------------------------------
* wire loads
* ----------------------------------------------------------------------------
* Estimated for a compact layout: the ten stages in one row at a 5 um pitch,
* the decoder and pass gates in a row beside them, Metal1 and Metal2 at about
* 0.15 fF per um with fringe to the neighbours.

* S runs the row to ten reset gates and the SAE gate, 55 um
XC_S      S      VSS    cparasitic c=8f
XC_SB     SB     VSS    cparasitic c=0.3f

* base nodes, within their stage
XC_XB1    XB1    VSS    cparasitic c=0.5f
XC_YB1    YB1    VSS    cparasitic c=0.8f
XC_XB2    XB2    VSS    cparasitic c=0.5f

* step nodes, within their stage
XC_XS1    XS1    VSS    cparasitic c=0.5f
XC_XS2    XS2    VSS    cparasitic c=0.5f
XC_XS3    XS3    VSS    cparasitic c=0.5f
XC_XS4    XS4    VSS    cparasitic c=0.5f
XC_XS5    XS5    VSS    cparasitic c=0.5f
XC_XS6    XS6    VSS    cparasitic c=0.5f
XC_XS7    XS7    VSS    cparasitic c=0.5f

* each tap runs 5 um to the next stage and 6 um across to its pass gate
XC_T0     T0     VSS    cparasitic c=1.7f
XC_T1     T1     VSS    cparasitic c=1.7f
XC_T2     T2     VSS    cparasitic c=1.7f
XC_T3     T3     VSS    cparasitic c=1.7f
XC_T4     T4     VSS    cparasitic c=1.7f
XC_T5     T5     VSS    cparasitic c=1.7f
XC_T6     T6     VSS    cparasitic c=1.7f
XC_T7     T7     VSS    cparasitic c=1.7f

* MSEL runs past the eight pass gates, 40 um, then 5 um to the SAE gate
XC_MSEL   MSEL   VSS    cparasitic c=7f
XC_SAEB   SAEB   VSS    cparasitic c=0.5f

* trim lines run the length of the decoder row, 40 um
XC_TRIM0  TRIM0  VSS    cparasitic c=6f
XC_TRIM1  TRIM1  VSS    cparasitic c=6f
XC_TRIM2  TRIM2  VSS    cparasitic c=6f
XC_TRIMB0 TRIMB0 VSS    cparasitic c=6f
XC_TRIMB1 TRIMB1 VSS    cparasitic c=6f
XC_TRIMB2 TRIMB2 VSS    cparasitic c=6f

* select lines, NOR3 to pass gate
XC_SEL0   SEL0   VSS    cparasitic c=0.4f
XC_SELB0  SELB0  VSS    cparasitic c=0.4f
XC_SEL1   SEL1   VSS    cparasitic c=0.4f
XC_SELB1  SELB1  VSS    cparasitic c=0.4f
XC_SEL2   SEL2   VSS    cparasitic c=0.4f
XC_SELB2  SELB2  VSS    cparasitic c=0.4f
XC_SEL3   SEL3   VSS    cparasitic c=0.4f
XC_SELB3  SELB3  VSS    cparasitic c=0.4f
XC_SEL4   SEL4   VSS    cparasitic c=0.4f
XC_SELB4  SELB4  VSS    cparasitic c=0.4f
XC_SEL5   SEL5   VSS    cparasitic c=0.4f
XC_SELB5  SELB5  VSS    cparasitic c=0.4f
XC_SEL6   SEL6   VSS    cparasitic c=0.4f
XC_SELB6  SELB6  VSS    cparasitic c=0.4f
XC_SEL7   SEL7   VSS    cparasitic c=0.4f
XC_SELB7  SELB7  VSS    cparasitic c=0.4f

.ends dabram_sedelay

