* PAISA dc testbench: power-up, calibration, then +0.4 FS and -0.4 FS for 500 cycles each

.include spice/paisa_int.spice
.include spice/paisa_mod.spice

.param tclk = {1/fclk}
.param tvdd = 100n
.param trel = {2.2u}
.param tseg = {6u}
.param lseg = {500*tclk}
.param xpos = {0.4*(vrefp-vrefn)/2}
.param tedge = 1n

* supply, ramped from zero
vdd vdd 0 pwl(0 0 10n 0 {10n+tvdd} {vdd})

* reference and common mode through 50 Ohm
vrefp refp 0 {vrefp}
rrefp refp VREFP 50
vrefn refn 0 {vrefn}
rrefn refn VREFN 50
vvcm cm 0 {vcm}
rvcm cm VCM 50

* clock through 50 Ohm with 100 ps edges
vclk clk 0 pulse(0 {vdd} {tclk/2} 100p 100p {tclk/2-100p} {tclk})
rclk clk CLK 50

* reset released 2 us after VDD reaches 90%
vrst rst 0 pwl(0 0 {trel} 0 {trel+1n} {vdd})
rrst rst RST_N 50
vmeas meas 0 0
rmeas meas MEAS 50

* differential input through 100 Ohm each: zero, +0.4 FS, -0.4 FS
vinp inp 0 pwl(0 {vcm} {tseg} {vcm} {tseg+tedge} {vcm+xpos} {tseg+lseg} {vcm+xpos}
+ {tseg+lseg+tedge} {vcm-xpos})
vinn inn 0 pwl(0 {vcm} {tseg} {vcm} {tseg+tedge} {vcm-xpos} {tseg+lseg} {vcm-xpos}
+ {tseg+lseg+tedge} {vcm+xpos})
rinp inp INP 100
rinn inn INN 100

* the IP's core with each block supply on a copy of the VDD ramp, BS loaded by a kit flip-flop and 20 fF
* paisa_mod joins these supplies at VDD. With 0 V probes from the one VDD source instead, KLU
* stopped on too small a time step between 130 and 150 ns of the power-up in every arrangement tried.
vddbias vdd_bias 0 pwl(0 0 10n 0 {10n+tvdd} {vdd})
vddint1 vdd_int1 0 pwl(0 0 10n 0 {10n+tvdd} {vdd})
vddint2 vdd_int2 0 pwl(0 0 10n 0 {10n+tvdd} {vdd})
vddcomp vdd_comp 0 pwl(0 0 10n 0 {10n+tvdd} {vdd})
vdddac vdd_dac 0 pwl(0 0 10n 0 {10n+tvdd} {vdd})
vddglue vdd_glue 0 pwl(0 0 10n 0 {10n+tvdd} {vdd})
xdut INP INN VREFP VREFN VCM CLK RST_N MEAS BS T4 T3 T2 T1 T0 CAL_DONE
+ vdd_bias vdd_int1 vdd_int2 vdd_comp vdd_dac vdd_glue 0 paisa_mod_core
xload CLK BS 0 0 vdd vdd lq lqn sky130_fd_sc_hd__dfxbp_1
cbs BS 0 20f

.options method=gear klu
.tran 0.5n {tseg+2*lseg+50n}

.control
set num_threads=1
save v(CLK) v(BS) v(INP) v(INN) v(VREFP) v(VREFN) v(CAL_DONE) v(vdd) i(vdd)
save v(vdd_bias) v(vdd_int1) v(vdd_int2) v(vdd_comp) v(vdd_dac) v(vdd_glue)
save i(vddbias) i(vddint1) i(vddint2) i(vddcomp) i(vdddac) i(vddglue)
run

let clk = v(CLK)
let bs = v(BS)
let x = v(INP)-v(INN)
let vs = v(VREFP)-v(VREFN)
let caldone = v(CAL_DONE)
let power_bias = -i(vddbias)*v(vdd_bias)
let power_int1 = -i(vddint1)*v(vdd_int1)
let power_int2 = -i(vddint2)*v(vdd_int2)
let power_comp = -i(vddcomp)*v(vdd_comp)
let power_dac = -i(vdddac)*v(vdd_dac)
let power_glue = -i(vddglue)*v(vdd_glue)
let supply = -i(vdd)*v(vdd) + power_bias + power_int1 + power_int2 + power_comp + power_dac + power_glue
set wr_singlescale
set wr_vecnames
wrdata dc.txt clk bs x vs caldone supply power_bias power_int1 power_int2 power_comp power_dac power_glue

* run cost
rusage time tranpoints
quit 0
.endc
.end
