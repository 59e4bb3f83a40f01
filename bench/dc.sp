* PAISA dc testbench: power-up, calibration, then +0.4 FS and -0.4 FS for 500 cycles each

.include spice/paisa_int.spice
.include spice/paisa_mod.spice

.param tclk = {1/fclk}
.param tvdd = 100n
.param trel = {2.2u}
* the first level starts once a calibration within its 160-cycle limit is done (4.7 us)
.param tseg = {4.8u}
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

* the IP, BS loaded by a kit flip-flop and 20 fF
xdut INP INN VREFP VREFN VCM CLK RST_N MEAS BS T4 T3 T2 T1 T0 CAL_DONE vdd 0 paisa_mod
xload CLK BS 0 0 vdd vdd lq lqn sky130_fd_sc_hd__dfxbp_1
cbs BS 0 20f

.options method=gear klu
.tran 0.5n {tseg+2*lseg+50n}

.control
set num_threads=1
save v(CLK) v(BS) v(INP) v(INN) v(VREFP) v(VREFN) v(CAL_DONE) v(vdd) i(vdd)
run

let clk = v(CLK)
let bs = v(BS)
let x = v(INP)-v(INN)
let vs = v(VREFP)-v(VREFN)
let caldone = v(CAL_DONE)
let supply = -i(vdd)*v(vdd)
set wr_singlescale
set wr_vecnames
wrdata dc.txt clk bs x vs caldone supply

* run cost
rusage time tranpoints
quit 0
.endc
.end
