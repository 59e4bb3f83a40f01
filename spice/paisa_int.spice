* PAISA active-RC integrator

.subckt paisa_int XP XN DP DN CP CN OUTP OUTN VCM IBIAS T4 T3 T2 T1 T0 HALF RST SW VDD VSS

* OTA and trim array
* Summing node SN is the OTA's INN and integrates onto OUTP, SP onto OUTN.
xota SP SN OUTP OUTN VCM IBIAS VDD VSS paisa_ota
xtrim SP OUTN SN OUTP T4 T3 T2 T1 T0 HALF VDD VSS paisa_trim

* control complements
* 0.42/0.84 um inverters, they only drive gate capacitance
xswbn SWB SW VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xswbp SWB SW VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35 sa=0 sb=0 sd=0 mult=1 m=1
xrstbn RSTB RST VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xrstbp RSTB RST VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35 sa=0 sb=0 sd=0 mult=1 m=1

* input resistors R, four 25 kOhm units
* W=1 L=75.7 gives 25 kOhm including the head, every R, Rd and Rcal unit is this one
xrxp1 XP RXP1 VSS sky130_fd_pr__res_high_po W=1 L=75.7 mult=1 m=1
xrxp2 RXP1 RXP2 VSS sky130_fd_pr__res_high_po W=1 L=75.7 mult=1 m=1
xrxp3 RXP2 RXP3 VSS sky130_fd_pr__res_high_po W=1 L=75.7 mult=1 m=1
xrxp4 RXP3 RXP VSS sky130_fd_pr__res_high_po W=1 L=75.7 mult=1 m=1
xrxn1 XN RXN1 VSS sky130_fd_pr__res_high_po W=1 L=75.7 mult=1 m=1
xrxn2 RXN1 RXN2 VSS sky130_fd_pr__res_high_po W=1 L=75.7 mult=1 m=1
xrxn3 RXN2 RXN3 VSS sky130_fd_pr__res_high_po W=1 L=75.7 mult=1 m=1
xrxn4 RXN3 RXN VSS sky130_fd_pr__res_high_po W=1 L=75.7 mult=1 m=1

* input gates at the summing nodes
* The gate sits where there is no signal, so its Ron stays flat. At 0.9 V a standard-Vt gate is nearly off
* (Vth plus body effect), so LVT devices are used, 6/12 um for about 400 Ohm at tt to match the DAC gates.
xsgpn SN SW RXP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.048 nrs=0.048 sa=0 sb=0 sd=0 mult=1 m=1
xsgpp SN SWB RXP VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.024 nrs=0.024 sa=0 sb=0 sd=0 mult=1 m=1
xsgnn SP SW RXN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.048 nrs=0.048 sa=0 sb=0 sd=0 mult=1 m=1
xsgnp SP SWB RXN VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.024 nrs=0.024 sa=0 sb=0 sd=0 mult=1 m=1

* DAC resistors Rd
xrdp1 DP RDP1 VSS sky130_fd_pr__res_high_po W=1 L=75.7 mult=1 m=1
xrdp2 RDP1 RDP2 VSS sky130_fd_pr__res_high_po W=1 L=75.7 mult=1 m=1
xrdp3 RDP2 RDP3 VSS sky130_fd_pr__res_high_po W=1 L=75.7 mult=1 m=1
xrdp4 RDP3 SN VSS sky130_fd_pr__res_high_po W=1 L=75.7 mult=1 m=1
xrdn1 DN RDN1 VSS sky130_fd_pr__res_high_po W=1 L=75.7 mult=1 m=1
xrdn2 RDN1 RDN2 VSS sky130_fd_pr__res_high_po W=1 L=75.7 mult=1 m=1
xrdn3 RDN2 RDN3 VSS sky130_fd_pr__res_high_po W=1 L=75.7 mult=1 m=1
xrdn4 RDN3 SP VSS sky130_fd_pr__res_high_po W=1 L=75.7 mult=1 m=1

