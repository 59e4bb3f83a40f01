* PAISA cal testbench: power-up to CAL_DONE, then MEAS for the trip points and the DAC2 slope

.include spice/paisa_int.spice
.include spice/paisa_mod.spice

.param tclk = {1/fclk}
.param tvdd = 100n
.param trel = {2.2u}
* MEAS rises once a calibration within its 160-cycle limit is done (4.7 us)
.param tmeas = {4.8u}
.param tend = {6.4u}
.param xhold = 0
.param v2rail = 0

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

* reset released 2 us after VDD reaches 90%, MEAS after calibration
vrst rst 0 pwl(0 0 {trel} 0 {trel+1n} {vdd})
rrst rst RST_N 50
vmeas meas 0 pwl(0 0 {tmeas} 0 {tmeas+1n} {vdd})
rmeas meas MEAS 50

* v2 starts at a rail when v2rail = 1, at zero otherwise
.ic v(xdut.xcore.v2p)={v2rail*vdd} v(xdut.xcore.v2n)=0

* input held at xhold of full scale through 100 Ohm each
vinp inp 0 {vcm+xhold*(vrefp-vrefn)/2}
vinn inn 0 {vcm-xhold*(vrefp-vrefn)/2}
rinp inp INP 100
rinn inn INN 100

* the IP, BS loaded by a kit flip-flop and 20 fF
xdut INP INN VREFP VREFN VCM CLK RST_N MEAS BS T4 T3 T2 T1 T0 CAL_DONE vdd 0 paisa_mod
xload CLK BS 0 0 vdd vdd lq lqn sky130_fd_sc_hd__dfxbp_1
cbs BS 0 20f

.options method=gear klu
.tran 0.5n {tend}

.control
set num_threads=1
save v(CLK) v(RST_N) v(CAL_DONE) v(T4) v(T3) v(T2) v(T1) v(T0) v(VREFP) v(VREFN)
save v(xdut.xcore.v1p) v(xdut.xcore.v1n) v(xdut.xcore.v2p) v(xdut.xcore.v2n)
save v(xdut.xcore.comp) v(xdut.xcore.seek) v(xdut.xcore.measramp)
run

let clk = v(CLK)
let rstn = v(RST_N)
let caldone = v(CAL_DONE)
let t4 = v(T4)
let t3 = v(T3)
let t2 = v(T2)
let t1 = v(T1)
let t0 = v(T0)
let vs = v(VREFP)-v(VREFN)
let v1 = v(xdut.xcore.v1p)-v(xdut.xcore.v1n)
let v2 = v(xdut.xcore.v2p)-v(xdut.xcore.v2n)
let comp = v(xdut.xcore.comp)
let seek = v(xdut.xcore.seek)
let measramp = v(xdut.xcore.measramp)
set wr_singlescale
set wr_vecnames
wrdata cal.txt clk rstn caldone t4 t3 t2 t1 t0 vs v1 v2 comp seek measramp

* run cost
rusage time tranpoints
quit 0
.endc
.end
