* ============================================================================
* dabram_sedelay.spice  trimmed self-timed sense-enable delay line
* ============================================================================

.subckt dabram_sedelay START TRIM0 TRIM1 TRIM2 SAE VDD VSS

* ----------------------------------------------------------------------------
* START buffer
* ----------------------------------------------------------------------------
XIN1N     SB     START  VSS    VSS  sg13_lv_nmos w=0.6u  l=0.13u ng=1        $ light load on START
XIN1P     SB     START  VDD    VDD  sg13_lv_pmos w=1.2u  l=0.13u ng=1
XIN2N     S      SB     VSS    VSS  sg13_lv_nmos w=1.2u  l=0.13u ng=1        $ nine resets, output gate
XIN2P     S      SB     VDD    VDD  sg13_lv_pmos w=2.4u  l=0.13u ng=1

* ----------------------------------------------------------------------------
* base stages, read-stack replica
* ----------------------------------------------------------------------------
* Each stage discharges through a copy of the cell read stack, so the base
* delay follows the read bitline over corners. Retune the base with the
* number of stages or the XB*C loads.

* stage 1
XB1PS     XB1    S      VDD    VDD  sg13_lv_pmos w=0.3u  l=0.13u ng=1        $ beats the stack on reset
XB1N1     XB1    START  MB1A   VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 ad=0.051p as=0.027p pd=0.64u ps=0.33u $ cell read stack copy
XB1N2     MB1A   VDD    MB1B   VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 ad=0.027p as=0.027p pd=0.33u ps=0.33u
XB1N3     MB1B   VDD    VSS    VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 ad=0.027p as=0.051p pd=0.33u ps=0.64u
XB1C      VSS    XB1    VSS    VSS  sg13_lv_nmos w=2u    l=0.5u  ng=1        $ code 000 past the drawn latch decision at ss
XB1IN     YB1    XB1    VSS    VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XB1IP     YB1    XB1    VDD    VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1

* stage 2
XB2PS     XB2    S      VDD    VDD  sg13_lv_pmos w=0.3u  l=0.13u ng=1        $ beats the stack on reset
XB2PA     XB2    YB1    VDD    VDD  sg13_lv_pmos w=0.3u  l=0.13u ng=1        $ static hold
XB2N1     XB2    YB1    MB2A   VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 ad=0.051p as=0.027p pd=0.64u ps=0.33u $ cell read stack copy
XB2N2     MB2A   VDD    MB2B   VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 ad=0.027p as=0.027p pd=0.33u ps=0.33u
XB2N3     MB2B   VDD    VSS    VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 ad=0.027p as=0.051p pd=0.33u ps=0.64u
XB2C      VSS    XB2    VSS    VSS  sg13_lv_nmos w=2u    l=0.5u  ng=1        $ code 000 past the drawn latch decision at ss
XB2IN     T0     XB2    VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        $ matches a step output
XB2IP     T0     XB2    VDD    VDD  sg13_lv_pmos w=1u    l=0.13u ng=1        $ drives a long gate

* ----------------------------------------------------------------------------
* step stages, long-channel starved
* ----------------------------------------------------------------------------
* The 5 um starving device sits on the flat part of the threshold roll-off
* and its gate is the previous tap, so no bias node is needed. It is 0.3 um
* wide because a 0.15 um device loses about a quarter of its current to the
* narrow-width shift at ss. One inverter per stage trips on the ramp and
* drives the next gate and the tap directly. XS*C sets the step.
* The drain takes part of the long channel's charge as the tap turns it on,
* which lifts XS above VDD. A large XS*C keeps that kick under 0.1 V, and the
* shorter device keeps the step with it.

* step 1
XS1PS     XS1    S      VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1        $ min, fights 4 uA only
XS1PA     XS1    T0     VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1        $ static hold
XS1NL     XS1    T0     VSS    VSS  sg13_lv_nmos w=0.3u  l=5u    ng=1        $ flat threshold, about 4 uA
XS1C      VSS    XS1    VSS    VSS  sg13_lv_nmos w=0.42u l=2u    ng=1        $ T0 has a sharp edge, so step 1 loads less
XS1IN     T1     XS1    VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        $ weak, limits crowbar
XS1IP     T1     XS1    VDD    VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1        $ trips high, drives a long gate

* step 2
XS2PS     XS2    S      VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1        $ min, fights 4 uA only
XS2PA     XS2    T1     VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1        $ static hold
XS2NL     XS2    T1     VSS    VSS  sg13_lv_nmos w=0.3u  l=5u    ng=1        $ flat threshold, about 4 uA
XS2C      VSS    XS2    VSS    VSS  sg13_lv_nmos w=0.5u  l=2u    ng=1        $ sets the step, holds the kick
XS2IN     T2     XS2    VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        $ weak, limits crowbar
XS2IP     T2     XS2    VDD    VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1        $ trips high, drives a long gate

