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
XB1C      VSS    XB1    VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        $ base trim load
XB1IN     YB1    XB1    VSS    VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1        $ drives a long gate
XB1IP     YB1    XB1    VDD    VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1

* stage 2
XB2PS     XB2    S      VDD    VDD  sg13_lv_pmos w=0.3u  l=0.13u ng=1        $ beats the stack on reset
XB2PA     XB2    YB1    VDD    VDD  sg13_lv_pmos w=0.3u  l=0.13u ng=1        $ static hold
XB2N1     XB2    YB1    MB2A   VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 ad=0.051p as=0.027p pd=0.64u ps=0.33u $ cell read stack copy
XB2N2     MB2A   VDD    MB2B   VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 ad=0.027p as=0.027p pd=0.33u ps=0.33u
XB2N3     MB2B   VDD    VSS    VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 ad=0.027p as=0.051p pd=0.33u ps=0.64u
XB2C      VSS    XB2    VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        $ base trim load
XB2IN     T0     XB2    VSS    VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1        $ drives a long gate
XB2IP     T0     XB2    VDD    VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1

* ----------------------------------------------------------------------------
* step stages, long-channel starved
* ----------------------------------------------------------------------------
* The 5 um starving device sits on the flat part of the threshold roll-off
* (about 0.21 V at tt). Its gate is the previous tap, so no bias node is
* needed. XS*C sets the step. Keep these loads small, because their thin
* oxide holds VDD in standby and leaks about 0.05 nA each.

* step 1
XS1PS     XS1    S      VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1        $ min, fights 2 uA only
XS1PA     XS1    T0     VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1        $ static hold
XS1NL     XS1    T0     VSS    VSS  sg13_lv_nmos w=0.15u l=5u    ng=1        $ flat threshold, about 2 uA
XS1C      VSS    XS1    VSS    VSS  sg13_lv_nmos w=0.45u l=0.5u  ng=1        $ sets the step
XS1I1N    DS1A   XS1    VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        $ weak, limits crowbar
XS1I1P    DS1A   XS1    VDD    VDD  sg13_lv_pmos w=1u    l=0.13u ng=1        $ trips high on the slow ramp
XS1I2N    DS1B   DS1A   VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XS1I2P    DS1B   DS1A   VDD    VDD  sg13_lv_pmos w=0.3u  l=0.13u ng=1
XS1I3N    T1     DS1B   VSS    VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1        $ long gate and mux
XS1I3P    T1     DS1B   VDD    VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1

* step 2
XS2PS     XS2    S      VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1        $ min, fights 2 uA only
XS2PA     XS2    T1     VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1        $ static hold
XS2NL     XS2    T1     VSS    VSS  sg13_lv_nmos w=0.15u l=5u    ng=1        $ flat threshold, about 2 uA
XS2C      VSS    XS2    VSS    VSS  sg13_lv_nmos w=0.45u l=0.5u  ng=1        $ sets the step
XS2I1N    DS2A   XS2    VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        $ weak, limits crowbar
XS2I1P    DS2A   XS2    VDD    VDD  sg13_lv_pmos w=1u    l=0.13u ng=1        $ trips high on the slow ramp
XS2I2N    DS2B   DS2A   VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XS2I2P    DS2B   DS2A   VDD    VDD  sg13_lv_pmos w=0.3u  l=0.13u ng=1
XS2I3N    T2     DS2B   VSS    VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1        $ long gate and mux
XS2I3P    T2     DS2B   VDD    VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1

* step 3
XS3PS     XS3    S      VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1        $ min, fights 2 uA only
XS3PA     XS3    T2     VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1        $ static hold
XS3NL     XS3    T2     VSS    VSS  sg13_lv_nmos w=0.15u l=5u    ng=1        $ flat threshold, about 2 uA
XS3C      VSS    XS3    VSS    VSS  sg13_lv_nmos w=0.45u l=0.5u  ng=1        $ sets the step
XS3I1N    DS3A   XS3    VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        $ weak, limits crowbar
XS3I1P    DS3A   XS3    VDD    VDD  sg13_lv_pmos w=1u    l=0.13u ng=1        $ trips high on the slow ramp
XS3I2N    DS3B   DS3A   VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XS3I2P    DS3B   DS3A   VDD    VDD  sg13_lv_pmos w=0.3u  l=0.13u ng=1
XS3I3N    T3     DS3B   VSS    VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1        $ long gate and mux
XS3I3P    T3     DS3B   VDD    VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1

