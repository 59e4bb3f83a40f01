* paisa_comp hysteresis and delay with its bias and sampler load
.param tri=1 step=0 tripup=0.15 tripdn=-0.15

* supplies, ramped so that the bias starts as it would at power-up
vddc vddc 0 pwl(0 0 1u {vdd})
vddb vddb 0 pwl(0 0 1u {vdd})
vddl vddl 0 pwl(0 0 1u {vdd})

* bench reference
vrp nrp 0 {vrefp}
rrp nrp vrefp 50
vrn nrn 0 {vrefn}
rrn nrn vrefn 50

* bias with the OTA inputs modelled by diodes
xb vrefp vrefn iota1 iota2 icomp ihyst vddb 0 paisa_bias
xd1 iota1 iota1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd2 iota2 iota2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input, slow triangle (tri=1) or overdrive steps (step=1) about vcm
* The OTA output that drives the comparator is modelled by 5 kOhm and 100 ps edges.
* The ramps before each step are kept near 1.6 V/us, because the source-node capacitance
* advances the trip by about 2 mV per V/us and a faster ramp flips the output early.
vcm ncm 0 {vcm}
vtp ntp ncm pwl(0 {-0.15*tri} 5u {-0.15*tri} 25u {0.15*tri} 45u {-0.15*tri})
vtn ntn ncm pwl(0 {0.15*tri} 5u {0.15*tri} 25u {-0.15*tri} 45u {0.15*tri})
vsp nsp ntp pwl(0 {0.5*step*(tripdn-0.02)} 5u {0.5*step*(tripdn-0.02)} 5.2u {0.5*step*(tripup-0.01)}
+ 5.3u {0.5*step*(tripup-0.01)} 5.3001u {0.5*step*(tripup+0.01)} 5.5u {0.5*step*(tripup+0.01)}
+ 5.7u {0.5*step*(tripdn+0.01)} 5.8u {0.5*step*(tripdn+0.01)} 5.8001u {0.5*step*(tripdn-0.01)})
vsn nsn ntn pwl(0 {-0.5*step*(tripdn-0.02)} 5u {-0.5*step*(tripdn-0.02)} 5.2u {-0.5*step*(tripup-0.01)}
+ 5.3u {-0.5*step*(tripup-0.01)} 5.3001u {-0.5*step*(tripup+0.01)} 5.5u {-0.5*step*(tripup+0.01)}
+ 5.7u {-0.5*step*(tripdn+0.01)} 5.8u {-0.5*step*(tripdn+0.01)} 5.8001u {-0.5*step*(tripdn-0.01)})
rinp nsp inp 5k
rinn nsn inn 5k
* Trip points are read on the source side of the 5 kOhm, because kickback moves the pins
* while the output switches.
bvid vid 0 v=v(nsp)-v(nsn)

* comparator
xc inp inn out icomp ihyst vddc 0 paisa_comp

* sampler input and calibration gate input, plus wiring
xff 0 out 0 0 vddl vddl q qn sky130_fd_sc_hd__dfxbp_1
xg out 0 0 0 vddl vddl gx sky130_fd_sc_hd__xor2_1
cout out 0 5f

.save v(out) v(vid) v(vddc) i(vddc) i(vddb)
.save @m.xc.xmt1.msky130_fd_pr__nfet_01v8[vds] @m.xc.xmt1.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xc.xmt2.msky130_fd_pr__nfet_01v8[vds] @m.xc.xmt2.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xc.xmss.msky130_fd_pr__nfet_01v8[vds] @m.xc.xmss.msky130_fd_pr__nfet_01v8[vdsat]

.control
set num_threads=1
let ok = 1

* trip points from the triangle
tran 5n 45u 0 20n
let sentinel = 1e9
let half = sentinel
meas tran half find v(vddc) at=4.9u
let half = half/2
let vup = sentinel
let vdn = sentinel
meas tran vup find v(vid) when v(out)=$&half rise=1 from=5u
meas tran vdn find v(vid) when v(out)=$&half fall=1 from=25u
if vup >= sentinel
  echo "hyst: upper trip not found"
  let ok = 0
