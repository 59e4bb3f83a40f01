* PAISA modulator: two integrators, hysteresis comparator, sampler, DACs, bias and glue

* top level of the IP, one supply
* paisa_mod joins the block supplies of paisa_mod_core at VDD. The dc testbench instantiates the
* core alone and feeds each block supply through its own probe, for power by block.
.subckt paisa_mod INP INN VREFP VREFN VCM CLK RST_N MEAS BS T4 T3 T2 T1 T0 CAL_DONE VDD VSS
xcore INP INN VREFP VREFN VCM CLK RST_N MEAS BS T4 T3 T2 T1 T0 CAL_DONE VDD VDD VDD VDD VDD VDD VSS
+ paisa_mod_core
.ends paisa_mod

* modulator with one supply pin per block group
* The groups are the bias, the first integrator, the second integrator with its calibration path, the
* comparator, the DAC drivers (three DACs and the bit driver), and the sampler with its glue (clock
* buffer, flip-flop, logic buffers and gates, output buffer).
.subckt paisa_mod_core INP INN VREFP VREFN VCM CLK RST_N MEAS BS T4 T3 T2 T1 T0 CAL_DONE VDD_BIAS VDD_INT1 VDD_INT2 VDD_COMP VDD_DAC VDD_GLUE VSS

* bias
xbias VREFP VREFN iota1 iota2 icomp ihystp ihystn VDD_BIAS VSS paisa_bias

* calibration logic, co-simulated, on the sampler's own clock
* ngspice folds case, so no inner net may take a port's name (t3 is T3)
xbrst RST_N VSS VSS VDD_GLUE VDD_GLUE reset_n sky130_fd_sc_hd__buf_2
xbmeas MEAS VSS VSS VDD_GLUE VDD_GLUE meas_in sky130_fd_sc_hd__buf_2
acal_in [clkb reset_n q meas_in] [lclk lrst_n lbs lmeas] cal_to_logic
acal [lmeas lbs lrst_n lclk]
+ [ldone lmramp lseek lup lrun lint2 lbusy lhalf lt4 lt3 lt2 lt1 lt0] cal_logic
acal_out [ldone lmramp lseek lup lrun lint2 lbusy lhalf lt4 lt3 lt2 lt1 lt0]
+ [done_a mramp_a seek_a up_a run_a int2_a busy_a half_a t4_a t3_a t2_a t1_a t0_a] cal_to_analog
.model cal_to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model cal_logic d_cosim simulation="$ROOT/build/cosim/paisa_cal_cosim.so" delay=300p
.model cal_to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* logic outputs through kit buffers
xbt4 t4_a VSS VSS VDD_GLUE VDD_GLUE trim4 sky130_fd_sc_hd__buf_2
xbt3 t3_a VSS VSS VDD_GLUE VDD_GLUE trim3 sky130_fd_sc_hd__buf_2
xbt2 t2_a VSS VSS VDD_GLUE VDD_GLUE trim2 sky130_fd_sc_hd__buf_2
xbt1 t1_a VSS VSS VDD_GLUE VDD_GLUE trim1 sky130_fd_sc_hd__buf_2
xbt0 t0_a VSS VSS VDD_GLUE VDD_GLUE trim0 sky130_fd_sc_hd__buf_2
xbhalf half_a VSS VSS VDD_GLUE VDD_GLUE half sky130_fd_sc_hd__buf_2
xbbusy busy_a VSS VSS VDD_GLUE VDD_GLUE busy sky130_fd_sc_hd__buf_2
xibusy busy VSS VSS VDD_GLUE VDD_GLUE busy_n sky130_fd_sc_hd__inv_2
xbrst2 int2_a VSS VSS VDD_GLUE VDD_GLUE int2rst sky130_fd_sc_hd__buf_2
xbrun run_a VSS VSS VDD_GLUE VDD_GLUE run sky130_fd_sc_hd__buf_2
xbup up_a VSS VSS VDD_GLUE VDD_GLUE up sky130_fd_sc_hd__buf_2
xbseek seek_a VSS VSS VDD_GLUE VDD_GLUE seek sky130_fd_sc_hd__buf_2
xbmr mramp_a VSS VSS VDD_GLUE VDD_GLUE measramp sky130_fd_sc_hd__buf_2
xbdone done_a VSS VSS VDD_GLUE VDD_GLUE CAL_DONE sky130_fd_sc_hd__buf_2
xot4 trim4 VSS VSS VDD_GLUE VDD_GLUE T4 sky130_fd_sc_hd__buf_1
xot3 trim3 VSS VSS VDD_GLUE VDD_GLUE T3 sky130_fd_sc_hd__buf_1
xot2 trim2 VSS VSS VDD_GLUE VDD_GLUE T2 sky130_fd_sc_hd__buf_1
xot1 trim1 VSS VSS VDD_GLUE VDD_GLUE T1 sky130_fd_sc_hd__buf_1
xot0 trim0 VSS VSS VDD_GLUE VDD_GLUE T0 sky130_fd_sc_hd__buf_1