* step 4
XS4PS     XS4    S      VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1        $ min, fights 2 uA only
XS4PA     XS4    T3     VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1        $ static hold
XS4NL     XS4    T3     VSS    VSS  sg13_lv_nmos w=0.15u l=5u    ng=1        $ flat threshold, about 2 uA
XS4C      VSS    XS4    VSS    VSS  sg13_lv_nmos w=0.45u l=0.5u  ng=1        $ sets the step
XS4I1N    DS4A   XS4    VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        $ weak, limits crowbar
XS4I1P    DS4A   XS4    VDD    VDD  sg13_lv_pmos w=1u    l=0.13u ng=1        $ trips high on the slow ramp
XS4I2N    DS4B   DS4A   VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XS4I2P    DS4B   DS4A   VDD    VDD  sg13_lv_pmos w=0.3u  l=0.13u ng=1
XS4I3N    T4     DS4B   VSS    VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1        $ long gate and mux
XS4I3P    T4     DS4B   VDD    VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1

* step 5
XS5PS     XS5    S      VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1        $ min, fights 2 uA only
XS5PA     XS5    T4     VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1        $ static hold
XS5NL     XS5    T4     VSS    VSS  sg13_lv_nmos w=0.15u l=5u    ng=1        $ flat threshold, about 2 uA
XS5C      VSS    XS5    VSS    VSS  sg13_lv_nmos w=0.45u l=0.5u  ng=1        $ sets the step
XS5I1N    DS5A   XS5    VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        $ weak, limits crowbar
XS5I1P    DS5A   XS5    VDD    VDD  sg13_lv_pmos w=1u    l=0.13u ng=1        $ trips high on the slow ramp
XS5I2N    DS5B   DS5A   VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XS5I2P    DS5B   DS5A   VDD    VDD  sg13_lv_pmos w=0.3u  l=0.13u ng=1
XS5I3N    T5     DS5B   VSS    VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1        $ long gate and mux
XS5I3P    T5     DS5B   VDD    VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1

* step 6
XS6PS     XS6    S      VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1        $ min, fights 2 uA only
XS6PA     XS6    T5     VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1        $ static hold
XS6NL     XS6    T5     VSS    VSS  sg13_lv_nmos w=0.15u l=5u    ng=1        $ flat threshold, about 2 uA
XS6C      VSS    XS6    VSS    VSS  sg13_lv_nmos w=0.45u l=0.5u  ng=1        $ sets the step
XS6I1N    DS6A   XS6    VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        $ weak, limits crowbar
XS6I1P    DS6A   XS6    VDD    VDD  sg13_lv_pmos w=1u    l=0.13u ng=1        $ trips high on the slow ramp
XS6I2N    DS6B   DS6A   VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XS6I2P    DS6B   DS6A   VDD    VDD  sg13_lv_pmos w=0.3u  l=0.13u ng=1
XS6I3N    T6     DS6B   VSS    VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1        $ long gate and mux
XS6I3P    T6     DS6B   VDD    VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1

* step 7
XS7PS     XS7    S      VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1        $ min, fights 2 uA only
XS7PA     XS7    T6     VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1        $ static hold
XS7NL     XS7    T6     VSS    VSS  sg13_lv_nmos w=0.15u l=5u    ng=1        $ flat threshold, about 2 uA
XS7C      VSS    XS7    VSS    VSS  sg13_lv_nmos w=0.45u l=0.5u  ng=1        $ sets the step
XS7I1N    DS7A   XS7    VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        $ weak, limits crowbar
XS7I1P    DS7A   XS7    VDD    VDD  sg13_lv_pmos w=1u    l=0.13u ng=1        $ trips high on the slow ramp
XS7I2N    DS7B   DS7A   VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XS7I2P    DS7B   DS7A   VDD    VDD  sg13_lv_pmos w=0.3u  l=0.13u ng=1
XS7I3N    T7     DS7B   VSS    VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1        $ long gate and mux
XS7I3P    T7     DS7B   VDD    VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1

