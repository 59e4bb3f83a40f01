* PAISA main run at tt: power-up, calibration, +0.4 FS, then a -6 dBFS tone

.include spice/paisa_int.spice
.include spice/paisa_mod.spice

.param tclk = {1/fclk}
.param tvdd = 100n
.param trel = {2.2u}
.param tdc = {6u}
.param ldc = {500*tclk}
.param ftone = 125k
.param ttone = {tdc+ldc}
.param tend = {ttone+2/ftone}
.param xpos = {0.4*(vrefp-vrefn)/2}
.param apeak = {0.5*(vrefp-vrefn)/2}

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

* input through 100 Ohm each: +0.4 FS step, then the tone
vstepp stepp 0 pwl(0 {vcm} {tdc} {vcm} {tdc+1n} {vcm+xpos} {ttone} {vcm+xpos} {ttone+1n} {vcm})
vstepn stepn 0 pwl(0 {vcm} {tdc} {vcm} {tdc+1n} {vcm-xpos} {ttone} {vcm-xpos} {ttone+1n} {vcm})
vtonep inpx stepp sin(0 {apeak} {ftone} {ttone+1n})
vtonen innx stepn sin(0 {-apeak} {ftone} {ttone+1n})
rinp inpx INP 100
rinn innx INN 100

* the IP, BS loaded by a kit flip-flop and 20 fF
xdut INP INN VREFP VREFN VCM CLK RST_N MEAS BS T4 T3 T2 T1 T0 CAL_DONE vdd 0 paisa_mod
xload CLK BS 0 0 vdd vdd lq lqn sky130_fd_sc_hd__dfxbp_1
cbs BS 0 20f

.options method=gear klu
.tran 0.5n {tend}

.control
set num_threads=1
save v(CLK) v(BS) v(INP) v(INN) v(VREFP) v(VREFN) v(CAL_DONE) v(T4) v(T3) v(T2) v(T1) v(T0)
save v(xdut.xcore.v1p) v(xdut.xcore.v1n) v(xdut.xcore.v2p) v(xdut.xcore.v2n)
run

let clk = v(CLK)
let bs = v(BS)
let x = v(INP)-v(INN)
let vs = v(VREFP)-v(VREFN)
let caldone = v(CAL_DONE)
let v1 = v(xdut.xcore.v1p)-v(xdut.xcore.v1n)
let v2 = v(xdut.xcore.v2p)-v(xdut.xcore.v2n)
let t4 = v(T4)
let t3 = v(T3)
let t2 = v(T2)
let t1 = v(T1)
let t0 = v(T0)
set wr_singlescale
set wr_vecnames
wrdata sim.txt clk bs x vs caldone v1 v2 t4 t3 t2 t1 t0

* run cost
rusage time tranpoints
quit 0
.endc
.end
