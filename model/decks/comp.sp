* PAISA loop model: comparator trip points and delay, with its bias and sampler load
.include @HEADER@
.include @NETLIST@
.include @STDCELLS@

* v2 ramps at 0.1 V/us for the trip points, which the comparator's delay widens by about 0.3 mV,
* and at Vs per 125 ns, the loop's slope, for the delay
.param swing = 0.25
.param slow = 0.1e6
.param fast = {(vrefp-vrefn)/125n}
.param tslow = {2*swing/slow}
.param tfast = {2*swing/fast}
.param t1 = 3u
.param t2 = {t1+tslow}
.param t3 = {t2+tslow}
.param t4 = {t3+300n}
.param t5 = {t4+tfast}
.param t6 = {t5+300n}
.param t7 = {t6+tfast}
.param tend = {t7+200n}

* supply ramped from zero, so that the bias starts as at power-up
vdd vdd 0 pwl(0 0 10n 0 110n {vdd})

* reference through 50 Ohm, bias with the OTA inputs modelled by diodes
vrp nrp 0 {vrefp}
rrp nrp vrefp 50
vrn nrn 0 {vrefn}
rrn nrn vrefn 50
xb vrefp vrefn iota1 iota2 icomp ihystp ihystn vdd 0 paisa_bias
xd1 iota1 iota1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd2 iota2 iota2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* v2: a slow triangle for the trip points, then one rise and one fall at the loop's slope
* Each side stands for one output of OTA2 closed as an integrator: 200 Ohm and 0.5 pF.
vcm ncm 0 {vcm}
vsp nsp ncm pwl(0 {-swing/2} {t1} {-swing/2} {t2} {swing/2} {t3} {-swing/2} {t4} {-swing/2}
+ {t5} {swing/2} {t6} {swing/2} {t7} {-swing/2})
vsn nsn ncm pwl(0 {swing/2} {t1} {swing/2} {t2} {-swing/2} {t3} {swing/2} {t4} {swing/2}
+ {t5} {-swing/2} {t6} {-swing/2} {t7} {swing/2})
rsp nsp inp 200
rsn nsn inn 200
cinp inp 0 0.5p
cinn inn 0 0.5p

* comparator, sampler and ramp gate inputs, wiring
xc inp inn out icomp ihystp ihystn vdd 0 paisa_comp
xff 0 out 0 0 vdd vdd q qn sky130_fd_sc_hd__dfxbp_1
xg out 0 0 0 vdd vdd gx sky130_fd_sc_hd__xor2_1
cout out 0 5f

* Steps of 0.25 ns keep the delay within 0.03 ns of a run at 0.1 ns, in under half its time.
.tran 0.1n {tend} 0 0.25n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(out)
run
let v2 = v(inp) - v(inn)
let out = v(out)
wrdata params_comp.txt v2 out
echo "comp_done = 1"
.endc
.end
