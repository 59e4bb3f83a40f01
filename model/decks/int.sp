* PAISA loop model: integrator transfer, loop gain, offset, input gate and noise
.include @HEADER@
.include @NETLIST@
.include @STDCELLS@
.include @ROOT@/spice/paisa_int.spice

* supplies, reference through 50 Ohm, bias
vdd vdd 0 {vdd}
vcm ncm 0 {vcm}
rcm ncm vcm 50
vrp nrp 0 {vrefp}
rrp nrp vrefp 50
vrn nrn 0 {vrefn}
rrn nrn vrefn 50
xbias vrefp vrefn ibias1 ibias2 icomp ihystp ihystn vdd 0 paisa_bias

* controls: running, code and HALF set from the control block
vrst rst 0 0
vsw sw 0 {vdd}
vt4 t4 0 {vdd}
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
vhalf half 0 {vdd}

* differential input straight at the pins, about a common mode that the gate tests move
* The DAC1 gates are 400 Ohm to the same common mode, so the summing nodes follow it.
vxc xc 0 {vcm}
vxp xsp xc dc 0 ac 0.5
vxn xsn xc dc 0 ac 0.5 180
vsensep xsp xp 0
vsensen xsn xn 0
rdp1 xc dp1 400
rdn1 xc dn1 400
rdp2 vcm dp2 400
rdn2 vcm dn2 400

* first integrator, loaded by the second, with a probe pair between output stage and feedback node
xint1 xp xn dp1 dn1 s1p s1n o1p o1n v1p v1n vcm ibias1 t4 t3 t2 t1 t0 half rst sw vdd 0 paisa_int
vprobep1 v1p o1p dc 0 ac 0
vproben1 v1n o1n dc 0 ac 0
iprobep1 0 o1p dc 0 ac 0
iproben1 0 o1n dc 0 ac 0

* second integrator, loaded by the comparator, the sampler and the ramp gate
xint2 v1p v1n dp2 dn2 s2p s2n o2p o2n v2p v2n vcm ibias2 t4 t3 t2 t1 t0 half rst vdd vdd 0 paisa_int
vprobep2 v2p o2p dc 0 ac 0
vproben2 v2n o2n dc 0 ac 0
iprobep2 0 o2p dc 0 ac 0
iproben2 0 o2n dc 0 ac 0
xcal cp2 cn2 s2p s2n 0 vdd vcm vdd 0 paisa_calpath
xdacc 0 0 vrefp vrefn cn2 cp2 vdd 0 paisa_dac
xcomp v2p v2n comp icomp ihystp ihystn vdd 0 paisa_comp
xff clk comp 0 0 vdd vdd q qn sky130_fd_sc_hd__dfxbp_1
xgate comp vdd 0 0 vdd vdd toward sky130_fd_sc_hd__xor2_1
vclk clk 0 0

* DC feedback across each capacitor
* Without it an offset of a few hundred uV rails the open integrators at the operating point. The
* 1 GH choke gives way to C above about 5 Hz, so the runs from 1 kHz up see the bare integrators,
* and the OTA gain is read as the ratio at the OTA's own pins, which the choke does not change.
rfb1p s1n f1p 1meg
lfb1p f1p v1p 1e9
rfb1n s1p f1n 1meg
lfb1n f1n v1n 1e9
rfb2p s2n f2p 1meg
lfb2p f2p v2p 1e9
rfb2n s2p f2n 1meg
lfb2n f2n v2n 1e9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating point at code 16, HALF closed
op
let supply = v(vdd)
let centre = v(xc)
let lower = centre - 0.1
let upper = centre + 0.1
set supply = "$&supply"
set centre = "$&centre"
set lower = "$&lower"
set upper = "$&upper"
let x1 = v(s1p) - v(s1n)
let x2 = v(s2p) - v(s2n)
let y1 = v(v1p) - v(v1n)
let y2 = v(v2p) - v(v2n)
let u = (v(s1p) + v(s1n))/2 - v(ncm)
echo "op_in1 = $&x1"
echo "op_in2 = $&x2"
echo "op_out1 = $&y1"
echo "op_out2 = $&y2"
echo "gate_u_0 = $&u"

