control current at VC1 of 0.60 V, core current against VC1, ib1
*-------------------------------------------------------------------------------
* control.spice   control current, core spread and ib1
*-------------------------------------------------------------------------------
.include ../netlist/guro.spice
.include ../bench/antenna.spice
.param prf_dbm=-15 frf=2.44e9 rf_on=0 kick=0

*---- supplies -----------------------------------------------------------------
* VC1 rises at 5 mV/us, as C1 does, and is held through 100 Ohm; the
* comparator gets its own 0 V ammeter
vc1    src   0     pwl(0 0 120u 0.60)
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
xref   vc1   0 th0 th1 th2 phase vref vsense ibias ib1 ready   guro_ref
xcomp  vcomp 0 vsense vref ibias ready phase                   guro_comp
xrect  rfp rfn y1 y2 0 vmax vc1 ib1 p1 bst                    guro_rect
xctrl  vc1 vrect y1 y2 0 phase vmax p1 bst                    guro_ctrl
xant   rfp   rfn   0     antenna

*---- core against VC1, then ib1 in Phase 2 ------------------------------------
* A second reference steps through 0.60, 0.45, 0.52, 0.60 and 0.80 V with
* 60 us holds, three or more time constants of the core, then holds 0.52 V
* with hyst high and drives the rectifier's W=4 L=1 input diode.
vc1b   srcb  0     pwl(0 0 20u 0.60 100u 0.60 100.5u 0.45 160u 0.45 160.5u 0.52
+                      220u 0.52 220.5u 0.60 280u 0.60 280.5u 0.80 340u 0.80
+                      340.5u 0.52 420u 0.52)
rc1b   srcb  vc1b  100
vhys   hsrc  0     pwl(0 0 340u 0 340.02u 0.52)
rhys   hsrc  hyst  100k
xrefb  vc1b  0 th0 th1 th2 hyst vrefb vsenseb ibiasb ib1b readyb   guro_ref
vib1   ib1b  ib1d  0
xib1   ib1d  ib1d  0     0     sky130_fd_pr__nfet_01v8_lvt  w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.save v(phase) i(vc1) i(vcomp) i(vib1) @m.xrefb.xma.msky130_fd_pr__nfet_01v8_lvt[id]

.control
set num_threads=1
tran 100n 420u uic

* Phase 1 at 0.60 V
let ic1 = -i(vc1)
let icomp = i(vcomp)
meas tran ic1_avg   avg ic1   from=200u to=220u
meas tran icomp_avg avg icomp from=200u to=220u
meas tran phase_end find v(phase) at=220u
let ic1_na = ic1_avg * 1e9
let icomp_na = icomp_avg * 1e9
echo "ic1_na = $&ic1_na"
echo "icomp_na = $&icomp_na"
echo "phase_v = $&phase_end"

* core branch current at the end of each hold
let icore = @m.xrefb.xma.msky130_fd_pr__nfet_01v8_lvt[id]
meas tran i045 avg icore from=150u to=160u
meas tran i052 avg icore from=210u to=220u
meas tran i060 avg icore from=270u to=280u
meas tran i080 avg icore from=330u to=340u
let core_045_na = i045 * 1e9
let core_052_na = i052 * 1e9
let core_060_na = i060 * 1e9
let core_080_na = i080 * 1e9
echo "core_045_na = $&core_045_na"
echo "core_052_na = $&core_052_na"
echo "core_060_na = $&core_060_na"
echo "core_080_na = $&core_080_na"

* largest departure from the value at 0.60 V, in percent
let dev045 = abs(i045 / i060 - 1)
let dev052 = abs(i052 / i060 - 1)
let dev080 = abs(i080 / i060 - 1)
let worst = dev045
if dev052 > worst
  let worst = dev052
end
if dev080 > worst
  let worst = dev080
end
let core_spread_pct = 100 * worst
echo "core_spread_pct = $&core_spread_pct"

* ib1 in Phase 2 at 0.52 V, and what leaks in Phase 1
meas tran ib1_p1 avg i(vib1) from=270u to=280u
meas tran ib1_p2 avg i(vib1) from=400u to=420u
let ib1_phase1_na = ib1_p1 * 1e9
let ib1_phase2_na = ib1_p2 * 1e9
echo "ib1_phase1_na = $&ib1_phase1_na"
echo "ib1_phase2_na = $&ib1_phase2_na"
.endc
.end