end
if vdn >= sentinel
  echo "hyst: lower trip not found"
  let ok = 0
end

* tail headroom over the whole triangle
let hr1 = @m.xc.xmt1.msky130_fd_pr__nfet_01v8[vds] - @m.xc.xmt1.msky130_fd_pr__nfet_01v8[vdsat]
let hr2 = @m.xc.xmt2.msky130_fd_pr__nfet_01v8[vds] - @m.xc.xmt2.msky130_fd_pr__nfet_01v8[vdsat]
let hr3 = @m.xc.xmss.msky130_fd_pr__nfet_01v8[vds] - @m.xc.xmss.msky130_fd_pr__nfet_01v8[vdsat]
let hmin1 = sentinel
let hmin2 = sentinel
let hmin3 = sentinel
meas tran hmin1 min hr1 from=5u to=45u
meas tran hmin2 min hr2 from=5u to=45u
meas tran hmin3 min hr3 from=5u to=45u
if hmin1 >= sentinel
  let ok = 0
end
if hmin2 >= sentinel
  let ok = 0
end
if hmin3 >= sentinel
  let ok = 0
end

* supply currents, mean over the triangle
let icomp_mean = sentinel
let ibias_mean = sentinel
meas tran icomp_mean avg i(vddc) from=5u to=45u
meas tran ibias_mean avg i(vddb) from=5u to=45u
if icomp_mean >= sentinel
  let ok = 0
end
if ibias_mean >= sentinel
  let ok = 0
end

if ok = 0
  echo "hyst: a measure failed, no figures"
  quit 1
end
let delta_mv = (vup - vdn)*1000
let offset_mv = (vup + vdn)*500
let tail_headroom_mv = 1000*hmin1
if hmin2 < hmin1
  let tail_headroom_mv = 1000*hmin2
end
if hmin3*1000 < tail_headroom_mv
  let tail_headroom_mv = 1000*hmin3
end
let comp_current_ua = -1e6*icomp_mean
let bias_current_ua = -1e6*ibias_mean
set delta_s = "$&delta_mv"
set offset_s = "$&offset_mv"
set headroom_s = "$&tail_headroom_mv"
set comp_s = "$&comp_current_ua"
set bias_s = "$&bias_current_ua"
set half_s = "$&half"
set up_s = "$&vup"
set dn_s = "$&vdn"

* overdrive steps of 10 mV past each trip point
alterparam tri=0
alterparam step=1
alterparam tripup=$up_s
alterparam tripdn=$dn_s
reset
tran 5p 6u 0 0.2n
let sentinel = 1e9
let trise = sentinel
let tfall = sentinel
meas tran trise when v(out)=$half_s rise=1 from=5.29u
meas tran tfall when v(out)=$half_s fall=1 from=5.79u
if trise >= sentinel
  echo "hyst: no rising output after the step"
  quit 1
end
if tfall >= sentinel
  echo "hyst: no falling output after the step"
  quit 1
end
let rise_ns = (trise - 5.30005e-6)*1e9
let fall_ns = (tfall - 5.80005e-6)*1e9

* each step must start from the opposite state, or the delay means nothing
let before_rise = sentinel
let before_fall = sentinel
meas tran before_rise find v(out) at=5.29u
meas tran before_fall find v(out) at=5.79u
if before_rise >= $half_s
  echo "hyst: output already high before the rising step"
  quit 1
end
if before_fall <= $half_s
  echo "hyst: output already low before the falling step"
  quit 1
end
if before_fall >= sentinel
  quit 1
end
if rise_ns <= 0
  echo "hyst: output rose before the step"
  quit 1
end
if fall_ns <= 0
  echo "hyst: output fell before the step"
  quit 1
end
let delay_ns = rise_ns
if fall_ns > rise_ns
  let delay_ns = fall_ns
end

echo "delta_mv = $delta_s"
echo "offset_mv = $offset_s"
echo "delay_ns = $&delay_ns"
echo "tail_headroom_mv = $headroom_s"
echo "rise_delay_ns = $&rise_ns"
echo "fall_delay_ns = $&fall_ns"
echo "comp_current_ua = $comp_s"
echo "bias_current_ua = $bias_s"
.endc
.end
