* paisa_comp hysteresis, common-mode shift and delay, with its bias and sampler load
.param tri=1 step=0 cmshift=0 ramp=40u tripup=0.15 tripdn=-0.15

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
xb vrefp vrefn iota1 iota2 icomp ihystp ihystn vddb 0 paisa_bias
xd1 iota1 iota1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd2 iota2 iota2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input: triangle of 0.6 V peak to peak (tri=1), or overdrive steps followed by triangles at
* 5, 2.5 and 1 V/us (step=1), about vcm + cmshift
* Each side stands for one output of OTA2 closed as an integrator: 200 Ohm and 0.5 pF.
vcm ncm 0 {vcm+cmshift}
vtp ntp ncm pwl(0 {-0.15*tri} 5u {-0.15*tri} {5u+ramp} {0.15*tri} {5u+2*ramp} {-0.15*tri})
vtn ntn ncm pwl(0 {0.15*tri} 5u {0.15*tri} {5u+ramp} {-0.15*tri} {5u+2*ramp} {0.15*tri})
vsp nsp ntp pwl(0 {0.5*step*(tripdn-0.02)} 5u {0.5*step*(tripdn-0.02)} 5.2u {0.5*step*(tripup-0.01)}
+ 5.3u {0.5*step*(tripup-0.01)} 5.3001u {0.5*step*(tripup+0.01)} 5.5u {0.5*step*(tripup+0.01)}
+ 5.7u {0.5*step*(tripdn+0.01)} 5.8u {0.5*step*(tripdn+0.01)} 5.8001u {0.5*step*(tripdn-0.01)}
+ 5.9u {-0.1*step} 6.08u {0.1*step} 6.16u {-0.1*step} 6.32u {0.1*step} 6.48u {-0.1*step}
+ 6.88u {0.1*step} 7.28u {-0.1*step})
vsn nsn ntn pwl(0 {-0.5*step*(tripdn-0.02)} 5u {-0.5*step*(tripdn-0.02)} 5.2u {-0.5*step*(tripup-0.01)}
+ 5.3u {-0.5*step*(tripup-0.01)} 5.3001u {-0.5*step*(tripup+0.01)} 5.5u {-0.5*step*(tripup+0.01)}
+ 5.7u {-0.5*step*(tripdn+0.01)} 5.8u {-0.5*step*(tripdn+0.01)} 5.8001u {-0.5*step*(tripdn-0.01)}
+ 5.9u {0.1*step} 6.08u {-0.1*step} 6.16u {0.1*step} 6.32u {-0.1*step} 6.48u {0.1*step}
+ 6.88u {-0.1*step} 7.28u {0.1*step})
rsp nsp inp 200
rsn nsn inn 200
cinp inp 0 0.5p
cinn inn 0 0.5p

* comparator
xc inp inn out icomp ihystp ihystn vddc 0 paisa_comp

* sampler input and calibration gate input, plus wiring
xff 0 out 0 0 vddl vddl q qn sky130_fd_sc_hd__dfxbp_1
xg out 0 0 0 vddl vddl gx sky130_fd_sc_hd__xor2_1
cout out 0 5f

.save v(out) v(inp) v(inn) v(nsp) v(nsn) v(vddc) i(vddc) i(vddb)
.save @m.xc.xmt.msky130_fd_pr__nfet_01v8[vds] @m.xc.xmt.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xb.xmvc.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xb.xmvc.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xb.xmvc2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xb.xmvc2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xb.xmvo.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xb.xmvo.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xb.xmvo2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xb.xmvo2.msky130_fd_pr__pfet_01v8_lvt[vdsat]

.control
set num_threads=1

* Trip points are taken on the pins, as the loop sees them, where OUT crosses mid-rail. Each pin
* takes one copy of IHYST in either state, so the pins do not move at a trip. The ramps take 40 us
* (15 mV/us), so the comparator's delay and its slow regeneration at the trip widen the trips by
* about 0.2 mV in all; faster ramps or a longer time step make the figure noisy.