* calibration resistors Rcal
* Seven units in series with one unit across five: 7.83 units, 2.1% below 2*Rd.
xrcp1 CP RCP1 VSS sky130_fd_pr__res_high_po W=1 L=75.7 mult=1 m=1
xrcp2 RCP1 RCP2 VSS sky130_fd_pr__res_high_po W=1 L=75.7 mult=1 m=1
xrcp3 RCP2 RCP3 VSS sky130_fd_pr__res_high_po W=1 L=75.7 mult=1 m=1
xrcp4 RCP3 RCP4 VSS sky130_fd_pr__res_high_po W=1 L=75.7 mult=1 m=1
xrcp5 RCP4 RCP5 VSS sky130_fd_pr__res_high_po W=1 L=75.7 mult=1 m=1
xrcp6 RCP5 RCP6 VSS sky130_fd_pr__res_high_po W=1 L=75.7 mult=1 m=1
xrcp7 RCP6 RCP7 VSS sky130_fd_pr__res_high_po W=1 L=75.7 mult=1 m=1
xrcp8 RCP7 SN VSS sky130_fd_pr__res_high_po W=1 L=75.7 mult=1 m=1
xrcp9 RCP7 RCP9 VSS sky130_fd_pr__res_high_po W=1 L=75.7 mult=1 m=1
xrcp10 RCP9 RCP10 VSS sky130_fd_pr__res_high_po W=1 L=75.7 mult=1 m=1
xrcp11 RCP10 RCP11 VSS sky130_fd_pr__res_high_po W=1 L=75.7 mult=1 m=1
xrcp12 RCP11 RCP12 VSS sky130_fd_pr__res_high_po W=1 L=75.7 mult=1 m=1
xrcp13 RCP12 SN VSS sky130_fd_pr__res_high_po W=1 L=75.7 mult=1 m=1
xrcn1 CN RCN1 VSS sky130_fd_pr__res_high_po W=1 L=75.7 mult=1 m=1
xrcn2 RCN1 RCN2 VSS sky130_fd_pr__res_high_po W=1 L=75.7 mult=1 m=1
xrcn3 RCN2 RCN3 VSS sky130_fd_pr__res_high_po W=1 L=75.7 mult=1 m=1
xrcn4 RCN3 RCN4 VSS sky130_fd_pr__res_high_po W=1 L=75.7 mult=1 m=1
xrcn5 RCN4 RCN5 VSS sky130_fd_pr__res_high_po W=1 L=75.7 mult=1 m=1
xrcn6 RCN5 RCN6 VSS sky130_fd_pr__res_high_po W=1 L=75.7 mult=1 m=1
xrcn7 RCN6 RCN7 VSS sky130_fd_pr__res_high_po W=1 L=75.7 mult=1 m=1
xrcn8 RCN7 SP VSS sky130_fd_pr__res_high_po W=1 L=75.7 mult=1 m=1
xrcn9 RCN7 RCN9 VSS sky130_fd_pr__res_high_po W=1 L=75.7 mult=1 m=1
xrcn10 RCN9 RCN10 VSS sky130_fd_pr__res_high_po W=1 L=75.7 mult=1 m=1
xrcn11 RCN10 RCN11 VSS sky130_fd_pr__res_high_po W=1 L=75.7 mult=1 m=1
xrcn12 RCN11 RCN12 VSS sky130_fd_pr__res_high_po W=1 L=75.7 mult=1 m=1
xrcn13 RCN12 SP VSS sky130_fd_pr__res_high_po W=1 L=75.7 mult=1 m=1

* reset gates across C
* LVT for the same mid-rail reason, 1/2 um: a few kOhm, enough to clear 2 pF within 100 ns
xrsnn SN RST OUTP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xrsnp SN RSTB OUTP VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xrspn SP RST OUTN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xrspp SP RSTB OUTN VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* wire load estimate
cwsn SN VSS 5f
cwsp SP VSS 5f
cwop OUTP VSS 10f
cwon OUTN VSS 10f

.ends paisa_int
