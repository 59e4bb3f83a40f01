* PAISA loop model: clock to DAC delay through the sampler chain
.include @HEADER@
.include @NETLIST@
.include @STDCELLS@

.param tclk = {1/fclk}

* supply ramped from zero
vdd vdd 0 pwl(0 0 10n 0 110n {vdd})

* reference and common mode through 50 Ohm
vrp nrp 0 {vrefp}
rrp nrp vrefp 50
vrn nrn 0 {vrefn}
rrn nrn vrefn 50
vcm ncm 0 {vcm}
rcm ncm vcm 50

* clock through 50 Ohm with 100 ps edges
vclk nclk 0 pulse(0 {vdd} {tclk/2} 100p 100p {tclk/2-100p} {tclk})
rclk nclk clk 50

* comparator output as a clean level, high for the three sampler edges from 133 ns on
vcomp ncomp 0 pwl(0 0 {8*tclk} 0 {8*tclk+100p} {vdd} {11*tclk} {vdd} {11*tclk+100p} 0)
rcomp ncomp comp 50

* sampler and bit drivers as in the modulator
xclk clk 0 0 vdd vdd clkb sky130_fd_sc_hd__clkbuf_4
xff clkb comp 0 0 vdd vdd q q_n sky130_fd_sc_hd__dfxbp_1
xbsd q 0 0 vdd vdd bsd sky130_fd_sc_hd__buf_8
xbso q 0 0 vdd vdd bs sky130_fd_sc_hd__buf_2
xload clk bs 0 0 vdd vdd lq lqn sky130_fd_sc_hd__dfxbp_1
cbs bs 0 20f
cwbsd bsd 0 51.5f
cwclk clkb 0 10f

* DAC1 and DAC2, each into the core's Rd units ending at a held summing node
* Only Rd and its own poly capacitance load the far end, so the rest of the integrator is left
* out to keep the 10 ps steps affordable. The current into DAC1's held ends is sensed, because the
* poly's own capacitance delays it behind the far end.
xdac1 bsd vdd vrefp vrefn d1n d1p vdd 0 paisa_dac
xdac2 bsd vdd vrefp vrefn d2p d2n vdd 0 paisa_dac
* wires from the DACs to the cores, from the floorplan sketch
cwd1p d1p 0 1.4f
cwd1n d1n 0 3.0f
cwd2p d2p 0 3.0f
cwd2n d2n 0 1.3f
xr1p1 d1p r1p1 0 sky130_fd_pr__res_high_po_1p41 L=107.2 mult=1 m=1
xr1p2 r1p1 r1p2 0 sky130_fd_pr__res_high_po_1p41 L=107.2 mult=1 m=1
xr1p3 r1p2 r1p3 0 sky130_fd_pr__res_high_po_1p41 L=107.2 mult=1 m=1
xr1p4 r1p3 h1p 0 sky130_fd_pr__res_high_po_1p41 L=107.2 mult=1 m=1
xr1n1 d1n r1n1 0 sky130_fd_pr__res_high_po_1p41 L=107.2 mult=1 m=1
xr1n2 r1n1 r1n2 0 sky130_fd_pr__res_high_po_1p41 L=107.2 mult=1 m=1
xr1n3 r1n2 r1n3 0 sky130_fd_pr__res_high_po_1p41 L=107.2 mult=1 m=1
xr1n4 r1n3 h1n 0 sky130_fd_pr__res_high_po_1p41 L=107.2 mult=1 m=1
vh1p h1p vcm 0
vh1n h1n vcm 0
xr2p1 d2p r2p1 0 sky130_fd_pr__res_high_po_1p41 L=107.2 mult=1 m=1
xr2p2 r2p1 r2p2 0 sky130_fd_pr__res_high_po_1p41 L=107.2 mult=1 m=1
xr2p3 r2p2 r2p3 0 sky130_fd_pr__res_high_po_1p41 L=107.2 mult=1 m=1
xr2p4 r2p3 vcm 0 sky130_fd_pr__res_high_po_1p41 L=107.2 mult=1 m=1
xr2n1 d2n r2n1 0 sky130_fd_pr__res_high_po_1p41 L=107.2 mult=1 m=1
xr2n2 r2n1 r2n2 0 sky130_fd_pr__res_high_po_1p41 L=107.2 mult=1 m=1
xr2n3 r2n2 r2n3 0 sky130_fd_pr__res_high_po_1p41 L=107.2 mult=1 m=1
xr2n4 r2n3 vcm 0 sky130_fd_pr__res_high_po_1p41 L=107.2 mult=1 m=1

.tran 2p 200n 0 10p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(d1p) v(d1n) i(vh1p) i(vh1n)
run
let clk = v(clk)
let farp = v(d1p)
let farn = v(d1n)
let heldp = i(vh1p)
let heldn = i(vh1n)
wrdata params_edge.txt clk farp farn heldp heldn
echo "edge_done = 1"
.endc
.end