* Every mid-rail crossing of OUT is counted on each ramp or step, which holds exactly one trip,
* and chatter is the largest count; a clean comparator gives 1.
set chatter_s = 0
set step_s = 0
set tail_s = 1e9
set cascode_s = 1e9
set copy_s = 1e9

* cases: common mode 0, -50 and +50 mV
foreach case 1 2 3
  if $case = 1
    alterparam cmshift=0
  end
  if $case = 2
    alterparam cmshift=-0.05
  end
  if $case = 3
    alterparam cmshift=0.05
  end
  reset
  tran 2n 85u 0 4n
  let sentinel = 1e9
  let vpin = v(inp) - v(inn)
  let vsrc = v(nsp) - v(nsn)
  let half = sentinel
  meas tran half find v(vddc) at=4.9u
  let half = half/2
  let tup = sentinel
  let tdn = sentinel
  meas tran tup when v(out)=$&half rise=1 from=5u
  meas tran tdn when v(out)=$&half fall=1 from=45u
  if tup >= sentinel
    echo "hyst: upper trip not found in case $case"
    quit 1
  end
  if tdn >= sentinel
    echo "hyst: lower trip not found in case $case"
    quit 1
  end
  let pin_up = sentinel
  let pin_dn = sentinel
  let src_up = sentinel
  let src_dn = sentinel
  meas tran pin_up find vpin at=$&tup
  meas tran pin_dn find vpin at=$&tdn
  meas tran src_up find vsrc at=$&tup
  meas tran src_dn find vsrc at=$&tdn
  if pin_up >= sentinel
    quit 1
  end
  if pin_dn >= sentinel
    quit 1
  end
  if src_up >= sentinel
    quit 1
  end
  if src_dn >= sentinel
    quit 1
  end
  let width = (pin_up - pin_dn)*1000
  let centre = (pin_up + pin_dn)*500
  set width_$case = "$&width"

  * differential current into the source across each trip
  * OTA2's outputs take this step as a jump of v2, so it is read 300 ns before and after each
  * trip, when the 200 Ohm and 0.5 pF source has settled, and the ramp term cancels.
  let idiff = (vpin - vsrc)/200
  let tbu = tup - 300e-9
  let tau = tup + 300e-9
  let tbd = tdn - 300e-9
  let tad = tdn + 300e-9
  let ibu = sentinel
  let iau = sentinel
  let ibd = sentinel
  let iad = sentinel
  meas tran ibu find idiff at=$&tbu
  meas tran iau find idiff at=$&tau
  meas tran ibd find idiff at=$&tbd
  meas tran iad find idiff at=$&tad
  if ibu >= sentinel
    quit 1
  end
  if iau >= sentinel
    quit 1
  end
  if ibd >= sentinel
    quit 1
  end
  if iad >= sentinel
    quit 1
  end
  let istep = $step_s
  if 1e6*abs(iau - ibu) > istep
    let istep = 1e6*abs(iau - ibu)
  end
  if 1e6*abs(iad - ibd) > istep
    let istep = 1e6*abs(iad - ibd)
  end
  set step_s = "$&istep"
  set centre_$case = "$&centre"

  * crossings on each ramp
  let chatter = $chatter_s
  let high = v(out) gt half
  let last = length(high) - 1
  let before = last - 1
  let flips = abs(high[1,$&last] - high[0,$&before])
  let tflip = time[1,$&last]
  let ramp_up = flips * (tflip gt 5e-6) * (tflip le 45e-6)
  let ramp_dn = flips * (tflip gt 45e-6)
  let count_up = mean(ramp_up)*length(ramp_up)
  let count_dn = mean(ramp_dn)*length(ramp_dn)
  if count_up > chatter
    let chatter = count_up
  end
  if count_dn > chatter
    let chatter = count_dn
  end
  set chatter_s = "$&chatter"

  * headroom at the trips
  * The cascodes and copies that carry the steered currents leave saturation near the peaks of
  * the triangle, where the steered side sits 150 mV above its trip level. Only the trip points
  * count, so their headroom is read there, at each common mode, 5 ns before OUT crosses mid-rail
  * (about three comparator delays), because from the decision on the switches move the copies.
  let hr1 = @m.xc.xmt.msky130_fd_pr__nfet_01v8[vds] - @m.xc.xmt.msky130_fd_pr__nfet_01v8[vdsat]
  let hrp = abs(@m.xb.xmvc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xb.xmvc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let hrn = abs(@m.xb.xmvc2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xb.xmvc2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let hr2 = hrp*(hrp lt hrn) + hrn*(hrp ge hrn)
  let hop = abs(@m.xb.xmvo.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xb.xmvo.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let hon = abs(@m.xb.xmvo2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xb.xmvo2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let hr3 = hop*(hop lt hon) + hon*(hop ge hon)
  let hmin1 = sentinel
  let hup2 = sentinel
  let hdn2 = sentinel
  meas tran hmin1 min hr1 from=5u to=85u
  let tup_hr = tup - 5e-9
  let tdn_hr = tdn - 5e-9
  meas tran hup2 find hr2 at=$&tup_hr
  meas tran hdn2 find hr2 at=$&tdn_hr
  let hup3 = sentinel
  let hdn3 = sentinel
  meas tran hup3 find hr3 at=$&tup_hr
  meas tran hdn3 find hr3 at=$&tdn_hr
  if hup3 >= sentinel
    quit 1
  end
  if hdn3 >= sentinel
    quit 1
  end
  let copy_mv = $copy_s
  if 1000*hup3 < copy_mv
    let copy_mv = 1000*hup3
  end
  if 1000*hdn3 < copy_mv
    let copy_mv = 1000*hdn3
  end
  set copy_s = "$&copy_mv"
  if hmin1 >= sentinel
    quit 1
  end
  if hup2 >= sentinel
    quit 1
  end
  if hdn2 >= sentinel
    quit 1
  end
  let tail_mv = $tail_s
  let cascode_mv = $cascode_s
  if 1000*hmin1 < tail_mv
    let tail_mv = 1000*hmin1
  end
  if 1000*hup2 < cascode_mv
    let cascode_mv = 1000*hup2
  end
  if 1000*hdn2 < cascode_mv
    let cascode_mv = 1000*hdn2
  end
  set tail_s = "$&tail_mv"
  set cascode_s = "$&cascode_mv"

  * currents and source-side trips from the first case
  if $case = 1
    let icomp_mean = sentinel
    let ibias_mean = sentinel
    meas tran icomp_mean avg i(vddc) from=5u to=85u
    meas tran ibias_mean avg i(vddb) from=5u to=85u
    if icomp_mean >= sentinel
      quit 1
    end
    if ibias_mean >= sentinel
      quit 1
    end
    let comp_current_ua = -1e6*icomp_mean
    let bias_current_ua = -1e6*ibias_mean
    set comp_s = "$&comp_current_ua"
    set bias_s = "$&bias_current_ua"
    set half_s = "$&half"
    set up_s = "$&src_up"
    set dn_s = "$&src_dn"
  end
end

* widths and their shift with common mode
let delta_mv = $width_1
let delta_low_cm_mv = $width_2
let delta_high_cm_mv = $width_3
let offset_mv = $centre_1
let dev_low = 100*abs(delta_low_cm_mv/delta_mv - 1)
let dev_high = 100*abs(delta_high_cm_mv/delta_mv - 1)
let delta_cm_pct = dev_low
if dev_high > dev_low
  let delta_cm_pct = dev_high
end
let tail_headroom_mv = $tail_s
if $cascode_s < tail_headroom_mv
  let tail_headroom_mv = $cascode_s
end
set delta_s = "$&delta_mv"
set offset_s = "$&offset_mv"
set cm_s = "$&delta_cm_pct"
set low_s = "$&delta_low_cm_mv"
set high_s = "$&delta_high_cm_mv"
set headroom_s = "$&tail_headroom_mv"

* overdrive steps of 10 mV past each trip point, placed on the source side, then triangles
* Each step follows 100 ns of rest after a 1.6 V/us approach, so Rin and the gate capacitance
* have settled when it arrives. The triangles swing 50 mV past each trip at 5, 2.5 and 1 V/us.
alterparam cmshift=0
alterparam tri=0
alterparam step=1
alterparam tripup=$up_s
alterparam tripdn=$dn_s
reset
tran 5p 7.4u 0 0.2n
let sentinel = 1e9
let half = $half_s

* each step must start from the opposite state, or the delay means nothing
let before_rise = sentinel
let before_fall = sentinel
meas tran before_rise find v(out) at=5.29u
meas tran before_fall find v(out) at=5.79u
if before_rise >= half
  echo "hyst: output already high before the rising step"
  quit 1
end
if before_fall <= half
  echo "hyst: output already low before the falling step"
  quit 1
end
if before_fall >= sentinel
  quit 1
end

* crossings on each step and each fast ramp
* Each window holds one trip, so every crossing beyond the first in a window is chatter.
let chatter = $chatter_s
let high = v(out) gt half
let last = length(high) - 1
let before = last - 1
let flips = abs(high[1,$&last] - high[0,$&before])
let tflip = time[1,$&last]
compose bounds values 5.2e-6 5.75e-6 5.95e-6 6.08e-6 6.16e-6 6.32e-6 6.48e-6 6.88e-6 7.4e-6
let index = 0
repeat 8
  let next = index + 1
  let inside = flips * (tflip gt bounds[$&index]) * (tflip le bounds[$&next])
  let count = mean(inside)*length(inside)
  if count < 1
    echo "hyst: no trip in window $&index"
    quit 1
  end
  if count > chatter
    let chatter = count
  end
  let index = next
end
let chatter_max = chatter

* delay to the last crossing within 5 ns of each step
foreach t0 5.30005e-6 5.80005e-6
  let inside = flips * (tflip gt $t0) * (tflip le ($t0 + 5e-9))
  let count = mean(inside)*length(inside)
  if count < 1
    echo "hyst: no output edge within 5 ns of the step at $t0"
    quit 1
  end
  let tlast = sentinel
  meas tran tlast when v(out)=$&half cross=$&count from=$t0
  if tlast >= sentinel
    quit 1
  end
  let step_delay = (tlast - $t0)*1e9
  set delay_$t0 = "$&step_delay"
end
let rise_ns = $delay_5.30005e-6
let fall_ns = $delay_5.80005e-6
let after_rise = sentinel
let after_fall = sentinel
meas tran after_rise find v(out) at=5.4u
meas tran after_fall find v(out) at=5.9u
if after_rise <= half
  echo "hyst: output not high after the rising step"
  quit 1
end
if after_fall >= half
  echo "hyst: output not low after the falling step"
  quit 1
end
let delay_ns = rise_ns
if fall_ns > rise_ns
  let delay_ns = fall_ns
end

echo "delta_mv = $delta_s"
echo "offset_mv = $offset_s"
echo "delta_cm_pct = $cm_s"
echo "delay_ns = $&delay_ns"
echo "chatter_max = $&chatter_max"
echo "tail_headroom_mv = $headroom_s"
echo "cascode_headroom_mv = $cascode_s"
echo "copy_headroom_mv = $copy_s"
echo "input_step_ua = $step_s"
echo "delta_low_cm_mv = $low_s"
echo "delta_high_cm_mv = $high_s"
echo "rise_delay_ns = $&rise_ns"
echo "fall_delay_ns = $&fall_ns"
echo "comp_current_ua = $comp_s"
echo "bias_current_ua = $bias_s"

* run cost
rusage time tranpoints
.endc
.end
