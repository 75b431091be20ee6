*-------------------------------------------------------------------------------
* guro_aux.spice   auxiliary rectifier and clamp for the trim straps
*-------------------------------------------------------------------------------
* A stack of cross-coupled stages, each coupled to RFP/RFN by its own MIM
* pair and sitting on the output of the stage below. Native NMOS pairs give
* more output at the detuned cold-start swing but load the tank below a Q of
* 40 whenever VAUX is low, so the pairs are LVT.

.subckt guro_aux rfp rfn vaux vss

*---- stage 1 ------------------------------------------------------------------
* 3 um plates, about 19 fF: several times the node capacitance
xc1p   rfp   p1    sky130_fd_pr__cap_mim_m3_1  w=3 l=3
xc1n   rfn   n1    sky130_fd_pr__cap_mim_m3_1  w=3 l=3
* least-size pairs keep the tank load near 2 fF differential a stage
xn1p   p1    n1    vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1n   n1    p1    vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1p   p1    n1    v1    v1    sky130_fd_pr__pfet_01v8_lvt  w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1n   n1    p1    v1    v1    sky130_fd_pr__pfet_01v8_lvt  w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 35 fF holds each stage output through the RF cycle
xh1    v1    vss   sky130_fd_pr__cap_mim_m3_1  w=4 l=4

*---- stage 2 ------------------------------------------------------------------
xc2p   rfp   p2    sky130_fd_pr__cap_mim_m3_1  w=3 l=3
xc2n   rfn   n2    sky130_fd_pr__cap_mim_m3_1  w=3 l=3
xn2p   p2    n2    v1    vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2n   n2    p2    v1    vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2p   p2    n2    v2    v2    sky130_fd_pr__pfet_01v8_lvt  w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2n   n2    p2    v2    v2    sky130_fd_pr__pfet_01v8_lvt  w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xh2    v2    vss   sky130_fd_pr__cap_mim_m3_1  w=4 l=4

*---- stage 3 ------------------------------------------------------------------
xc3p   rfp   p3    sky130_fd_pr__cap_mim_m3_1  w=3 l=3
xc3n   rfn   n3    sky130_fd_pr__cap_mim_m3_1  w=3 l=3
xn3p   p3    n3    v2    vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3n   n3    p3    v2    vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3p   p3    n3    v3    v3    sky130_fd_pr__pfet_01v8_lvt  w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3n   n3    p3    v3    v3    sky130_fd_pr__pfet_01v8_lvt  w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xh3    v3    vss   sky130_fd_pr__cap_mim_m3_1  w=4 l=4

*---- stage 4 ------------------------------------------------------------------
xc4p   rfp   p4    sky130_fd_pr__cap_mim_m3_1  w=3 l=3
xc4n   rfn   n4    sky130_fd_pr__cap_mim_m3_1  w=3 l=3
xn4p   p4    n4    v3    vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn4n   n4    p4    v3    vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp4p   p4    n4    v4    v4    sky130_fd_pr__pfet_01v8_lvt  w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp4n   n4    p4    v4    v4    sky130_fd_pr__pfet_01v8_lvt  w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xh4    v4    vss   sky130_fd_pr__cap_mim_m3_1  w=4 l=4

*---- stage 5 ------------------------------------------------------------------
xc5p   rfp   p5    sky130_fd_pr__cap_mim_m3_1  w=3 l=3
xc5n   rfn   n5    sky130_fd_pr__cap_mim_m3_1  w=3 l=3
xn5p   p5    n5    v4    vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn5n   n5    p5    v4    vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp5p   p5    n5    v5    v5    sky130_fd_pr__pfet_01v8_lvt  w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp5n   n5    p5    v5    v5    sky130_fd_pr__pfet_01v8_lvt  w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xh5    v5    vss   sky130_fd_pr__cap_mim_m3_1  w=4 l=4

*---- stage 6 ------------------------------------------------------------------
xc6p   rfp   p6    sky130_fd_pr__cap_mim_m3_1  w=3 l=3
xc6n   rfn   n6    sky130_fd_pr__cap_mim_m3_1  w=3 l=3
xn6p   p6    n6    v5    vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn6n   n6    p6    v5    vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp6p   p6    n6    v6    v6    sky130_fd_pr__pfet_01v8_lvt  w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp6n   n6    p6    v6    v6    sky130_fd_pr__pfet_01v8_lvt  w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xh6    v6    vss   sky130_fd_pr__cap_mim_m3_1  w=4 l=4

*---- stage 7 ------------------------------------------------------------------
xc7p   rfp   p7    sky130_fd_pr__cap_mim_m3_1  w=3 l=3
xc7n   rfn   n7    sky130_fd_pr__cap_mim_m3_1  w=3 l=3
xn7p   p7    n7    v6    vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn7n   n7    p7    v6    vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp7p   p7    n7    v7    v7    sky130_fd_pr__pfet_01v8_lvt  w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp7n   n7    p7    v7    v7    sky130_fd_pr__pfet_01v8_lvt  w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xh7    v7    vss   sky130_fd_pr__cap_mim_m3_1  w=4 l=4

*---- stage 8 ------------------------------------------------------------------
xc8p   rfp   p8    sky130_fd_pr__cap_mim_m3_1  w=3 l=3
xc8n   rfn   n8    sky130_fd_pr__cap_mim_m3_1  w=3 l=3
xn8p   p8    n8    v7    vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn8n   n8    p8    v7    vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp8p   p8    n8    vaux  vaux  sky130_fd_pr__pfet_01v8_lvt  w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp8n   n8    p8    vaux  vaux  sky130_fd_pr__pfet_01v8_lvt  w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

*---- reservoir ----------------------------------------------------------------
xres   vaux  vss   sky130_fd_pr__cap_mim_m3_1  w=7 l=7

*---- clamp --------------------------------------------------------------------
* two standard-VT diodes: 1.95 V at 10 uA and 0 C, below 0.5 uA at 1.2 V and 70 C
xd1    dm    dm    vaux  vaux  sky130_fd_pr__pfet_01v8  w=16 l=0.35 m=5  ad=4.64 as=4.64 pd=32.58 ps=32.58
xd2    vss   vss   dm    dm    sky130_fd_pr__pfet_01v8  w=16 l=0.35 m=5  ad=4.64 as=4.64 pd=32.58 ps=32.58

*---- wire estimates -----------------------------------------------------------
* wire estimate: RF feed to the stages, each side
cwp    rfp   vss   5f
cwn    rfn   vss   5f

.ends
