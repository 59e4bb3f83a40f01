* PAISA integrator loop stability
.include spice/paisa_int.spice

* Where the configuration draws only the integrator's core, the bias block, the comparator and the
* DAC come from their schematic netlists; where they are cells of the configuration, signoff
* supplies them.
.include $ROOT/build/netlist/paisa_bias.spice
.include $ROOT/build/netlist/paisa_comp.spice
.include $ROOT/build/netlist/paisa_dac.spice

* supplies, reference through 50 Ohm, bias
* VREFP carries the V/I loop's injection, which stays off while the OTA loops are measured.
vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
vrp nrp 0 dc {vrefp} ac 0
rrp nrp vrefp 50
vrn nrn 0 {vrefn}
rrn nrn vrefn 50
xbias vrefp vrefn ibias1 ibias2 icomp ihystp ihystn vdd 0 paisa_bias

* controls: running, input gates closed
vrst rst 0 0
vsw sw 0 {vdd}
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
vhalf half 0 0

* input and DAC sources at common mode
* 100 Ohm stands for the input source, 400 Ohm for the DAC gates. The input carries the drive for
* OTA1's own gain.
vxp xsp vcm dc 0 ac 0
vxn xsn vcm dc 0 ac 0
rxp xsp xp 100
rxn xsn xn 100
rdp1 vcm dp1 400
rdn1 vcm dn1 400
rdp2 vcm dp2 400
rdn2 vcm dn2 400

* first integrator, loaded by the second, with a probe pair between its output stage and its
* feedback node; a 0 V source carries the voltage injection and a 0 A source the current injection
xint1 xp xn dp1 dn1 s1p s1n o1p o1n v1p v1n vcm ibias1 t4 t3 t2 t1 t0 half rst sw vdd 0 paisa_int
vprobep1 v1p o1p dc 0 ac 0
vproben1 v1n o1n dc 0 ac 0
iprobep1 0 o1p dc 0 ac 0
iproben1 0 o1n dc 0 ac 0

* second integrator, loaded by the comparator, which drives the sampler and the ramp gate
xint2 v1p v1n dp2 dn2 s2p s2n o2p o2n v2p v2n vcm ibias2 t4 t3 t2 t1 t0 half rst sw vdd 0 paisa_int
vprobep2 v2p o2p dc 0 ac 0
vproben2 v2n o2n dc 0 ac 0
iprobep2 0 o2p dc 0 ac 0
iproben2 0 o2n dc 0 ac 0

* the calibration path as it hangs on the second integrator while running: parks off, DAC floated
xcal cp2 cn2 s2p s2n 0 vdd vcm vdd 0 paisa_calpath
xdacc 0 0 vrefp vrefn cn2 cp2 vdd 0 paisa_dac
xcomp v2p v2n comp icomp ihystp ihystn vdd 0 paisa_comp
xff clk comp 0 0 vdd vdd q qn sky130_fd_sc_hd__dfxbp_1
xgate comp vdd 0 0 vdd vdd toward sky130_fd_sc_hd__xor2_1
vclk clk 0 0

.control
set num_threads=1
set fail = 0
set pm1 = 1000
set ugbw1 = 1e15
set gain1 = 1000
set pm2 = 1000
set ugbw2 = 1e15
set cmpm1 = 1000
set cmpm2 = 1000

* operating point: both output common modes
op
let cm1 = 1000*abs((v(v1p) + v(v1n))/2 - v(vcm))
let cm2 = 1000*abs((v(v2p) + v(v2n))/2 - v(vcm))
let vsupply = v(vdd)
set cm1 = $&cm1
set cm2 = $&cm2
set vsupply = $&vsupply
echo "info: v1 $&v(v1p) $&v(v1n), v2 $&v(v2p) $&v(v2n)"

