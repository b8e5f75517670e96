* integ - bt_integrator block bench: ramp slope, offset, supply, reset settling, power-down, leakage
* Each instance has its own supply source. Bias: an ideal 250 nA sink on IB (0 while PD is high).
* Low range throughout: RNG tied low (lo) on every instance; OVR left to its own node (ovra, ...).
* Sense mirror: a current source from VSS into IIN, 2 pF and 1 GOhm from IIN to VREF; the input
* current returns through VSS, never VDD. CL = 50 fF on VINT stands for the comparator input.
* Times (instance XA, 1 uA):  0-1 us RESET (rst=1 hold=0); 1 us INTEG (rst falls, t = 0 of the ramp);
*   1.7 us RESET again (settling of VINT and IIN is judged against the end of that reset at 2.7 us);
*   2.7 us SLEEP (pd=1 rst=1 hold=1, IB = 0); supply read 3.7-4.0 us.
* Instance XB (100 nA): RESET 0-1 us, INTEG from 1 us to the end (6 us).
* Instance XS (1 uA): stability: INTEG from 1 us, input steps 1 uA -> 0.5 uA at 1.2 us; the IIN
*   response (undershoot beyond its new level, as a share of the step) shows the loop's damping.
* Instance XL (leakage, after the transient): RST low, HOLD low (S3 holds m at VREF), OTA powered
*   down, IIN held by VL at VREF + 20 mV (OTA offset + I/Gm), VINT swept 0.4..1.0 V by VW: ileak_pa
*   is the worst current in VL (S1 and everything else on IIN).
* XCR: a lone MIM of the same size, driven at 1 V/us, measures Cf at this corner (cf_pf).
* Figures: cf_pf, slope_err_pct (worst of 1 uA and 100 nA, 0.9 V -> 0.6 V against I/Cf),
*   vos_mv (IIN - VREF at 1 uA while integrating), ivdd_ua (XA, integrating 1 uA),
*   slope_err_1u_late_pct (1 uA, 0.7 V -> 0.5 V, after the loop has settled from the switch opening),
*   t_cross05_1u_ns (1 uA: VINT at 0.5 V, from the RST edge), vstart_v (VINT at the end of reset),
*   vreset_diff_mv (end of the second reset against the first), t_settle_ns (last exit from +-0.5 mV of the reset level after RST rises), ivdd_pd_na, ring_pct,
*   ileak_pa.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/bt_integrator.spice
.param vdd=1.8 vref=1.0 vthr=0.5

VREF vref 0 {vref}
VH   hi   0 {vdd}
VL0  lo   0 0

* ---- XA: 1 uA, reset / integrate / reset / sleep
VDDA vdda 0 {vdd}
XA   vdda 0 vref iina vinta vinta rsta pda lo pda iba ovra bt_integrator
IBA  iba 0 PWL(0 250n 2.7u 250n 2.701u 0)
IINA 0 iina 1u
CINA iina vref 2p
RINA iina vref 1G
CLA  vinta 0 50f
VRA  rsta 0 PWL(0 {vdd} 1u {vdd} 1.001u 0 1.7u 0 1.701u {vdd})
VPA  pda  0 PWL(0 0 2.7u 0 2.701u {vdd})        ; HOLD rises with PD (SLEEP)

* ---- XB: 100 nA
VDDB vddb 0 {vdd}
XB   vddb 0 vref iinb vintb vintb rstb lo lo lo ibb ovrb bt_integrator
IBB  ibb 0 250n
IINB 0 iinb 100n
CINB iinb vref 2p
RINB iinb vref 1G
CLB  vintb 0 50f
VRB  rstb 0 PWL(0 {vdd} 1u {vdd} 1.001u 0)

* ---- XS: 1 uA with a step to 0.5 uA at 1.2 us
VDDS vdds 0 {vdd}
XS   vdds 0 vref iins vints vints rsts lo lo lo ibs ovrs bt_integrator
IBS  ibs 0 250n
IINS 0 iins PWL(0 1u 1.2u 1u 1.201u 0.5u)
CINS iins vref 2p
RINS iins vref 1G
CLS  vints 0 50f
VRS  rsts 0 PWL(0 {vdd} 1u {vdd} 1.001u 0)

* ---- XCR: Cf at this corner
XCR  cr 0 sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
VCR  cr 0 PWL(0 0 10u 10)

* ---- XL: leakage into IIN, switch open, OTA powered down
VDDL vddl 0 {vdd}
XL   vddl 0 vref iinl vintl vintl lo lo lo hi ibl ovrl bt_integrator
IBL  ibl 0 0
VLK  iinl 0 {vref + 0.02}
VW   vintl 0 0.7

