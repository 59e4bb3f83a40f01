* PAISA active-RC integrator

.subckt paisa_int XP XN DP DN SP SN OP ON OUTP OUTN VCM IBIAS T4 T3 T2 T1 T0 HALF RST SW VDD VSS

* drawn core: OTA, R, Rd and trim array
* Summing node SN is the OTA's INN and integrates onto OUTP, SP onto OUTN. The OTA's output stage
* (OP, ON) and the feedback node (OUTP, OUTN) stay apart here, so that a stability testbench can
* break both loops between them; the modulator joins them.
xcore XP XN RXP RXN DP DN SP SN OP ON OUTP OUTN VCM IBIAS T4 T3 T2 T1 T0 HALF VDD VSS paisa_int1_core

* control complements
* 0.42/0.84 um inverters, they only drive gate capacitance
xswbn SWB SW VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xswbp SWB SW VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35 sa=0 sb=0 sd=0 mult=1 m=1
xrstbn RSTB RST VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xrstbp RSTB RST VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35 sa=0 sb=0 sd=0 mult=1 m=1

* input gates at the summing nodes
* The gate sits where there is no signal, so its Ron stays flat. At 0.9 V a standard-Vt gate is nearly off
* (Vth plus body effect), so LVT devices are used, 6/12 um for about 400 Ohm at tt to match the DAC gates.
xsgpn SN SW RXP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.048 nrs=0.048 sa=0 sb=0 sd=0 mult=1 m=1
xsgpp SN SWB RXP VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.024 nrs=0.024 sa=0 sb=0 sd=0 mult=1 m=1
xsgnn SP SW RXN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.048 nrs=0.048 sa=0 sb=0 sd=0 mult=1 m=1
xsgnp SP SWB RXN VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.024 nrs=0.024 sa=0 sb=0 sd=0 mult=1 m=1

* reset gates across C
* LVT for the same mid-rail reason, 1/2 um: a few kOhm, enough to clear 2 pF within 100 ns
xrsnn SN RST OUTP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xrsnp SN RSTB OUTP VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xrspn SP RST OUTN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xrspp SP RSTB OUTN VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* wire load estimate between the core and the gates
cwrxp RXP VSS 3f
cwrxn RXN VSS 3f

.ends paisa_int

* PAISA calibration path: Rcal into the second integrator's summing nodes, and its park gates

.subckt paisa_calpath CP CN SP SN PARK PARKN VCM VDD VSS

* Rcal, seven units of R2d and a 0.72 unit, 3.5% below 2*R2d
* The ramp stops a few ns after the comparator's trip point (comparator, ramp gate, DAC turn-off and
* OTA2's lag), which the search reads as a long RC; the short Rcal centres that term.
xrcp1 CP rcp1 VSS sky130_fd_pr__res_high_po_1p41 L=107.2 mult=1 m=1
xrcp2 rcp1 rcp2 VSS sky130_fd_pr__res_high_po_1p41 L=107.2 mult=1 m=1
xrcp3 rcp2 rcp3 VSS sky130_fd_pr__res_high_po_1p41 L=107.2 mult=1 m=1
xrcp4 rcp3 rcp4 VSS sky130_fd_pr__res_high_po_1p41 L=107.2 mult=1 m=1
xrcp5 rcp4 rcp5 VSS sky130_fd_pr__res_high_po_1p41 L=107.2 mult=1 m=1
xrcp6 rcp5 rcp6 VSS sky130_fd_pr__res_high_po_1p41 L=107.2 mult=1 m=1
xrcp7 rcp6 rcp7 VSS sky130_fd_pr__res_high_po_1p41 L=107.2 mult=1 m=1
xrcp8 rcp7 SN VSS sky130_fd_pr__res_high_po_1p41 L=76.8 mult=1 m=1
xrcn1 CN rcn1 VSS sky130_fd_pr__res_high_po_1p41 L=107.2 mult=1 m=1
xrcn2 rcn1 rcn2 VSS sky130_fd_pr__res_high_po_1p41 L=107.2 mult=1 m=1
xrcn3 rcn2 rcn3 VSS sky130_fd_pr__res_high_po_1p41 L=107.2 mult=1 m=1
xrcn4 rcn3 rcn4 VSS sky130_fd_pr__res_high_po_1p41 L=107.2 mult=1 m=1
xrcn5 rcn4 rcn5 VSS sky130_fd_pr__res_high_po_1p41 L=107.2 mult=1 m=1
xrcn6 rcn5 rcn6 VSS sky130_fd_pr__res_high_po_1p41 L=107.2 mult=1 m=1
xrcn7 rcn6 rcn7 VSS sky130_fd_pr__res_high_po_1p41 L=107.2 mult=1 m=1
xrcn8 rcn7 SP VSS sky130_fd_pr__res_high_po_1p41 L=76.8 mult=1 m=1

* charge cancellation at the far ends
* The poly's capacitance to substrate holds about 8 fC per side when the path stops, and it drains
* into C2 after the park; a 24 fF cap from each far end to its summing node takes it back.
xccp SN CP sky130_fd_pr__cap_mim_m3_1 W=3.3 L=3.3 MF=1 m=1
xccn SP CN sky130_fd_pr__cap_mim_m3_1 W=3.3 L=3.3 MF=1 m=1

* park gates to VCM
* LVT for mid-rail, 2/4 um: a few kOhm against the 190 kOhm path
xpkpn CP PARK VCM VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xpkpp CP PARKN VCM VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xpknn CN PARK VCM VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xpknp CN PARKN VCM VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* wire load estimate
cwcp CP VSS 5f
cwcn CN VSS 5f

.ends paisa_calpath
