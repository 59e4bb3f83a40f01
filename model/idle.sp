* PAISA idle run on transistors: power-up, calibration, then zero input for the model's agreement

.include @HEADER@
.include @NETLIST@
.include @CELLS@
.include @ROOT@/spice/paisa_int.spice
.include @ROOT@/spice/paisa_mod.spice

.param tclk = {1/fclk}
.param tvdd = 100n
.param trel = {2.2u}

* The run stops @AFTER_DONE@ cycles after CAL_DONE rises. The calibration takes at most 160 cycles,
* so tend is only reached when CAL_DONE comes late or never, and then the window is not resumed.
.param tend = {trel+(160+@AFTER_DONE@)*tclk}
.csparam crelease = {trel}
.csparam cafter = {@AFTER_DONE@*tclk}
.csparam chalf = {vdd/2}
.csparam clatest = {trel+160*tclk}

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

* zero input through 100 Ohm each
vinp inp 0 {vcm}
vinn inn 0 {vcm}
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
save v(CLK) v(BS) v(CAL_DONE) v(T4) v(T3) v(T2) v(T1) v(T0) v(xdut.xcore.comp)
save v(xdut.xcore.v1p) v(xdut.xcore.v1n) v(xdut.xcore.v2p) v(xdut.xcore.v2n)

* to the reset release, then to CAL_DONE, then to the end of the idle window
set release = "$&crelease"
set half = "$&chalf"
stop when time > $release
run
delete all
stop when v(CAL_DONE) > $half
resume
let done = time[length(time)-1]
if done < clatest
  let last = done + cafter
  set last = "$&last"
  delete all
  stop when time > $last
  resume
end

let clk = v(CLK)
let bs = v(BS)
let caldone = v(CAL_DONE)
let comp = v(xdut.xcore.comp)
let v1 = v(xdut.xcore.v1p)-v(xdut.xcore.v1n)
let v2 = v(xdut.xcore.v2p)-v(xdut.xcore.v2n)
let t4 = v(T4)
let t3 = v(T3)
let t2 = v(T2)
let t1 = v(T1)
let t0 = v(T0)
set wr_singlescale
set wr_vecnames
wrdata idle.txt clk bs caldone comp v1 v2 t4 t3 t2 t1 t0

* run cost
rusage time tranpoints
quit 0
.endc
.end
