*-------------------------------------------------------------------------------
* guro_tune.spice   4-bit differential MIM tuning bank
*-------------------------------------------------------------------------------
* Each cell is MIM, switch, MIM across RFP/RFN, drawn as two equal halves
* mirrored about the RFP/RFN axis. The trim pin drives the switch gate
* directly, and the differential signal leaves the gate at AC ground. An off
* cell still holds Cmim/2 in series with the switch capacitance, so the
* switches are sized to about Cmim: this sets the LSB and holds the loss
* near 25 uS differential at code 15.

.subckt guro_tune rfp rfn t0 t1 t2 t3 vss

*---- bit 0 --------------------------------------------------------------------
* one 4 um plate a side, the smallest plate that holds its corner spread
xc0p   rfp  a0   sky130_fd_pr__cap_mim_m3_1  w=4 l=4 m=1
xc0n   rfn  b0   sky130_fd_pr__cap_mim_m3_1  w=4 l=4 m=1
* 14 fingers of 4.2 um: Coff near 34 fF sets the LSB to about 8.3 fF
xs0    a0   t0   b0   vss  sky130_fd_pr__nfet_01v8_lvt  w=4.2 l=0.15 m=14  ad=0.61 as=0.61 pd=0.58 ps=0.58
* 200 kOhm holds the switch terminals at 0 V and costs under 2 uS at code 0
xr0p   a0   vss  vss  sky130_fd_pr__res_high_po   w=0.35 l=200
xr0n   b0   vss  vss  sky130_fd_pr__res_high_po   w=0.35 l=200

*---- bit 1 --------------------------------------------------------------------
xc1p   rfp  a1   sky130_fd_pr__cap_mim_m3_1  w=4 l=4 m=2
xc1n   rfn  b1   sky130_fd_pr__cap_mim_m3_1  w=4 l=4 m=2
xs1    a1   t1   b1   vss  sky130_fd_pr__nfet_01v8_lvt  w=4.2 l=0.15 m=28  ad=0.61 as=0.61 pd=0.58 ps=0.58
xr1p   a1   vss  vss  sky130_fd_pr__res_high_po   w=0.35 l=200
xr1n   b1   vss  vss  sky130_fd_pr__res_high_po   w=0.35 l=200

*---- bit 2 --------------------------------------------------------------------
xc2p   rfp  a2   sky130_fd_pr__cap_mim_m3_1  w=4 l=4 m=4
xc2n   rfn  b2   sky130_fd_pr__cap_mim_m3_1  w=4 l=4 m=4
xs2    a2   t2   b2   vss  sky130_fd_pr__nfet_01v8_lvt  w=4.2 l=0.15 m=56  ad=0.61 as=0.61 pd=0.58 ps=0.58
xr2p   a2   vss  vss  sky130_fd_pr__res_high_po   w=0.35 l=200
xr2n   b2   vss  vss  sky130_fd_pr__res_high_po   w=0.35 l=200

*---- bit 3 --------------------------------------------------------------------
xc3p   rfp  a3   sky130_fd_pr__cap_mim_m3_1  w=4 l=4 m=8
xc3n   rfn  b3   sky130_fd_pr__cap_mim_m3_1  w=4 l=4 m=8
xs3    a3   t3   b3   vss  sky130_fd_pr__nfet_01v8_lvt  w=4.2 l=0.15 m=112 ad=0.61 as=0.61 pd=0.58 ps=0.58
xr3p   a3   vss  vss  sky130_fd_pr__res_high_po   w=0.35 l=200
xr3n   b3   vss  vss  sky130_fd_pr__res_high_po   w=0.35 l=200

*---- fixed centring MIM -------------------------------------------------------
* Centres code 0 of the whole tank at 2.58 GHz (tt). Two plates with opposite
* orientation keep the halves equal. Resize this group, and nothing else,
* when the rectifier's capacitance on the tank changes.
xcfp   rfp  rfn  sky130_fd_pr__cap_mim_m3_1  w=5.5 l=5.5 m=1
xcfn   rfn  rfp  sky130_fd_pr__cap_mim_m3_1  w=5.5 l=5.5 m=1

*---- tank DC reference -------------------------------------------------------
* Every other path to RFP/RFN is through MIM, so these set the tank at 0 V DC.
xrtp   rfp  vss  vss  sky130_fd_pr__res_high_po   w=0.35 l=200
xrtn   rfn  vss  vss  sky130_fd_pr__res_high_po   w=0.35 l=200

*---- wire estimates -----------------------------------------------------------
* wire estimate: RF trunk through the bank, each side
cwp    rfp  vss  30f
cwn    rfn  vss  30f

.ends