* step 3
XS3PS     XS3    S      VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1        $ min, fights 4 uA only
XS3PA     XS3    T2     VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1        $ static hold
XS3NL     XS3    T2     VSS    VSS  sg13_lv_nmos w=0.3u  l=5u    ng=1        $ flat threshold, about 4 uA
XS3C      VSS    XS3    VSS    VSS  sg13_lv_nmos w=0.5u  l=2u    ng=1        $ sets the step, holds the kick
XS3IN     T3     XS3    VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        $ weak, limits crowbar
XS3IP     T3     XS3    VDD    VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1        $ trips high, drives a long gate

* step 4
XS4PS     XS4    S      VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1        $ min, fights 4 uA only
XS4PA     XS4    T3     VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1        $ static hold
XS4NL     XS4    T3     VSS    VSS  sg13_lv_nmos w=0.3u  l=5u    ng=1        $ flat threshold, about 4 uA
XS4C      VSS    XS4    VSS    VSS  sg13_lv_nmos w=0.5u  l=2u    ng=1        $ sets the step, holds the kick
XS4IN     T4     XS4    VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        $ weak, limits crowbar
XS4IP     T4     XS4    VDD    VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1        $ trips high, drives a long gate

* step 5
XS5PS     XS5    S      VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1        $ min, fights 4 uA only
XS5PA     XS5    T4     VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1        $ static hold
XS5NL     XS5    T4     VSS    VSS  sg13_lv_nmos w=0.3u  l=5u    ng=1        $ flat threshold, about 4 uA
XS5C      VSS    XS5    VSS    VSS  sg13_lv_nmos w=0.5u  l=2u    ng=1        $ sets the step, holds the kick
XS5IN     T5     XS5    VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        $ weak, limits crowbar
XS5IP     T5     XS5    VDD    VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1        $ trips high, drives a long gate

* step 6
XS6PS     XS6    S      VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1        $ min, fights 4 uA only
XS6PA     XS6    T5     VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1        $ static hold
XS6NL     XS6    T5     VSS    VSS  sg13_lv_nmos w=0.3u  l=5u    ng=1        $ flat threshold, about 4 uA
XS6C      VSS    XS6    VSS    VSS  sg13_lv_nmos w=0.5u  l=2u    ng=1        $ sets the step, holds the kick
XS6IN     T6     XS6    VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        $ weak, limits crowbar
XS6IP     T6     XS6    VDD    VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1        $ trips high, drives a long gate

* step 7
XS7PS     XS7    S      VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1        $ min, fights 4 uA only
XS7PA     XS7    T6     VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1        $ static hold
XS7NL     XS7    T6     VSS    VSS  sg13_lv_nmos w=0.3u  l=5u    ng=1        $ flat threshold, about 4 uA
XS7C      VSS    XS7    VSS    VSS  sg13_lv_nmos w=0.5u  l=2u    ng=1        $ sets the step, holds the kick
XS7IN     T7     XS7    VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        $ weak, limits crowbar
XS7IP     T7     XS7    VDD    VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1        $ trips high, drives a long gate

* T7 carries the gate load of a following stage, so step 7 matches the others.
XT7L      VSS    T7     VSS    VSS  sg13_lv_nmos w=0.3u  l=3.3u  ng=1        $ channel fully on, 2/3 of 5 um

* ----------------------------------------------------------------------------
* trim decode and tap mux
* ----------------------------------------------------------------------------
* Every tap sees one off gate pair whatever the code, so the steps are equal.
* A binary tree hung the unused branches on earlier taps and moved the steps
* by up to 5 %.
XTR0N     TRIMB0 TRIM0  VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        $ static, min
XTR0P     TRIMB0 TRIM0  VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1
XTR1N     TRIMB1 TRIM1  VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        $ static, min
XTR1P     TRIMB1 TRIM1  VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1
XTR2N     TRIMB2 TRIM2  VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        $ static, min
XTR2P     TRIMB2 TRIM2  VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1

* code 000
XD0P2     VDD    TRIM2  D0A    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1        $ static, min
XD0P1     D0A    TRIM1  D0B    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1
XD0P0     D0B    TRIM0  SEL0   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1
XD0N0     SEL0   TRIM0  VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XD0N1     SEL0   TRIM1  VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XD0N2     SEL0   TRIM2  VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XD0IN     SELB0  SEL0   VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XD0IP     SELB0  SEL0   VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1
XM0N      T0     SEL0   MSEL   VSS  sg13_lv_nmos w=0.6u  l=0.13u ng=1        $ one pass gate, drives the SAE gate
XM0P      T0     SELB0  MSEL   VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1

* code 001
XD1P2     VDD    TRIM2  D1A    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1        $ static, min
XD1P1     D1A    TRIM1  D1B    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1
XD1P0     D1B    TRIMB0 SEL1   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1
XD1N0     SEL1   TRIMB0 VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XD1N1     SEL1   TRIM1  VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XD1N2     SEL1   TRIM2  VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XD1IN     SELB1  SEL1   VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XD1IP     SELB1  SEL1   VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1
XM1N      T1     SEL1   MSEL   VSS  sg13_lv_nmos w=0.6u  l=0.13u ng=1        $ one pass gate, drives the SAE gate
XM1P      T1     SELB1  MSEL   VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1