* transfer, OTA gain, input gate and R1 at code 16, from the sensed pin currents
ac dec 20 10 1e9
let x = v(xp) - v(xn)
let h1 = mag((v(v1p) - v(v1n))/x)
let h2 = mag((v(v2p) - v(v2n))/(v(v1p) - v(v1n)))
let a1 = mag((v(v1p) - v(v1n))/(v(s1p) - v(s1n)))
let a2 = mag((v(v2p) - v(v2n))/(v(s2p) - v(s2n)))
let s1 = real((v(v1p) - v(v1n))/(v(s1p) - v(s1n)))
let s2 = real((v(v2p) - v(v2n))/(v(s2p) - v(s2n)))
let ron = 0.5*real((v(xint1.rxp) - v(s1n))/i(vsensep) + (v(xint1.rxn) - v(s1p))/i(vsensen))
let r1 = 0.5*real((v(xp) - v(xint1.rxp))/i(vsensep) + (v(xn) - v(xint1.rxn))/i(vsensen))
wrdata params_code16.txt h1 h2 a1 a2 s1 s2 ron r1

* output noise at code 16, referred to the input with h1
* The deck keeps the default solver, because KLU breaks .noise.
noise v(v1p,v1n) vxp dec 20 1k 1meg
setplot noise1
wrdata params_noise16.txt onoise_spectrum

* input gate at the summing-node levels VCM - 100 mV and VCM + 100 mV
alter vxc dc = $lower
op
let u = (v(s1p) + v(s1n))/2 - v(ncm)
echo "gate_u_1 = $&u"
ac dec 1 1k 10k
let ron = 0.5*real((v(xint1.rxp) - v(s1n))/i(vsensep) + (v(xint1.rxn) - v(s1p))/i(vsensen))
let ron_low = ron[0]
echo "gate_ron_1 = $&ron_low"
alter vxc dc = $upper
op
let u = (v(s1p) + v(s1n))/2 - v(ncm)
echo "gate_u_2 = $&u"
ac dec 1 1k 10k
let ron = 0.5*real((v(xint1.rxp) - v(s1n))/i(vsensep) + (v(xint1.rxn) - v(s1p))/i(vsensen))
let ron_low = ron[0]
echo "gate_ron_2 = $&ron_low"
alter vxc dc = $centre

* loop gain of each integrator at code 16, Tian's method on the probe pair
alter @vxp[acmag] = 0
alter @vxn[acmag] = 0
foreach stage 1 2
  alter @vprobep{$stage}[acmag] = 1
  alter @vproben{$stage}[acmag] = 1
  alter @vproben{$stage}[acphase] = 180
  ac dec 40 1e5 3e9
  set vplot = $curplot
  let tv = -(v(o{$stage}p) - v(o{$stage}n))/(v(v{$stage}p) - v(v{$stage}n))
  alter @vprobep{$stage}[acmag] = 0
  alter @vproben{$stage}[acmag] = 0
  alter @vproben{$stage}[acphase] = 0
  alter @iprobep{$stage}[acmag] = 1
  alter @iproben{$stage}[acmag] = 1
  alter @iproben{$stage}[acphase] = 180
  ac dec 40 1e5 3e9
  let ib = -(i(vprobep{$stage}) - i(vproben{$stage}))
  alter @iprobep{$stage}[acmag] = 0
  alter @iproben{$stage}[acmag] = 0
  alter @iproben{$stage}[acphase] = 0
  let tv = {$vplot}.tv
  let ti = (2 - ib)/ib
  let t = (tv*ti - 1)/(tv + ti + 2)
  let loop = mag(t)
  let phase = 180/pi*cph(t)
  wrdata params_loop{$stage}.txt loop phase
end
alter @vxp[acmag] = 0.5
alter @vxn[acmag] = 0.5

* transfer at code 0 and 31 with HALF open, and at code 0 with HALF closed
alter vhalf dc = 0
alter vt4 dc = 0
ac dec 20 1e5 1e7
let h1 = mag((v(v1p) - v(v1n))/(v(xp) - v(xn)))
let h2 = mag((v(v2p) - v(v2n))/(v(v1p) - v(v1n)))
wrdata params_code0.txt h1 h2
foreach bit 4 3 2 1 0
  alter vt{$bit} dc = $supply
end
ac dec 20 1e5 1e7
let h1 = mag((v(v1p) - v(v1n))/(v(xp) - v(xn)))
let h2 = mag((v(v2p) - v(v2n))/(v(v1p) - v(v1n)))
wrdata params_code31.txt h1 h2
foreach bit 4 3 2 1 0
  alter vt{$bit} dc = 0
end
alter vhalf dc = $supply
ac dec 20 1e5 1e7
let h1 = mag((v(v1p) - v(v1n))/(v(xp) - v(xn)))
let h2 = mag((v(v2p) - v(v2n))/(v(v1p) - v(v1n)))
wrdata params_code0half.txt h1 h2
echo "int_done = 1"
.endc
.end
