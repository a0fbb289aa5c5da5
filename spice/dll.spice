* ------------------------------------------------------------------------------
* dll.spice : delay-locked loop of the OOK switch edge
* ------------------------------------------------------------------------------

.subckt dll VDD VSS EN IREF_DLY IREF_PD BIT_CLK DRIVE DATA SW LOCK

* Delay line and data path
xline   VDD VSS EN IREF_DLY BIT_CLK VCTL COARSE CKD   delay_line
xpath   VDD VSS EN BIT_CLK CKD DATA SW X               data_path

* Phase detector and error amplifier
xdetect VDD VSS EN IREF_PD DRIVE X PRESET VCTL FA FB LEAD PACT VEND BIT_CLK VNEAR phase_detector
xamp    VDD VSS EN FB FA VCTL PRESET preset_b          error_amp

* Wire loads, 0.2 fF/um
xwckd   CKD  VSS cap_cmim w=3u   l=3u      $ 14 fF, 70 um to data_path
xwx     X    VSS cap_cmim w=3u   l=3u      $ 14 fF, 70 um to phase_detector
xwctl   VCTL VSS cap_cmim w=3.7u l=3.7u    $ 21 fF, 100 um across the core
xwclk   BIT_CLK VSS cap_cmim w=4.5u l=4.5u $ 31 fF, 150 um from the pad
xwfa    FA   VSS cap_cmim w=2u   l=2u      $ 6 fF
xwfb    FB   VSS cap_cmim w=2u   l=2u      $ 6 fF

* Sequencing logic
* The bridges have no unknown band: a 0 to X to 1 input is two rising edges
* in Icarus and would count every bit clock twice.
.model dll_ctl   d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/dll_control.vvp"] delay=20p
.model to_logic  adc_bridge(in_low={vdd*0.5} in_high={vdd*0.5} rise_delay=20p fall_delay=20p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)
aadc [BIT_CLK EN LEAD PACT VEND VNEAR] [d_clk d_en d_lead d_pact d_vend d_near] to_logic
actl [d_clk d_en d_lead d_pact d_vend d_near] [d_coarse d_preset d_lock] dll_ctl
adac [d_coarse d_preset d_lock] [coarse_logic preset_logic lock_logic] to_analog

* Bridge buffers
* The bridges swing to the nominal vdd, so every logic output reaches the
* transistors through two inverters on VDD and follows the supply as a cell would.
xcs1p coarse_b coarse_logic VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xcs1n coarse_b coarse_logic VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xcs2p COARSE   coarse_b     VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xcs2n COARSE   coarse_b     VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xps1p preset_b preset_logic VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xps1n preset_b preset_logic VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xps2p PRESET   preset_b     VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xps2n PRESET   preset_b     VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* LOCK output buffer
xlk1p lock_b lock_logic VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xlk1n lock_b lock_logic VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xlk2p LOCK   lock_b     VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1
xlk2n LOCK   lock_b     VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1

.ends dll
