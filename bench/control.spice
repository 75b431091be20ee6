control current at VC1 of 0.60 V, Phase 1
*-------------------------------------------------------------------------------
* control.spice   Phase-1 control current from VC1
*-------------------------------------------------------------------------------
.include ../netlist/guro.spice
.include ../bench/antenna.spice
.param prf_dbm=-15 frf=2.44e9 rf_on=0 kick=0

*---- supplies -----------------------------------------------------------------
* VC1 is held through 100 Ohm; the comparator gets its own 0 V ammeter
vc1    src   0     pwl(0 0 20u 0.60)
rc1    src   vc1   100
vcomp  vc1   vcomp 0
vrect  rsrc  0     1.2
rrect  rsrc  vrect 100

*---- trim pins ----------------------------------------------------------------
* code 0, the highest VH, so that 0.60 V is surely Phase 1
vth0   a0    0     0
rth0   a0    th0   1k
vth1   a1    0     0
rth1   a1    th1   1k
vth2   a2    0     0
rth2   a2    th2   1k

*---- circuit ------------------------------------------------------------------
* The blocks are placed as in the top level, without C1, so that the
* comparator supply can be split off. guro_rect loads ib1.
xref   vc1   0 th0 th1 th2 phase vref vsense ibias ib1   guro_ref
xcomp  vcomp 0 vsense vref ibias phase                   guro_comp
xrect  rfp rfn y1 y2 0 vmax ib1                          guro_rect
xctrl  vc1 vrect y1 y2 0 phase vmax                      guro_ctrl
xant   rfp   rfn   0     antenna

*---- ib1 in both phases -------------------------------------------------------
* A second reference at VC1 of 0.52 V drives the rectifier's W=4 L=1 input
* diode through an ammeter; hyst goes high at 70 us.
vc1b   srcb  0     pwl(0 0 20u 0.52)
rc1b   srcb  vc1b  100
vhys   hsrc  0     pwl(0 0 70u 0 70.02u 0.52)
rhys   hsrc  hyst  100k
xrefb  vc1b  0 th0 th1 th2 hyst vrefb vsenseb ibiasb ib1b   guro_ref
vib1   ib1b  ib1d  0
xib1   ib1d  ib1d  0     0     sky130_fd_pr__nfet_01v8_lvt  w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
tran 100n 120u uic
let ic1 = -i(vc1)
let icomp = i(vcomp)
meas tran ic1_avg   avg ic1   from=40u to=60u
meas tran icomp_avg avg icomp from=40u to=60u
meas tran phase_end find v(phase) at=60u
let ic1_na = ic1_avg * 1e9
let icomp_na = icomp_avg * 1e9
echo "ic1_na = $&ic1_na"
echo "icomp_na = $&icomp_na"
echo "phase_v = $&phase_end"
meas tran ib1_p1 avg i(vib1) from=50u to=70u
meas tran ib1_p2 avg i(vib1) from=100u to=120u
let ib1_phase1_na = ib1_p1 * 1e9
let ib1_phase2_na = ib1_p2 * 1e9
echo "ib1_phase1_na = $&ib1_phase1_na"
echo "ib1_phase2_na = $&ib1_phase2_na"
.endc
.end
