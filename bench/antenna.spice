*-------------------------------------------------------------------------------
* antenna.spice   loop antenna model, 8 nH, Q of 120, with pads
*-------------------------------------------------------------------------------
* Bench equipment, not part of the IP. The loop is a series 8 nH and 1.02 Ohm
* (Q of 120 at 2.44 GHz), split evenly about its source. A sine of peak
* sqrt(8 R Pav) delivers Pav into a conjugate match (-15 dBm is 16.1 mV).
* Globals read here, each with a default in the deck:
*   prf_dbm   available power (dBm)      frf     carrier (Hz)
*   rf_on     1 with carrier, 0 without  kick    pulse on the source at 1 ns (V)

.subckt antenna rfp rfn vss

*---- loop ---------------------------------------------------------------------
rp    rfp   lp     0.51
lp    lp    srcp   4n
ln    srcn  ln1    4n
rn    ln1   rfn    0.51

*---- source -------------------------------------------------------------------
* The carrier rises linearly over its first 20 ns.
brf   srcp  mid    v = {rf_on * sqrt(8 * 1.02 * 1e-3 * pow(10, prf_dbm / 10))} * min(time / 20n, 1) * sin(2 * pi * {frf} * time)
vkick mid   srcn   dc 0 ac 1 pulse(0 {kick} 1n 50p 50p 1n 1)

*---- pads ---------------------------------------------------------------------
* 15 fF of pad estimate on each RF pin
cpadp rfp   vss    15f
cpadn rfn   vss    15f

.ends
