* PAISA input path linearity: -6 dBFS tone into the first integrator held by its reset gates

.include spice/paisa_int.spice

.param ftone = 100k
.param apeak = {0.5*(vrefp-vrefn)/2}

* supplies, reference through 50 Ohm, bias
vdd vdd 0 {vdd}
vcm ncm 0 {vcm}
rcm ncm vcm 50
vrp nrp 0 {vrefp}
rrp nrp vrefp 50
vrn nrn 0 {vrefn}
rrn nrn vrefn 50
xbias vrefp vrefn ibias1 ibias2 icomp ihystp ihystn vdd 0 paisa_bias
xd2 ibias2 ibias2 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xcomp cp cn comp icomp ihystp ihystn vdd 0 paisa_comp
rcp vcm cp 10k
rcn vcm cn 10k

* differential tone through 100 Ohm each, current sensed in each leg
vtp tp ncm sin(0 {apeak/2} {ftone})
vtn tn ncm sin(0 {-apeak/2} {ftone})
rsp tp sp 100
rsn tn sn 100
vsensep sp xp 0
vsensen sn xn 0

* The reset gates close C, so the summing nodes stay at virtual ground and the input current flows
* through the reset gates into the OTA outputs. The DAC resistors sit at common mode, as when both
* DAC gates are on.
rdp vcm dp 400
rdn vcm dn 400
xint1 xp xn dp dn s1p s1n v1p v1n v1p v1n vcm ibias1 0 0 0 0 0 0 vdd vdd vdd 0 paisa_int

.options method=gear
.tran 10n {3/ftone}

.control
set num_threads=1
run
linearize i(vsensep) i(vsensen) v(tp) v(tn)
let idiff = i(vsensep) - i(vsensen)
let keep = time ge 1/100k
let w = 2*pi*100k
let n = mean(keep)
let a1 = 2*mean(keep*idiff*sin(w*time))/n
let b1 = 2*mean(keep*idiff*cos(w*time))/n
let a3 = 2*mean(keep*idiff*sin(3*w*time))/n
let b3 = 2*mean(keep*idiff*cos(3*w*time))/n
let h1 = sqrt(a1*a1 + b1*b1)
let h3 = sqrt(a3*a3 + b3*b3)
if h1 < 1e-7
  echo "error: no input current"
  quit 1
end
if h3 <= 0
  echo "error: no third harmonic computed"
  quit 1
end
let rejection = 20*log10(h1/h3)
let vdiff = v(tp) - v(tn)
let va = 2*mean(keep*vdiff*sin(w*time))/n
let vb = 2*mean(keep*vdiff*cos(w*time))/n
let r_input = sqrt(va*va + vb*vb)/h1/1e3
echo "hd3_rejection_db = $&rejection"
echo "input_kohm = $&r_input"
quit 0
.endc
.end