* code 010
XD2P2     VDD    TRIM2  D2A    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1        $ static, min
XD2P1     D2A    TRIMB1 D2B    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1
XD2P0     D2B    TRIM0  SEL2   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1
XD2N0     SEL2   TRIM0  VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XD2N1     SEL2   TRIMB1 VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XD2N2     SEL2   TRIM2  VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XD2IN     SELB2  SEL2   VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XD2IP     SELB2  SEL2   VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1
XM2N      T2     SEL2   MSEL   VSS  sg13_lv_nmos w=0.6u  l=0.13u ng=1        $ one pass gate, drives the SAE gate
XM2P      T2     SELB2  MSEL   VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1

* code 011
XD3P2     VDD    TRIM2  D3A    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1        $ static, min
XD3P1     D3A    TRIMB1 D3B    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1
XD3P0     D3B    TRIMB0 SEL3   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1
XD3N0     SEL3   TRIMB0 VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XD3N1     SEL3   TRIMB1 VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XD3N2     SEL3   TRIM2  VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XD3IN     SELB3  SEL3   VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XD3IP     SELB3  SEL3   VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1
XM3N      T3     SEL3   MSEL   VSS  sg13_lv_nmos w=0.6u  l=0.13u ng=1        $ one pass gate, drives the SAE gate
XM3P      T3     SELB3  MSEL   VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1

* code 100
XD4P2     VDD    TRIMB2 D4A    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1        $ static, min
XD4P1     D4A    TRIM1  D4B    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1
XD4P0     D4B    TRIM0  SEL4   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1
XD4N0     SEL4   TRIM0  VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XD4N1     SEL4   TRIM1  VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XD4N2     SEL4   TRIMB2 VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XD4IN     SELB4  SEL4   VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XD4IP     SELB4  SEL4   VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1
XM4N      T4     SEL4   MSEL   VSS  sg13_lv_nmos w=0.6u  l=0.13u ng=1        $ one pass gate, drives the SAE gate
XM4P      T4     SELB4  MSEL   VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1

* code 101
XD5P2     VDD    TRIMB2 D5A    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1        $ static, min
XD5P1     D5A    TRIM1  D5B    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1
XD5P0     D5B    TRIMB0 SEL5   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1
XD5N0     SEL5   TRIMB0 VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XD5N1     SEL5   TRIM1  VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XD5N2     SEL5   TRIMB2 VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XD5IN     SELB5  SEL5   VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XD5IP     SELB5  SEL5   VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1
XM5N      T5     SEL5   MSEL   VSS  sg13_lv_nmos w=0.6u  l=0.13u ng=1        $ one pass gate, drives the SAE gate
XM5P      T5     SELB5  MSEL   VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1

* code 110
XD6P2     VDD    TRIMB2 D6A    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1        $ static, min
XD6P1     D6A    TRIMB1 D6B    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1
XD6P0     D6B    TRIM0  SEL6   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1
XD6N0     SEL6   TRIM0  VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XD6N1     SEL6   TRIMB1 VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XD6N2     SEL6   TRIMB2 VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XD6IN     SELB6  SEL6   VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XD6IP     SELB6  SEL6   VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1
XM6N      T6     SEL6   MSEL   VSS  sg13_lv_nmos w=0.6u  l=0.13u ng=1        $ one pass gate, drives the SAE gate
XM6P      T6     SELB6  MSEL   VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1

* code 111
XD7P2     VDD    TRIMB2 D7A    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1        $ static, min
XD7P1     D7A    TRIMB1 D7B    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1
XD7P0     D7B    TRIMB0 SEL7   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1
XD7N0     SEL7   TRIMB0 VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XD7N1     SEL7   TRIMB1 VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XD7N2     SEL7   TRIMB2 VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XD7IN     SELB7  SEL7   VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XD7IP     SELB7  SEL7   VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1
XM7N      T7     SEL7   MSEL   VSS  sg13_lv_nmos w=0.6u  l=0.13u ng=1        $ one pass gate, drives the SAE gate
XM7P      T7     SELB7  MSEL   VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1

* ----------------------------------------------------------------------------
* SAE gate and driver
* ----------------------------------------------------------------------------
* START takes SAE down directly, without waiting for the chain to reset.
XOGNA     SAEB   MSEL   SAEM   VSS  sg13_lv_nmos w=1.5u  l=0.13u ng=1 ad=0.51p as=0.27p pd=3.68u ps=1.68u $ drives 12 um of gate
XOGNB     SAEM   S      VSS    VSS  sg13_lv_nmos w=1.5u  l=0.13u ng=1 ad=0.27p as=0.51p pd=1.68u ps=3.68u $ START low ends SAE
XOGPA     SAEB   MSEL   VDD    VDD  sg13_lv_pmos w=1.5u  l=0.13u ng=1
XOGPB     SAEB   S      VDD    VDD  sg13_lv_pmos w=1.5u  l=0.13u ng=1
XODN      SAE    SAEB   VSS    VSS  sg13_lv_nmos w=4u    l=0.13u ng=1
XODP      SAE    SAEB   VDD    VDD  sg13_lv_pmos w=8u    l=0.13u ng=1        $ 80 fF in 0.5 ns at ss

.ends dabram_sedelay