.options method=gear reltol=1e-4
.control
save v(iina) v(vinta) v(iinb) v(vintb) v(iins) v(vints) v(vref) i(vdda) i(vcr)
tran 1n 6u 0 2n
let ok = 1
* Cf at this corner: the lone MIM carries C * 1 V/us
meas tran icr avg i(vcr) from=1u to=5u
let cf_pf = -icr / 1e6 * 1e12
* slopes from 0.9 V to 0.6 V
* (td skips the switch-opening transient of the first 20 ns)
meas tran ta9 when v(vinta)=0.9 fall=1 td=1.02u
meas tran ta6 when v(vinta)=0.6 fall=1 td=1.02u
meas tran ta7 when v(vinta)=0.7 fall=1 td=1.02u
meas tran ta5 when v(vinta)=0.5 fall=1 td=1.02u
meas tran tb9 when v(vintb)=0.9 fall=1 td=1.02u
meas tran tb6 when v(vintb)=0.6 fall=1 td=1.02u
if ta9 > 1u and ta6 > ta9 and ta7 > 1u and ta5 > ta7 and tb9 > 1u and tb6 > tb9
  let sa = 0.3 / (ta6 - ta9)
  let sb = 0.3 / (tb6 - tb9)
  let sl = 0.2 / (ta5 - ta7)
  let ea = 100 * (sa / (1e-6 / (cf_pf * 1e-12)) - 1)
  let eb = 100 * (sb / (1e-7 / (cf_pf * 1e-12)) - 1)
  let el = 100 * (sl / (1e-6 / (cf_pf * 1e-12)) - 1)
  let t05_ns = (ta5 - 1u) * 1e9
  let slope_err_pct = abs(ea)
  if abs(eb) > abs(ea)
    let slope_err_pct = abs(eb)
  end
else
  let ok = 0
end
* offset while integrating at 1 uA (VINT 0.9 -> 0.6)
meas tran viin avg v(iina) from=1.15u to=1.45u
let vos_mv = (viin - 1.0) * 1e3
* IIN - VREF at the end of the first reset (start level of the ramp)
meas tran vst avg v(vinta) from=0.95u to=1u
* supply while integrating 1 uA
meas tran ia avg i(vdda) from=1.15u to=1.45u
let ivdd_ua = -ia * 1e6
* settling after RST rises at 1.7 us, against the level reached at 2.65-2.7 us
meas tran vfin avg v(vinta) from=2.65u to=2.7u
meas tran ifin avg v(iina) from=2.65u to=2.7u
let tw = time
let win = (tw gt 1.7u) * (tw lt 2.7u)
let outv = abs(v(vinta) - vfin) gt 0.5m
let outi = abs(v(iina) - ifin) gt 0.5m
let t_settle_ns = (vecmax(outv * win * tw) - 1.7u) * 1e9
let ts_i = (vecmax(outi * win * tw) - 1.7u) * 1e9
if ts_i > t_settle_ns
  let t_settle_ns = ts_i
end
let vreset_diff_mv = (vfin - vst) * 1e3
* power-down supply, after settling
meas tran ipd avg i(vdda) from=3.7u to=4u
let ivdd_pd_na = -ipd * 1e9
* damping: IIN after the input steps 1 uA -> 0.5 uA at 1.2 us (new level read at 1.9-2.0 us)
meas tran vs0 avg v(iins) from=1.1u to=1.2u
meas tran vs1 avg v(iins) from=1.9u to=2u
meas tran vsmin min v(iins) from=1.2u to=1.9u
let ring_pct = 100 * (vs1 - vsmin) / (vs0 - vs1)
if ok > 0
  echo "cf_pf = $&cf_pf"
  echo "slope_err_pct = $&slope_err_pct"
  echo "slope_err_1u_pct = $&ea"
  echo "slope_err_100n_pct = $&eb"
  echo "slope_err_1u_late_pct = $&el"
  echo "t_cross05_1u_ns = $&t05_ns"
  echo "vos_mv = $&vos_mv"
  echo "vstart_v = $&vst"
  echo "vreset_diff_mv = $&vreset_diff_mv"
  echo "ivdd_ua = $&ivdd_ua"
  echo "t_settle_ns = $&t_settle_ns"
  echo "ivdd_pd_na = $&ivdd_pd_na"
  echo "ring_pct = $&ring_pct"
end
* leakage into IIN, VINT 0.4 .. 1.0 V
save i(vlk)
dc VW 0.4 1.0 0.02
let il = abs(i(vlk))
let ileak_pa = vecmax(il) * 1e12
echo "ileak_pa = $&ileak_pa"
.endc
.end
