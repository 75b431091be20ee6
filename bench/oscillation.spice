GURO oscillation without RF, VC1 at 0.52 V
*-------------------------------------------------------------------------------
* oscillation.spice   Phase-2 start-up from a 10 mV kick
*-------------------------------------------------------------------------------
.include ../bench/core.spice
.include ../bench/antenna.spice
.param prf_dbm=-15 frf=2.44e9 rf_on=0 kick=0.65m ctank_standin=0.43p ib1_standin=100n

*---- fixture ------------------------------------------------------------------
xant   rfp rfn 0                                           antenna
xdut   rfp rfn vrect vc1 vaux 0 t0 t1 t2 t3 th0 th1 th2 phase  guro_core
vc1    vc1s 0   0.52
rc1    vc1s vc1 1
vrect  vrects 0 1.2
rrect  vrects vrect 1
vphase phases 0 0.52
rphase phases phase 100k
* trim pins at code 8 for the tank, default threshold code
vt0    t0s 0 0
vt1    t1s 0 0
vt2    t2s 0 0
vt3    t3s 0 1.2
rt0    t0s t0 1k
rt1    t1s t1 1k
rt2    t2s t2 1k
rt3    t3s t3 1k
vth0   th0s 0 0
vth1   th1s 0 0
vth2   th2s 0 1.2
rth0   th0s th0 1k
rth1   th1s th1 1k
rth2   th2s th2 1k
rvaux  vaux 0 10meg

.save v(rfp) v(rfn) i(vc1)
.control
set num_threads=1
tran 10p 200n 0 10p
let vd = v(rfp) - v(rfn)
meas tran vpos max vd from=190n to=200n
meas tran vneg min vd from=190n to=200n
let vpk = max(vpos, -vneg)
echo "vdiff_pk_v = $&vpk"
meas tran ipair avg i(vc1) from=0 to=0.9n
let ipair_ua = -ipair * 1e6
echo "pair_idle_ua = $&ipair_ua"
meas tran iosc avg i(vc1) from=180n to=200n
let iosc_ua = -iosc * 1e6
echo "pair_running_ua = $&iosc_ua"
wrdata oscillation.txt vd
.endc
.end