* ----------------------------------------------------------------------------
* trim decode and tap mux
* ----------------------------------------------------------------------------
XTR0N     TRIMB0 TRIM0  VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        $ static, min
XTR0P     TRIMB0 TRIM0  VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1
XTR1N     TRIMB1 TRIM1  VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        $ static, min
XTR1P     TRIMB1 TRIM1  VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1
XTR2N     TRIMB2 TRIM2  VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        $ static, min
XTR2P     TRIMB2 TRIM2  VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1

* TRIM0 picks within pairs
XM01LN    T0     TRIMB0 M01    VSS  sg13_lv_nmos w=0.6u  l=0.13u ng=1        $ 2x min, three in series
XM01LP    T0     TRIM0  M01    VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1
XM01HN    T1     TRIM0  M01    VSS  sg13_lv_nmos w=0.6u  l=0.13u ng=1        $ 2x min, three in series
XM01HP    T1     TRIMB0 M01    VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1
XM23LN    T2     TRIMB0 M23    VSS  sg13_lv_nmos w=0.6u  l=0.13u ng=1        $ 2x min, three in series
XM23LP    T2     TRIM0  M23    VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1
XM23HN    T3     TRIM0  M23    VSS  sg13_lv_nmos w=0.6u  l=0.13u ng=1        $ 2x min, three in series
XM23HP    T3     TRIMB0 M23    VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1
XM45LN    T4     TRIMB0 M45    VSS  sg13_lv_nmos w=0.6u  l=0.13u ng=1        $ 2x min, three in series
XM45LP    T4     TRIM0  M45    VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1
XM45HN    T5     TRIM0  M45    VSS  sg13_lv_nmos w=0.6u  l=0.13u ng=1        $ 2x min, three in series
XM45HP    T5     TRIMB0 M45    VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1
XM67LN    T6     TRIMB0 M67    VSS  sg13_lv_nmos w=0.6u  l=0.13u ng=1        $ 2x min, three in series
XM67LP    T6     TRIM0  M67    VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1
XM67HN    T7     TRIM0  M67    VSS  sg13_lv_nmos w=0.6u  l=0.13u ng=1        $ 2x min, three in series
XM67HP    T7     TRIMB0 M67    VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1

* TRIM1, then TRIM2
XM03LN    M01    TRIMB1 M03    VSS  sg13_lv_nmos w=0.6u  l=0.13u ng=1        $ 2x min, three in series
XM03LP    M01    TRIM1  M03    VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1
XM03HN    M23    TRIM1  M03    VSS  sg13_lv_nmos w=0.6u  l=0.13u ng=1        $ 2x min, three in series
XM03HP    M23    TRIMB1 M03    VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1
XM47LN    M45    TRIMB1 M47    VSS  sg13_lv_nmos w=0.6u  l=0.13u ng=1        $ 2x min, three in series
XM47LP    M45    TRIM1  M47    VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1
XM47HN    M67    TRIM1  M47    VSS  sg13_lv_nmos w=0.6u  l=0.13u ng=1        $ 2x min, three in series
XM47HP    M67    TRIMB1 M47    VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1
XMSELLN   M03    TRIMB2 MSEL   VSS  sg13_lv_nmos w=0.6u  l=0.13u ng=1        $ 2x min, three in series
XMSELLP   M03    TRIM2  MSEL   VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1
XMSELHN   M47    TRIM2  MSEL   VSS  sg13_lv_nmos w=0.6u  l=0.13u ng=1        $ 2x min, three in series
XMSELHP   M47    TRIMB2 MSEL   VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1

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
