* PAISA loop model: DAC1, DAC2 and Rcal currents against the input paths
.include @HEADER@
.include @NETLIST@
.include @STDCELLS@
.include @ROOT@/spice/paisa_int.spice

* supplies, reference and common mode through 50 Ohm, bias
vdd vdd 0 {vdd}
vcm ncm 0 {vcm}
rcm ncm vcm 50
vrp nrp 0 {vrefp}
rrp nrp vrefp 50
vrn nrn 0 {vrefn}
rrn nrn vrefn 50
xbias vrefp vrefn ibias1 ibias2 icomp ihystp ihystn vdd 0 paisa_bias

* code 16, HALF closed, reset gates closed so that the summing nodes hold at DC
vt4 t4 0 {vdd}
vhalf half 0 {vdd}
vrst rst 0 {vdd}

* swept controls: level is the input in units of Vs/2, bit the DAC input
* Both integrators take the same differential input, Vs/2 at level = 1, from the pins' side.
vlevel level 0 0
vbit bit 0 0
exp xpe ncm level 0 {(vrefp-vrefn)/4}
exn xne ncm level 0 {-(vrefp-vrefn)/4}
ed d 0 bit 0 {vdd}

* first integrator and DAC1, wired as in the modulator, current sensed at every pin
vsx1p xpe x1p 0
vsx1n xne x1n 0
xint1 x1p x1n d1p d1n s1p s1n v1p v1n v1p v1n vcm ibias1 t4 0 0 0 0 half rst vdd vdd 0 paisa_int
xdac1 d vdd vrefp vrefn y1p y1n vdd 0 paisa_dac
vsd1n y1p d1n 0
vsd1p y1n d1p 0

* second integrator, DAC2 and the calibration path with its ramp gate on and parks off
vsx2p xpe x2p 0
vsx2n xne x2n 0
xint2 x2p x2n d2p d2n s2p s2n v2p v2n v2p v2n vcm ibias2 t4 0 0 0 0 half rst vdd vdd 0 paisa_int
xdac2 d vdd vrefp vrefn y2p y2n vdd 0 paisa_dac
vsd2p y2p d2p 0
vsd2n y2n d2n 0
xdacc d vdd vrefp vrefn ycn ycp vdd 0 paisa_dac
vscp ycp cp 0
vscn ycn cn 0
xcal cp cn s2p s2n 0 vdd vcm vdd 0 paisa_calpath
xcomp v2p v2n comp icomp ihystp ihystn vdd 0 paisa_comp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vlevel -1 1 1 vbit 0 1 1
let level = v(level)
let bit = v(bit)
let in1 = i(vsx1p) - i(vsx1n)
let dac1 = i(vsd1p) - i(vsd1n)
let in2 = i(vsx2p) - i(vsx2n)
let dac2 = i(vsd2p) - i(vsd2n)
let cal = i(vscp) - i(vscn)
wrdata params_gain.txt level bit in1 dac1 in2 dac2 cal
echo "gain_done = 1"
.endc
.end
