*-------------------------------------------------------------------------------
* guro_tune.spice   4-bit differential MIM tuning bank
*-------------------------------------------------------------------------------
* Each cell is MIM, switch, MIM across RFP/RFN, drawn as two equal halves
* mirrored about the RFP/RFN axis. The switch gate is the trim pin itself,
* so the differential signal leaves it at AC ground. With the gate at 0 V
* the step of a cell is Cmim/2 / (1 + Coff/Cmim), where Coff is the switch's
* own capacitance at each terminal: the switch is sized to Coff close to
* Cmim, which sets the LSB and keeps the cell's Q near 180.

.subckt guro_tune rfp rfn t0 t1 t2 t3 vss

*---- bit 0 --------------------------------------------------------------------
* one 4 um plate a side, the smallest plate that holds its corner spread
xc0p   rfp  a0   sky130_fd_pr__cap_mim_m3_1  w=4 l=4 m=1
xc0n   rfn  b0   sky130_fd_pr__cap_mim_m3_1  w=4 l=4 m=1
* 14 fingers of 4.2 um: Coff of about 41 fF sets the LSB to 8.1 fF
xs0    a0   t0   b0   vss  sky130_fd_pr__nfet_01v8_lvt  w=4.2 l=0.15 m=14  ad=0.61 as=0.61 pd=0.58 ps=0.58
xr0p   a0   vss  vss  sky130_fd_pr__res_xhigh_po  w=0.35 l=50
xr0n   b0   vss  vss  sky130_fd_pr__res_xhigh_po  w=0.35 l=50

*---- bit 1 --------------------------------------------------------------------
xc1p   rfp  a1   sky130_fd_pr__cap_mim_m3_1  w=4 l=4 m=2
xc1n   rfn  b1   sky130_fd_pr__cap_mim_m3_1  w=4 l=4 m=2
xs1    a1   t1   b1   vss  sky130_fd_pr__nfet_01v8_lvt  w=4.2 l=0.15 m=28  ad=0.61 as=0.61 pd=0.58 ps=0.58
xr1p   a1   vss  vss  sky130_fd_pr__res_xhigh_po  w=0.35 l=50
xr1n   b1   vss  vss  sky130_fd_pr__res_xhigh_po  w=0.35 l=50

*---- bit 2 --------------------------------------------------------------------
xc2p   rfp  a2   sky130_fd_pr__cap_mim_m3_1  w=4 l=4 m=4
xc2n   rfn  b2   sky130_fd_pr__cap_mim_m3_1  w=4 l=4 m=4
xs2    a2   t2   b2   vss  sky130_fd_pr__nfet_01v8_lvt  w=4.2 l=0.15 m=56  ad=0.61 as=0.61 pd=0.58 ps=0.58
xr2p   a2   vss  vss  sky130_fd_pr__res_xhigh_po  w=0.35 l=50
xr2n   b2   vss  vss  sky130_fd_pr__res_xhigh_po  w=0.35 l=50

*---- bit 3 --------------------------------------------------------------------
xc3p   rfp  a3   sky130_fd_pr__cap_mim_m3_1  w=4 l=4 m=8
xc3n   rfn  b3   sky130_fd_pr__cap_mim_m3_1  w=4 l=4 m=8
xs3    a3   t3   b3   vss  sky130_fd_pr__nfet_01v8_lvt  w=4.2 l=0.15 m=112 ad=0.61 as=0.61 pd=0.58 ps=0.58
xr3p   a3   vss  vss  sky130_fd_pr__res_xhigh_po  w=0.35 l=50
xr3n   b3   vss  vss  sky130_fd_pr__res_xhigh_po  w=0.35 l=50

*---- fixed centring MIM -------------------------------------------------------
* Centres code 0 of the whole tank at 2.59 GHz. Two plates with opposite
* orientation keep the halves equal. Resize this group, and nothing else,
* when the rectifier's capacitance on the tank changes.
xcfp   rfp  rfn  sky130_fd_pr__cap_mim_m3_1  w=6.7 l=6.7 m=1
xcfn   rfn  rfp  sky130_fd_pr__cap_mim_m3_1  w=6.7 l=6.7 m=1

*---- wire estimates -----------------------------------------------------------
* wire estimate: RF trunk through the bank, each side
cwp    rfp  vss  30f
cwn    rfn  vss  30f

.ends
