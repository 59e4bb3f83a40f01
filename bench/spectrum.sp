* PAISA spectrum at tt: power-up, calibration, then a -6 dBFS tone over 8192 sampler cycles

.include spice/paisa_int.spice
.include spice/paisa_mod.spice

.param tclk = {1/fclk}
.param tvdd = 100n
.param trel = {2.2u}
.param ttone = {6u}
.param records = 8192
.param ftone = {7*fclk/records}
.param tend = {ttone+(records+200)*tclk}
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

* tone through 100 Ohm each, 7 periods in the record
vinp inpx 0 sin({vcm} {apeak} {ftone} {ttone})
vinn innx 0 sin({vcm} {-apeak} {ftone} {ttone})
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
save v(CLK) v(BS) v(INP) v(INN) v(CAL_DONE) v(T4) v(T3) v(T2) v(T1) v(T0)
run

let clk = v(CLK)
let bs = v(BS)
let x = v(INP)-v(INN)
let caldone = v(CAL_DONE)
let t4 = v(T4)
let t3 = v(T3)
let t2 = v(T2)
let t1 = v(T1)
let t0 = v(T0)
set wr_singlescale
set wr_vecnames
wrdata spectrum.txt clk bs x caldone t4 t3 t2 t1 t0

* run cost
rusage time tranpoints
quit 0
.endc
.end
