* PAISA input-referred offset: the first integrator's summing-node currents at DC, DAC1 in each state

.include spice/paisa_int.spice

* supplies, reference and common mode through 50 Ohm, bias
vdd vdd 0 {vdd}
vcm ncm 0 {vcm}
rcm ncm vcm 50
vrp nrp 0 {vrefp}
rrp nrp vrefp 50
vrn nrn 0 {vrefn}
rrn nrn vrefn 50
xbias vrefp vrefn ibias1 ibias2 icomp ihystp ihystn vdd 0 paisa_bias

* controls: input gates closed, reset gates closed so that OTA1 holds its summing nodes at DC
vrst rst 0 {vdd}
vsw sw 0 {vdd}
vt4 t4 0 {vdd}
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
vhalf half 0 {vdd}

* differential input x about VCM through 100 Ohm each, current sensed at the pins
vx x 0 0
vxc xc 0 {vcm}
exp xpe xc x 0 0.5
exn xne xc x 0 -0.5
rxp xpe xpr 100
rxn xne xnr 100
vsxp xpr xp 0
vsxn xnr xn 0

* DAC1 as in the modulator, BS = 1 puts VREFP on DN, current sensed at the pins
vbit bit 0 0
xdac1 bit vdd vrefp vrefn y1p y1n vdd 0 paisa_dac
vsdn y1p d1n 0
vsdp y1n d1p 0

* first integrator, loaded by the second integrator's input resistors
* At DC the second integrator holds its summing nodes near VCM, so its input is 100 kOhm to VCM.
xint1 xp xn d1p d1n s1p s1n v1p v1n v1p v1n vcmota ibias1 t4 t3 t2 t1 t0 half rst sw vdd 0 paisa_int
rl1p v1p vcm 100k
rl1n v1n vcm 100k

* common-mode servo on OTA1's reference
* In the modulator only R1 and R1d reach the summing nodes at DC, so their common mode settles where
* the four paths carry no common-mode current. The reset gates would hold it at OTA1's output common
* mode instead, about 10 mV lower, and R1 and R1d mismatch would turn that into offset. OTA1's VCM pin
* (its CMFB reference alone) therefore moves by 100 MOhm times the paths' total current.
hsxp cm1 vcm vsxp 1e8
hsxn cm2 cm1 vsxn 1e8
hsdp cm3 cm2 vsdp 1e8
hsdn vcmota cm3 vsdn 1e8

* The offset is a difference of DAC currents of 3 uA per side, and 1 uV of input moves the net
* current by 10 pA, so the operating points converge to a part in 1e6 of the current.
.options reltol=1e-6 abstol=1e-14 vntol=1e-9 rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd)
set supply = "$&supply"
set xstep = 0.02

* each code: input at zero and at xstep, DAC1 in each state
foreach code 16 11 4 21
  let rest = $code
  foreach bit 4 3 2 1 0
    let weight = 2^$bit
    let level = 0
    if rest >= weight
      let level = $supply
      let rest = rest - weight
    end
    alter vt{$bit} dc = $&level
  end
  dc vx 0 $xstep $xstep vbit 0 $supply $supply
  let x = v(x)
  let bit = v(bit)/$supply
  let in_p = i(vsxp)
  let in_n = i(vsxn)
  let dac_p = i(vsdp)
  let dac_n = i(vsdn)
  let summing = v(s1p) - v(s1n)
  let common = (v(s1p) + v(s1n))/2 - v(vcm)
  wrdata offset_code{$code}.txt x bit in_p in_n dac_p dac_n summing common
end
.endc
.end
