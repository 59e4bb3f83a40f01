* paisa_bias start-up from zero, fast and slow supply ramps

* two bias instances, each with its own supply and reference ramp
vdd1 vdd1 0 pwl(0 0 10n 0 110n {vdd})
vdd2 vdd2 0 pwl(0 0 10n 0 100.01u {vdd})
vrp1 nrp1 0 pwl(0 0 10n 0 110n {vrefp})
vrn1 nrn1 0 pwl(0 0 10n 0 110n {vrefn})
vrp2 nrp2 0 pwl(0 0 10n 0 100.01u {vrefp})
vrn2 nrn2 0 pwl(0 0 10n 0 100.01u {vrefn})
rrp1 nrp1 vrefp1 50
rrn1 nrn1 vrefn1 50
rrp2 nrp2 vrefp2 50
rrn2 nrn2 vrefn2 50

xb1 vrefp1 vrefn1 iota11 iota21 icomp1 ihystp1 ihystn1 vdd1 0 paisa_bias
xb2 vrefp2 vrefn2 iota12 iota22 icomp2 ihystp2 ihystn2 vdd2 0 paisa_bias

* loads: OTA bias diodes and the comparator
xd11 iota11 iota11 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd21 iota21 iota21 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd12 iota12 iota12 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd22 iota22 iota22 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vcm1 ncm1 0 {vcm}
rcp1 ncm1 inp1 5k
rcn1 ncm1 inn1 5k
rcp2 ncm1 inp2 5k
rcn2 ncm1 inn2 5k
xc1 inp1 inn1 out1 icomp1 ihystp1 ihystn1 vdd1 0 paisa_comp
xc2 inp2 inn2 out2 icomp2 ihystp2 ihystn2 vdd2 0 paisa_comp

.save v(vdd1) v(vdd2) @m.xb1.xmp1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xb2.xmp1.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xb1.xmvo.msky130_fd_pr__pfet_01v8_lvt[id] @m.xb1.xmvo2.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xb1.xmo1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xb1.xmo2.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xb1.xmo3.msky130_fd_pr__pfet_01v8_lvt[id]

.control
set num_threads=1
tran 1n 130u 0 5n
let sentinel = 1e9
let ok = 1
let iref1 = abs(@m.xb1.xmp1.msky130_fd_pr__pfet_01v8_lvt[id])
let iref2 = abs(@m.xb2.xmp1.msky130_fd_pr__pfet_01v8_lvt[id])

* final values
let vfin = sentinel
let ifin1 = sentinel
let ifin2 = sentinel
meas tran vfin find v(vdd1) at=129u
meas tran ifin1 find iref1 at=129u
meas tran ifin2 find iref2 at=129u
if vfin >= sentinel
  let ok = 0
end
if ifin1 >= sentinel
  let ok = 0
end
if ifin2 >= sentinel
  let ok = 0
end
if ok = 0
  echo "startup: final values not found"
  quit 1
end
let v90 = 0.9*vfin

* VDD at 90 percent
let t901 = sentinel
let t902 = sentinel
meas tran t901 when v(vdd1)=$&v90 rise=1
meas tran t902 when v(vdd2)=$&v90 rise=1

* last exit from the 5 percent band
let err1 = abs(iref1/ifin1 - 1)
let err2 = abs(iref2/ifin2 - 1)
let tlast1 = sentinel
let tlast2 = sentinel
meas tran tlast1 when err1=0.05 cross=last
meas tran tlast2 when err2=0.05 cross=last
if t901 >= sentinel
  let ok = 0
end
if t902 >= sentinel
  let ok = 0
end
if tlast1 >= sentinel
  let ok = 0
end
if tlast2 >= sentinel
  let ok = 0
end
if ok = 0
  echo "startup: a measure failed, no figures"
  quit 1
end

* A reference that is already inside the band when VDD reaches 90 percent counts as 0 ns.
let settle1 = (tlast1 - t901)*1e9
let settle2 = (tlast2 - t902)*1e9
if settle1 < 0
  let settle1 = 0
end
if settle2 < 0
  let settle2 = 0
end
let settle_ns = settle1
if settle2 > settle1
  let settle_ns = settle2
end
let ibias_ua = ifin1*1e6
if ifin2 < ifin1
  let ibias_ua = ifin2*1e6
end
let fast_settle_ns = settle1
let slow_settle_ns = settle2
echo "ibias_ua = $&ibias_ua"
echo "settle_ns = $&settle_ns"
echo "fast_ramp_settle_ns = $&fast_settle_ns"
echo "slow_ramp_settle_ns = $&slow_settle_ns"

* both hysteresis currents into the comparator after the fast ramp, 0.1 percent band
* Only the fast ramp is judged, because on the slow ramp these currents follow VDD until the ramp
* ends. The calibration's first step starts at reset release, 2 us after VDD reaches 90 percent,
* and reads the trip points that these currents set.
let ihp = abs(@m.xb1.xmvo.msky130_fd_pr__pfet_01v8_lvt[id])
let ihn = abs(@m.xb1.xmvo2.msky130_fd_pr__pfet_01v8_lvt[id])
let ihpfin = sentinel
let ihnfin = sentinel
meas tran ihpfin find ihp at=129u
meas tran ihnfin find ihn at=129u
if ihpfin >= sentinel
  let ok = 0
end
if ihnfin >= sentinel
  let ok = 0
end
if ok = 0
  echo "startup: no final hysteresis current"
  quit 1
end
let ehp = abs(ihp/ihpfin - 1)
let ehn = abs(ihn/ihnfin - 1)
let thp = sentinel
let thn = sentinel
meas tran thp when ehp=0.001 cross=last
meas tran thn when ehn=0.001 cross=last
if thp >= sentinel
  let ok = 0
end
if thn >= sentinel
  let ok = 0
end
if ok = 0
  echo "startup: hysteresis current band not found"
  quit 1
end
let thl = thp
if thn > thp
  let thl = thn
end
let ihyst_settle_ns = (thl - t901)*1e9
let ihyst_ua = ihpfin*1e6
echo "ihyst_settle_ns = $&ihyst_settle_ns"
echo "ihyst_ua = $&ihyst_ua"

* bias outputs after the fast ramp, for the loop model's block runs
let ihystn_ua = ihnfin*1e6
let io1 = abs(@m.xb1.xmo1.msky130_fd_pr__pfet_01v8_lvt[id])
let io2 = abs(@m.xb1.xmo2.msky130_fd_pr__pfet_01v8_lvt[id])
let io3 = abs(@m.xb1.xmo3.msky130_fd_pr__pfet_01v8_lvt[id])
let iota1fin = sentinel
let iota2fin = sentinel
let icompfin = sentinel
meas tran iota1fin find io1 at=129u
meas tran iota2fin find io2 at=129u
meas tran icompfin find io3 at=129u
if iota1fin >= sentinel
  let ok = 0
end
if iota2fin >= sentinel
  let ok = 0
end
if icompfin >= sentinel
  let ok = 0
end
if ok = 0
  echo "startup: no final output current"
  quit 1
end
let iota1_ua = iota1fin*1e6
let iota2_ua = iota2fin*1e6
let icomp_ua = icompfin*1e6
let iref_fast_ua = ifin1*1e6
echo "ihystn_ua = $&ihystn_ua"
echo "iota1_ua = $&iota1_ua"
echo "iota2_ua = $&iota2_ua"
echo "icomp_ua = $&icomp_ua"
echo "iref_ua = $&iref_fast_ua"

* run cost
rusage time tranpoints
.endc
.end
