* paisa_dac: switch resistance at both reference levels and settling after D
xdut d en vrp vrn yp yn vdd 0 paisa_dac

* supplies and reference
vdd vdd 0 {vdd}
vrefp vrefp_src 0 {vrefp}
vrefn vrefn_src 0 {vrefn}
rrefp vrefp_src vrp 50
rrefn vrefn_src vrn 50
vcm vcm 0 {vcm}

* D and EN from kit buffers, 100 ps edges through 50 Ohm
vdsrc dsrc 0 pulse(0 {vdd} 20n 100p 100p 39.9n 80n)
vensrc ensrc 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
rdsrc dsrc da 50
rensrc ensrc ena 50
xbd da 0 0 vdd vdd d sky130_fd_sc_hd__buf_2
xben ena 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* 100 kOhm loads to the virtual ground, ammeters in series
vyp yp ypl 0
vyn yn ynl 0
xrlp ypl vcm 0 sky130_fd_pr__res_high_po_0p35 l=99.6
xrln ynl vcm 0 sky130_fd_pr__res_high_po_0p35 l=99.6

.control
set num_threads=1
tran 5p 150n

* a failed measure keeps its sentinel
let sentinel = -1e9
foreach name vrp1 vrn1 yp1 yn1 ip1 in1 vrp0 vrn0 yp0 yn0 ip0 in0 vrefp_lvl vrefn_lvl vdd_lvl vcm_lvl typ_r tyn_f typ_f tyn_r tdp_r tdp_f ypf ynf irefp_pk irefp_pk2
  let $name = sentinel
end

* levels
meas tran vrefp_lvl find v(vrefp_src) at=1n
meas tran vrefn_lvl find v(vrefn_src) at=1n
meas tran vdd_lvl find v(vdd) at=1n
meas tran vcm_lvl find v(vcm) at=1n

* on resistance, D = 1 at 55 ns and D = 0 at 95 ns
meas tran vrp1 find v(vrp) at=55n
meas tran vrn1 find v(vrn) at=55n
meas tran yp1 find v(yp) at=55n
meas tran yn1 find v(yn) at=55n
meas tran ip1 find i(vyp) at=55n
meas tran in1 find i(vyn) at=55n
meas tran vrp0 find v(vrp) at=95n
meas tran vrn0 find v(vrn) at=95n
meas tran yp0 find v(yp) at=95n
meas tran yn0 find v(yn) at=95n
meas tran ip0 find i(vyp) at=95n
meas tran in0 find i(vyn) at=95n

* settling to 1% of the 0.6 V step after D crosses mid-supply
let vhi = vrefp_lvl - 0.006
let vlo = vrefn_lvl + 0.006
let vmid = vdd_lvl / 2
meas tran typ_r trig v(d) val=$&vmid rise=1 td=10n targ v(yp) val=$&vhi rise=1 td=10n
meas tran tyn_f trig v(d) val=$&vmid rise=1 td=10n targ v(yn) val=$&vlo fall=1 td=10n
meas tran typ_f trig v(d) val=$&vmid fall=1 td=50n targ v(yp) val=$&vlo fall=1 td=50n
meas tran tyn_r trig v(d) val=$&vmid fall=1 td=50n targ v(yn) val=$&vhi rise=1 td=50n

* delay to the zero crossing of YP - YN
let ydiff = v(yp) - v(yn)
meas tran tdp_r trig v(d) val=$&vmid rise=1 td=10n targ ydiff val=0 rise=1 td=10n
meas tran tdp_f trig v(d) val=$&vmid fall=1 td=50n targ ydiff val=0 fall=1 td=50n

* outputs float with EN low
meas tran ypf find v(yp) at=148n
meas tran ynf find v(yn) at=148n

* reference current peaks at the D edges (shoot-through)
meas tran irefp_pk max i(vrefp) from=19n to=30n
meas tran irefp_pk2 max i(vrefp) from=59n to=70n

let ok = 1
foreach name vrp1 vrn1 yp1 yn1 ip1 in1 vrp0 vrn0 yp0 yn0 ip0 in0 vrefp_lvl vrefn_lvl vdd_lvl vcm_lvl typ_r tyn_f typ_f tyn_r tdp_r tdp_f ypf ynf irefp_pk irefp_pk2
  if $name = sentinel
    echo "dac bench: measure $name failed"
    let ok = 0
  end
end
foreach name typ_r tyn_f typ_f tyn_r tdp_r tdp_f
  if $name <= 0
    echo "dac bench: settling time $name is not positive"
    let ok = 0
  end
end

if ok = 1
  let ron_pp = (vrp1 - yp1) / ip1
  let ron_nn = (vrn1 - yn1) / in1
  let ron_np = (vrn0 - yp0) / ip0
  let ron_pn = (vrp0 - yn0) / in0
  let ron_1v2 = (ron_pp + ron_pn) / 2
  let ron_0v6 = (ron_nn + ron_np) / 2
  let ron_mean = (ron_1v2 + ron_0v6) / 2
  let ron_max = ron_pp
  foreach name ron_nn ron_np ron_pn
    if $name > ron_max
      let ron_max = $name
    end
  end
  let tsw = typ_r
  foreach name tyn_f typ_f tyn_r
    if $name > tsw
      let tsw = $name
    end
  end
  let tsw = tsw * 1e9
  let tdelay_r = tdp_r * 1e9
  let tdelay_f = tdp_f * 1e9
  let rload = (yp1 - vcm_lvl) / ip1 / 1000
  let float_mv = abs(ypf - vcm_lvl) * 1000
  if abs(ynf - vcm_lvl) * 1000 > float_mv
    let float_mv = abs(ynf - vcm_lvl) * 1000
  end
  let shoot = abs(irefp_pk) * 1e6
  if abs(irefp_pk2) * 1e6 > shoot
    let shoot = abs(irefp_pk2) * 1e6
  end
  echo "ron_1v2_ohm = $&ron_1v2"
  echo "ron_0v6_ohm = $&ron_0v6"
  echo "ron_mean_ohm = $&ron_mean"
  echo "ron_max_ohm = $&ron_max"
  echo "rload_kohm = $&rload"
  echo "settle_ns = $&tsw"
  echo "delay_rise_ns = $&tdelay_r"
  echo "delay_fall_ns = $&tdelay_f"
  echo "float_dev_mv = $&float_mv"
  echo "refp_peak_ua = $&shoot"
end
.endc
.end
