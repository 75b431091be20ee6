start-up of the reference and first close, VC1 from 0 V
*-------------------------------------------------------------------------------
* startup.spice   reference start-up and first Phase-2 decision
*-------------------------------------------------------------------------------
.include ../netlist/guro.spice
.include ../bench/antenna.spice
.param prf_dbm=-15 frf=2.44e9 rf_on=0 kick=0

*---- circuit ------------------------------------------------------------------
xguro  rfp rfn vrect vc1 vaux 0 t0 t1 t2 t3 th0 th1 th2   guro
xant   rfp rfn 0                                         antenna

*---- C1 charge and C2 ---------------------------------------------------------
* 1 uA into the 200 pF of C1 is 5 mV/us
ichg   0     vc1   dc 1u
xc2    vrect 0     sky130_fd_pr__cap_mim_m3_1  w=30 l=30 m=550
xrl    vrect 0     0  sky130_fd_pr__res_xhigh_po  w=0.35 l=244

*---- trim pins ----------------------------------------------------------------
* tuning code 0, threshold code 4 (the default)
vt0    b0    0     0
rt0    b0    t0    1k
vt1    b1    0     0
rt1    b1    t1    1k
vt2    b2    0     0
rt2    b2    t2    1k
vt3    b3    0     0
rt3    b3    t3    1k
vth0   a0    0     0
rth0   a0    th0   1k
vth1   a1    0     0
rth1   a1    th1   1k
vth2   a2    0     1.2
rth2   a2    th2   1k

.save v(vc1) v(xguro.phase) v(xguro.ready) @m.xguro.xref.xma.msky130_fd_pr__nfet_01v8_lvt[id]

.control
set num_threads=1

* reference current: the NMOS diode branch of the core
tran 100n 116u uic
let iref = @m.xguro.xref.xma.msky130_fd_pr__nfet_01v8_lvt[id]
meas tran iref_final avg iref from=110u to=116u
let settle = abs(iref / iref_final - 1) - 0.05
let iref_na = iref_final * 1e9
echo "iref_na = $&iref_na"
* a core that has not started by the end settles on nothing
if iref_final > 0.5n
  meas tran t_ok when settle=0 cross=last
  meas tran vc1_ref_ok_v find v(vc1) at=t_ok
  echo "vc1_ref_ok_v = $&vc1_ref_ok_v"
else
  echo "reference not running at the end of the ramp"
end

* First close: phase's first rise above half of VC1, counted from VC1 of
* 0.3 V on. Below that the phase and the S1 gate drive sit within a few
* thermal voltages of VSS, every node is a ratio of leakages and no switch
* can close; a phase already above half of VC1 at 0.3 V counts as a close
* at 0.3 V.
* At ff_hot the whole circuit holds VC1 below 0.3 V on 1 uA, so t_arm may
* find nothing.
tran 100n 200u uic
let half = v(xguro.phase) - 0.5 * v(vc1)
let t_arm = -1
let half_arm = 0
let vc1_first_close_v = -1
meas tran t_arm when v(vc1)=0.3 rise=1
if t_arm < 0
  echo "VC1 never reaches 0.3 V on 1 uA"
else
meas tran half_arm find half at=t_arm
if half_arm > 0
  let vc1_first_close_v = 0.3
else
  let vc1_close = -1
  meas tran t_close when half=0 rise=1 td=$&t_arm
  meas tran vc1_close find v(vc1) at=t_close
  let vc1_first_close_v = vc1_close
end
end
if vc1_first_close_v > 0
  echo "vc1_first_close_v = $&vc1_first_close_v"
else
  echo "no first close within the run"
end

* The control draws 60 to 80 nA below VH, so C1 rises on the rest of the
* 0.1 uA and takes a few ms to reach VH.
alter ichg dc=0.1u
tran 1u 4000u uic
let half = v(xguro.phase) - 0.5 * v(vc1)
let t_arm_slow = -1
let half_arm_slow = 0
meas tran t_arm_slow when v(vc1)=0.3 rise=1
if t_arm_slow > 0
  meas tran half_arm_slow find half at=t_arm_slow
end
let vc1_first_close_slow_v = -1
if t_arm_slow < 0
  echo "VC1 never reaches 0.3 V on 0.1 uA"
else
if half_arm_slow > 0
  let vc1_first_close_slow_v = 0.3
else
  let vc1_close_slow = -1
  meas tran t_close_slow when half=0 rise=1 td=$&t_arm_slow
  meas tran vc1_close_slow find v(vc1) at=t_close_slow
  let vc1_first_close_slow_v = vc1_close_slow
end
end
if vc1_first_close_slow_v > 0
  echo "vc1_first_close_slow_v = $&vc1_first_close_slow_v"
else
  echo "no first close on 0.1 uA within the run"
end
.endc
.end