* Tian's method on the probe pair at each OTA's output. Each loop takes a voltage and a
* current injection, in antiphase for the differential loop and in phase for the common mode.
foreach code 0 31
  set level = 0
  if $code = 31
    set level = $vsupply
  end
  alter vt4 dc = $level
  alter vt3 dc = $level
  alter vt2 dc = $level
  alter vt1 dc = $level
  alter vt0 dc = $level
  alter vhalf dc = $level

  * OTA1's own gain at 10 Hz, driven from the input with the loops closed, read at its pins
  * A probe injection cannot give it: the probe forces the load current, so the output over the
  * summing nodes reads far above the gain and moves with the trim capacitance.
  alter @vxp[acmag] = 0.5
  alter @vxn[acmag] = 0.5
  alter @vxn[acphase] = 180
  ac lin 1 10 10
  let gain = db(mag((v(v1p) - v(v1n))/(v(s1p) - v(s1n))))
  echo "info: xint1 code $code OTA gain $&gain dB at 10 Hz"
  if gain < $gain1
    set gain1 = $&gain
  end
  alter @vxp[acmag] = 0
  alter @vxn[acmag] = 0
  alter @vxn[acphase] = 0

  foreach stage 1 2
    set ota = xint1
    if $stage = 2
      set ota = xint2
    end
    foreach phase 180 0

      * voltage injection
      alter @vprobep{$stage}[acmag] = 1
      alter @vproben{$stage}[acmag] = 1
      alter @vproben{$stage}[acphase] = $phase
      ac dec 40 10 3e9
      set vplot = $curplot
      if $phase = 180
        let tv = -(v(o{$stage}p) - v(o{$stage}n))/(v(v{$stage}p) - v(v{$stage}n))
      else
        let tv = -(v(o{$stage}p) + v(o{$stage}n))/(v(v{$stage}p) + v(v{$stage}n))
      end
      alter @vprobep{$stage}[acmag] = 0
      alter @vproben{$stage}[acmag] = 0
      alter @vproben{$stage}[acphase] = 0

      * current injection
      alter @iprobep{$stage}[acmag] = 1
      alter @iproben{$stage}[acmag] = 1
      alter @iproben{$stage}[acphase] = $phase
      ac dec 40 10 3e9
      if $phase = 180
        let ib = -(i(vprobep{$stage}) - i(vproben{$stage}))
      else
        let ib = -(i(vprobep{$stage}) + i(vproben{$stage}))
      end
      alter @iprobep{$stage}[acmag] = 0
      alter @iproben{$stage}[acmag] = 0
      alter @iproben{$stage}[acphase] = 0

      * loop gain, unity crossing and margin
      * The first downward crossing gives the bandwidth; the margin is the worst over all of them.
      let tv = {$vplot}.tv
      let ti = (2 - ib)/ib
      let t = (tv*ti - 1)/(tv + ti + 2)
      let tm = mag(t)
      let tph = 180/pi*cph(t)
      let ugf = -1
      let phu = -1000
      let crossings = 0
      let f = real(frequency)
      let k = 1
      while k < length(tm)
        if tm[k] < 1
          if tm[k - 1] >= 1
            let x = ln(tm[k - 1])/(ln(tm[k - 1]) - ln(tm[k]))
            let fx = exp(ln(f[k - 1]) + x*(ln(f[k]) - ln(f[k - 1])))
            let phx = tph[k - 1] + x*(tph[k] - tph[k - 1])
            if crossings = 0
              let ugf = fx
              let phu = phx
            end
            if phx < phu
              let phu = phx
            end
            let crossings = crossings + 1
          end
        end
        let k = k + 1
      end
      if phu < -900
        echo "error: no unity crossing for $ota, phase $phase, code $code"
        set fail = 1
      else
        let pm = 180 + phu
        let fu = ugf/1e6
        echo "info: $ota phase $phase code $code ugbw $&fu MHz pm $&pm deg crossings $&crossings"
        if $phase = 180
          if $stage = 1
            if pm < $pm1
              set pm1 = $&pm
            end
            if fu < $ugbw1
              set ugbw1 = $&fu
            end
          else
            if pm < $pm2
              set pm2 = $&pm
            end
            if fu < $ugbw2
              set ugbw2 = $&fu
            end
          end
        else
          if $stage = 1
            if pm < $cmpm1
              set cmpm1 = $&pm
            end
          else
            if pm < $cmpm2
              set cmpm2 = $&pm
            end
          end
        end
      end
    end
  end
end

* V/I loop of the bias: vi_pm_deg is the phase margin of T/(1-T), where T is the closed-loop response
* from VREFP to the RH node X. VREFP drives MA2, whose drain is G, while the loop runs from X through MA1
* and the MA3/MA4 mirror to G, so T/(1-T) leaves out the mirror's pole and reads above the loop's own
* phase margin, which this deck does not measure
alter vrp acmag = 1
ac dec 50 1k 10g
let tcl = v(xbias.x)/v(vrefp)
let viloop = tcl/(1 - tcl)
let vimag = db(viloop)
let viph = 180*cph(viloop)/pi
let sentinel = 1e12
let viugf = sentinel
let viphu = sentinel
meas ac viugf when vimag=0 fall=1
if viugf >= sentinel
  echo "error: no unity crossing in the V/I loop"
  set fail = 1
else
  meas ac viphu find viph at=viugf
  let vipm = 180 + viphu
  set vipm = $&vipm
end

* figures
if $fail = 0
  echo "ota1_pm_deg = $pm1"
  echo "ota1_ugbw_mhz = $ugbw1"
  echo "ota1_gain_db = $gain1"
  echo "ota2_pm_deg = $pm2"
  echo "ota2_ugbw_mhz = $ugbw2"
  echo "cmfb1_pm_deg = $cmpm1"
  echo "cmfb2_pm_deg = $cmpm2"
  echo "cm1_offset_mv = $cm1"
  echo "cm2_offset_mv = $cm2"
  echo "vi_pm_deg = $vipm"
else
  echo "error: a loop measurement failed, no figures printed"
  quit 1
end
.endc
.end