* first integrator: input through its gate, DAC1 subtracts y
xint1 INP INN d1p d1n s1p s1n v1p v1n v1p v1n VCM iota1 trim4 trim3 trim2 trim1 trim0 half busy busy_n VDD_INT1 VSS paisa_int
xdac1 bsd busy_n VREFP VREFN d1n d1p VDD_DAC VSS paisa_dac

* second integrator: DAC2 adds y, calibration path through Rcal
xint2 v1p v1n d2p d2n s2p s2n v2p v2n v2p v2n VCM iota2 trim4 trim3 trim2 trim1 trim0 half int2rst VDD_INT2 VDD_INT2 VSS paisa_int

* calibration path of the second integrator, parked at VCM while its ramp is stopped
* A floating far end of Rcal kept charging C2 for about 10 ns after the gate opened, 35 mV past the
* trip point, so both far ends are parked at VCM while the path is stopped.
xcal cp cn s2p s2n park park_n VCM VDD_INT2 VSS paisa_calpath

xor2 busy_n measramp VSS VSS VDD_GLUE VDD_GLUE en2 sky130_fd_sc_hd__or2_1
xdac2 bsd en2 VREFP VREFN d2p d2n VDD_DAC VSS paisa_dac
xdacc up calen VREFP VREFN cn cp VDD_DAC VSS paisa_dac

* ramp gate: a seek stops on the unsampled comparator
xiseek seek VSS VSS VDD_GLUE VDD_GLUE seek_n sky130_fd_sc_hd__inv_1
xxor up comp VSS VSS VDD_GLUE VDD_GLUE toward sky130_fd_sc_hd__xor2_1
xgate toward seek_n run VSS VSS VDD_GLUE VDD_GLUE calen sky130_fd_sc_hd__o21a_1

* park control: parked while calibration runs and the ramp gate is off
xpark calen busy_n VSS VSS VDD_GLUE VDD_GLUE park sky130_fd_sc_hd__nor2_1
xipark park VSS VSS VDD_GLUE VDD_GLUE park_n sky130_fd_sc_hd__inv_1

* comparator and sampler
xcomp v2p v2n comp icomp ihystp ihystn VDD_COMP VSS paisa_comp
xclk CLK VSS VSS VDD_GLUE VDD_GLUE clkb sky130_fd_sc_hd__clkbuf_4
xff clkb comp VSS VSS VDD_GLUE VDD_GLUE q q_n sky130_fd_sc_hd__dfxbp_1

* bit drivers: DACs and the output pin
xbsd q VSS VSS VDD_DAC VDD_DAC bsd sky130_fd_sc_hd__buf_8
xbso q VSS VSS VDD_GLUE VDD_GLUE BS sky130_fd_sc_hd__buf_2

* wires between blocks, from the floorplan sketch (metal3 over substrate, no coupling)
cw1p v1p VSS 16.1f
cw1n v1n VSS 16.3f
cw2p v2p VSS 1.6f
cw2n v2n VSS 1.7f
cwd1p d1p VSS 1.4f
cwd1n d1n VSS 3.0f
cwd2p d2p VSS 3.0f
cwd2n d2n VSS 1.3f
cwcp cp VSS 3.1f
cwcn cn VSS 1.2f
cws2p s2p VSS 7.6f
cws2n s2n VSS 6.3f
cwbsd bsd VSS 51.5f
cwbusy busy_n VSS 51.6f
cwen2 en2 VSS 24.3f
cwup up VSS 24.1f
cwcal calen VSS 23.7f
cwicomp icomp VSS 24.1f
cwihp ihystp VSS 8.6f
cwihn ihystn VSS 10.0f
cwiota1 iota1 VSS 25.6f
cwiota2 iota2 VSS 16.1f

* wiring inside the sampler block, not drawn, estimated
cwclk clkb VSS 10f
cwcomp comp VSS 5f
.ends paisa_mod_core
