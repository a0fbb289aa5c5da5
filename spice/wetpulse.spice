* ------------------------------------------------------------------------------
* wetpulse.spice : Wetpulse transmitter top level
* ------------------------------------------------------------------------------
* The calibration logic is not built yet, so the DAC code bits are ports here,
* driven by the bench, and the peak detector and comparator idle as loads.

.subckt wetpulse VDD VSS RF_IN BIT_CLK DATA EN IBIAS TANK CLIP ANT LOCK
+ CODE_HIGH0 CODE_HIGH1 CODE_HIGH2 CODE_HIGH3 CODE_HIGH4 CODE_HIGH5 CODE_HIGH6 CODE_HIGH7
+ CODE_LOW0 CODE_LOW1 CODE_LOW2 CODE_LOW3 CODE_LOW4 CODE_LOW5 CODE_LOW6 CODE_LOW7

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
xbias   VDD VSS EN IBIAS I_PA I_DLY I_PD I_VH I_VL I_VS I_PK bias

* ------------------------------------------------------------------------------
* Tank drive
* ------------------------------------------------------------------------------
xpre    VDD VSS EN RF_IN DRIVE preamp
xpa     VDD VSS EN I_PA DRIVE TANK pa

* ------------------------------------------------------------------------------
* Clipper and references
* ------------------------------------------------------------------------------
xclip   VDD VSS EN SW CLIP ANT VREF_H VREF_L VREF_S REP_H REP_L VSS clipper

xvh     VDD VSS EN I_VH TAP_H VREF_H REP_H HI_H LO_H vref_high
xvl     VDD VSS EN I_VL TAP_L VREF_L REP_L HI_L LO_L vref_low
xvs     VDD VSS EN I_VS LO_L VREF_S VREF_S vref_switch

xdach   VDD VSS EN HI_H LO_H CODE_HIGH0 CODE_HIGH1 CODE_HIGH2 CODE_HIGH3
+       CODE_HIGH4 CODE_HIGH5 CODE_HIGH6 CODE_HIGH7 TAP_H threshold_dac
xdacl   VDD VSS EN HI_L LO_L CODE_LOW0 CODE_LOW1 CODE_LOW2 CODE_LOW3
+       CODE_LOW4 CODE_LOW5 CODE_LOW6 CODE_LOW7 TAP_L threshold_dac

* ------------------------------------------------------------------------------
* DLL
* ------------------------------------------------------------------------------
xdll    VDD VSS EN I_DLY I_PD BIT_CLK DRIVE DATA SW LOCK dll

* ------------------------------------------------------------------------------
* Calibration read-out, idle until the calibration logic exists
* ------------------------------------------------------------------------------
xpeak   VDD VSS EN I_PK ANT VSS VSS HOLD_A HOLD_B peak_detector
xcmp    VDD VSS EN VSS HOLD_A HOLD_B CAL_COMPARE comparator

* ------------------------------------------------------------------------------
* Wire loads, 0.2 fF/um
* ------------------------------------------------------------------------------
xwdrive DRIVE  VSS cap_cmim w=4.5u l=4.5u    $ 30 fF, 150 um to the PA and the digitizer
xwsw    SW     VSS cap_cmim w=3.7u l=3.7u    $ 20 fF, 100 um from the data path
xwvh    VREF_H VSS cap_cmim w=4.5u l=4.5u    $ 30 fF, 150 um from the driver
xwvl    VREF_L VSS cap_cmim w=4.5u l=4.5u    $ 30 fF
xwvs    VREF_S VSS cap_cmim w=4.5u l=4.5u    $ 30 fF
xwant   ANT    VSS cap_cmim w=3u l=3u        $ 14 fF, 70 um to the pad and the peak detector

.ends wetpulse
