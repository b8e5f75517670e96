* switch - bt_integrator reset paths in both ranges, and the capacitance the high range adds in the low range
* Part 1, Ron and drop over a common mode of 0.85..1.1 V. The OTA is powered down (PD high, no bias
* current), so only the switches carry the forced current, which returns through VSS.
*   XA: RNG low, RST high, HOLD low: S1, S2 closed, S3 open; 1 uA forced IIN -> m -> VINT (held at VX).
*   XB: RNG low, RST high, HOLD high: S1, S2, S3 closed; VINT is left to the block (no DC path but the
*       switches), so the 1 uA flows IIN -> m -> VREF (held at VX).
*   XC: as XA with RNG high (S1H, S2H beside S1, S2; SR joins C2 to VINT), 10 uA (the high range's top).
*   XD: as XB with RNG high (S1H, S3H beside S1, S3), 10 uA.
* Part 2, capacitance at IIN and at VINT with RNG low (architecture "Ranges": the high-range parts add
* at most 50 fF to each), measured as in INTEG: PD low, IB from an ideal 250 nA sink, RST low, HOLD
* low (S3 holds m at VREF), VREF an ideal 1.0 V, VINT and VO joined as bt_core joins them. IIN and
* VINT are the two sides of Cf, so each is measured with the other AC-grounded (Cf counts in both):
*   XQIn: IIN driven by a DC source at the level (0.5, 0.75, 1.0 V) with AC 1 V, VINT held at 0.75 V;
*   XQVn: VINT (and VO) driven at the level with AC 1 V, IIN held at VREF (the virtual ground).
* The OTA is open loop there: with IIN off VREF (0.5, 0.75 V) its pair is off balance and VO's source
* takes its output current. C = Im(Y)/(2 pi f) at 100 kHz, Y the AC current the source delivers;
* the figure stands only where 1 MHz gives the same C within 0.5%, i.e. the node is a capacitance.
* The share of the high-range parts is C minus the same deck's C on the landed low-range cell (commit
* 1539c8b, the cell before the high range; table below), at the corner the deck runs at. The deck
* picks that corner's row by what it measures itself: v(vdd), a lone MIM's C (cap corner), an nfet's
* current at fixed bias (process) and a resistor with tc1 (temperature); and the schematic or the
* extracted row by Cf as the cell shows it (copy XQF). It prints the row it used ("baseline: ...");
* where no row matches (a crossing corner, say) it prints no hi_parts_load_ff.
* Figures: ron_lo_kohm (worst of S1+S2 and S1+S3 at 1 uA), drop_lo_mv, ron_hi_kohm (S1+S2 with RNG
*   high at 10 uA), ron_hi_s3_kohm (S1+S3 with RNG high), drop_hi_mv (S1+S2 at 10 uA), drop_hi_s3_mv,
*   drop_mv (worst of drop_lo_mv and drop_hi_mv: both bounded by 20 mV), ron_kohm (the low range's,
*   ron_lo_kohm, as the row switch_ron reads it: the ranges' Ron bounds differ, 20, 2 and 5 kOhm, so
*   no one worst Ron is printed), c_iin_ff_0p50, _0p75, _1p00, c_vint_ff_0p50, _0p75, _1p00,
*   hi_parts_load_ff (largest C - baseline over levels and both nodes), cap_ratio (below).
* Part 3, the range's capacitor ratio: copy XQF (OTA powered down, IIN driven with AC 1 V at 1.0 V, the
*   AC current out at VINT, held at 0.75 V) gives Cf as the cell shows it, copy XQH the same with RNG
*   high, Cf + Cf2 through SR; cap_ratio = C(XQH) / C(XQF), nominally 10 (nine MIM units drawn like
*   Cf), the capacitors and SR alone, without the OTA or the comparator, at 100 kHz. It stands only
*   where the current through SR is a capacitor's: Re/Im of it within 0.05 (omega Ron (Cf + Cf2)
*   below 0.05, so that Ron takes less than 0.25% off C).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/bt_integrator.spice
.param vdd=1.8 vref=1.0 vthr=0.5
.param itest=1u itesth=10u

VDD  vdd 0 {vdd}
VX   vx  0 {vref}
VH   hi  0 {vdd}
VL   lo  0 0

* ---------------------------------------------------------------- part 1: Ron and drop
* IB is left to the block (no bias current): PD pulls it to VDD inside.
* S1 + S2: m to VINT, low range
XA  vdd 0 vx  iina vx  vx  hi lo lo hi iba ovra bt_integrator
IFA 0 iina {itest}
* S1 + S3: m to VREF, low range
XB  vdd 0 vx  iinb vintb vintb hi hi lo hi ibb ovrb bt_integrator
IFB 0 iinb {itest}
* S1 + S2 with S1H, S2H: high range
XC  vdd 0 vx  iinc vx  vx  hi lo hi hi ibc ovrc bt_integrator
IFC 0 iinc {itesth}
* S1 + S3 with S1H, S3H: high range
XD  vdd 0 vx  iind vintd vintd hi hi hi hi ibd ovrd bt_integrator
IFD 0 iind {itesth}

* ---------------------------------------------------------------- part 2: C(IIN), C(VINT), RNG low
VRC  vrc 0 {vref}
VQ   vq  0 0.75
* IIN at 0.5, 0.75, 1.0 V; VINT held at 0.75 V
XQI1 vdd 0 vrc qi1 vq vq lo lo lo lo qbi1 qoi1 bt_integrator
VQI1 qi1 0 DC 0.5 AC 1
IQI1 qbi1 0 250n
XQI2 vdd 0 vrc qi2 vq vq lo lo lo lo qbi2 qoi2 bt_integrator
VQI2 qi2 0 DC 0.75 AC 1
IQI2 qbi2 0 250n
XQI3 vdd 0 vrc qi3 vq vq lo lo lo lo qbi3 qoi3 bt_integrator
VQI3 qi3 0 DC 1.0 AC 1
IQI3 qbi3 0 250n
* VINT (joined to VO) at 0.5, 0.75, 1.0 V; IIN held at VREF
XQV1 vdd 0 vrc vrc qv1 qv1 lo lo lo lo qbv1 qov1 bt_integrator
VQV1 qv1 0 DC 0.5 AC 1
IQV1 qbv1 0 250n
XQV2 vdd 0 vrc vrc qv2 qv2 lo lo lo lo qbv2 qov2 bt_integrator
VQV2 qv2 0 DC 0.75 AC 1
IQV2 qbv2 0 250n
XQV3 vdd 0 vrc vrc qv3 qv3 lo lo lo lo qbv3 qov3 bt_integrator
VQV3 qv3 0 DC 1.0 AC 1
IQV3 qbv3 0 250n
* Cf as the cell shows it (OTA powered down, IIN driven, the AC current out at VINT): the schematic
* gives the lone MIM's C, an extracted cell Magic's 43.9 fF between the plates and its wiring more.
XQF  vdd 0 vrc qf qfv qfv lo lo lo hi qbf qof bt_integrator
VQF  qfv 0 0.75
VQFI qf 0 DC 1.0 AC 1
* the same with RNG high: Cf + Cf2 through SR (C2 to VINT); cap_ratio = its C / XQF's, nominally 10
XQH  vdd 0 vrc qh qhv qhv lo lo hi hi qbh qoh bt_integrator
VQH  qhv 0 0.75
VQHI qh 0 DC 1.0 AC 1
* Corner fingerprint, for picking the baseline: a lone MIM of Cf's size (the cap corner), an nfet at
* fixed bias (the process), a 1 kOhm resistor with tc1 = 1%/K (the temperature); vdd is v(vdd).
XFC  fc 0 sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
VFC  fc 0 DC 0 AC 1
XFN  fnd fng 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1
VFND fnd 0 0.9
VFNG fng 0 0.6
RFT  ft 0 1k tc1=0.01
VFT  ft 0 1

.control
set num_threads=1
let ok = 1
* ---- part 1
save v(vx) v(iina) v(iinb) v(iinc) v(iind) v(vdd) i(vfnd) i(vft) i(vfc)
save i(vqi1) i(vqi2) i(vqi3) i(vqv1) i(vqv2) i(vqv3) i(vqf) i(vqh)
dc VX 0.85 1.1 0.05
let da = v(iina) - v(vx)
let db = v(iinb) - v(vx)
let dc2 = v(iinc) - v(vx)
let dd = v(iind) - v(vx)
print v(vx) da db dc2 dd
* every drop must be positive (current flows from IIN into the held node)
if (vecmin(da) gt 0) & (vecmin(db) gt 0)
  let dlo = vecmax(da)
  if vecmax(db) gt dlo
    let dlo = vecmax(db)
  end
  let ron_lo_kohm = dlo / 1e-6 / 1e3
  let drop_lo_mv = dlo * 1e3
  echo "ron_lo_kohm = $&ron_lo_kohm"
  echo "drop_lo_mv = $&drop_lo_mv"
else
  echo "switch: a low-range drop is not positive: no low-range figure"
  let ok = 0
end
if (vecmin(dc2) gt 0) & (vecmin(dd) gt 0)
  let ron_hi_kohm = vecmax(dc2) / 10e-6 / 1e3
  let ron_hi_s3_kohm = vecmax(dd) / 10e-6 / 1e3
  let drop_hi_mv = vecmax(dc2) * 1e3
  let drop_hi_s3_mv = vecmax(dd) * 1e3
  echo "ron_hi_kohm = $&ron_hi_kohm"
  echo "ron_hi_s3_kohm = $&ron_hi_s3_kohm"
  echo "drop_hi_mv = $&drop_hi_mv"
  echo "drop_hi_s3_mv = $&drop_hi_s3_mv"
else
  echo "switch: a high-range drop is not positive: no high-range figure"
  let ok = 0
end
if ok = 1
  let drop_mv = drop_lo_mv
  if drop_hi_mv gt drop_mv
    let drop_mv = drop_hi_mv
  end
  let ron_kohm = ron_lo_kohm
  echo "drop_mv = $&drop_mv"
  echo "ron_kohm = $&ron_kohm"
end

* ---- part 2
op
set opp = $curplot
let vsup = v(vdd)
let ifn_ua = -i(vfnd) * 1e6
let rft_ohm = 1 / i(vft) * -1
ac dec 1 100k 1meg
let w = 2 * pi * real(frequency)
let cfp_ff = imag(-i(vfc)) / w * 1e15
let ci1 = imag(-i(vqi1)) / w * 1e15
let ci2 = imag(-i(vqi2)) / w * 1e15
let ci3 = imag(-i(vqi3)) / w * 1e15
let cv1 = imag(-i(vqv1)) / w * 1e15
let cv2 = imag(-i(vqv2)) / w * 1e15
let cv3 = imag(-i(vqv3)) / w * 1e15
let cxf = imag(i(vqf)) / w * 1e15
let cfp = cfp_ff[0]
let dcf = cxf[0] - cfp
let cxh = imag(i(vqh)) / w * 1e15
let cap_ratio = cxh[0] / cxf[0]
let cxh_pf = cxh[0] / 1e3
echo "Cf + Cf2 as the cell shows it (RNG high): $&cxh_pf pF"
let qh_loss = real(i(vqh)) / imag(i(vqh))
if abs(qh_loss[0]) gt 0.05
  echo "switch: Cf + Cf2 through SR is lossy at 100 kHz (Re/Im of its current above 0.05): no cap_ratio"
else
  echo "cap_ratio = $&cap_ratio"
end
echo "Cf as the cell shows it, less the lone MIM: $&dcf fF"
let vsup = {$opp}.vsup
let ifn_ua = {$opp}.ifn_ua
let rft_ohm = {$opp}.rft_ohm
echo "fingerprint: vdd $&vsup V, lone MIM $&cfp fF, nfet $&ifn_ua uA, 1k with tc1 1%/K $&rft_ohm Ohm"
let cok = 1
foreach nm ci1 ci2 ci3 cv1 cv2 cv3
  let c0 = {$nm}[0]
  let c1 = {$nm}[1]
  if abs(c1 / c0 - 1) gt 0.005
    echo "switch: $nm is $&c0 fF at 100 kHz but $&c1 fF at 1 MHz: not a capacitance, no figure"
    let cok = 0
  end
end
if cok = 1
  let c_iin_ff_0p50 = ci1[0]
  let c_iin_ff_0p75 = ci2[0]
  let c_iin_ff_1p00 = ci3[0]
  let c_vint_ff_0p50 = cv1[0]
  let c_vint_ff_0p75 = cv2[0]
  let c_vint_ff_1p00 = cv3[0]
  echo "c_iin_ff_0p50 = $&c_iin_ff_0p50"
  echo "c_iin_ff_0p75 = $&c_iin_ff_0p75"
  echo "c_iin_ff_1p00 = $&c_iin_ff_1p00"
  echo "c_vint_ff_0p50 = $&c_vint_ff_0p50"
  echo "c_vint_ff_0p75 = $&c_vint_ff_0p75"
  echo "c_vint_ff_1p00 = $&c_vint_ff_1p00"
end

* ---- baseline: the landed low-range cell (commit 1539c8b), part 2 of this deck with that cell's ten
* ports (no RNG, no OVR), `signoff sim` with a scratch copy of that commit's configuration naming it
* as a bench, --corner tt,ss_cold,ff_hot, 2026-12-23 (15:16 UTC); schematic with --schematic,
* extracted (`make layout` in that checkout, Magic C-only) without. Each row: the corner's
* fingerprint (vdd V, lone MIM fF, nfet uA, tc1 resistor Ohm), then C(IIN) at 0.5, 0.75, 1.0 V and
* C(VINT) at 0.5, 0.75, 1.0 V, in fF.
compose b_tt       values 1.8  999.939 0.33872  1000 1197.32 1147.35 1175.75 1189.69 1238.88 1272.90
compose b_ss_cold  values 1.62 1124.43 0.135008 730  1323.23 1273.29 1296.47 1320.66 1373.14 1394.76
compose b_ff_hot   values 1.98 882.4   0.83667  1430 1067.41 1027.53 1056.84 1064.92 1106.80 1150.52
compose bx_tt      values 1.8  999.939 0.33872  1000 1270.88 1219.84 1250.58 1281.75 1329.81 1363.02
compose bx_ss_cold values 1.62 1124.43 0.135008 730  1396.32 1345.84 1371.34 1412.44 1463.75 1484.64
compose bx_ff_hot  values 1.98 882.4   0.83667  1430 1140.40 1100.00 1131.59 1157.29 1198.05 1241.18
* The corner: every fingerprint within its tolerance (vdd 5 mV, MIM 0.5%, nfet 3%, resistor 0.5%,
* i.e. 0.5 K). Schematic or extracted: Cf as the cell shows it less the lone MIM, 0 fF on the
* schematic and 45.0-45.1 fF extracted (the runs above); under 10 fF schematic, over 30 fF extracted.
let found = 0
let bsel = vector(10)
if dcf lt 10
  set bkind = b
  set bword = schematic
else
  set bkind = bx
  set bword = extracted
end
foreach cn tt ss_cold ff_hot
  let b = {$bkind}_{$cn}
  if (abs(b[0] - vsup) lt 5m) & (abs(b[1]/cfp - 1) lt 5m) & (abs(b[2]/ifn_ua - 1) lt 0.03) & (abs(b[3]/rft_ohm - 1) lt 5m)
    let found = found + 1
    let bsel = b
    set bname = $cn
  end
end
if (dcf gt 10) & (dcf lt 30)
  echo "switch: Cf as the cell shows it is $&dcf fF above the lone MIM, neither schematic nor extracted as the baseline was: no baseline"
  let found = 0
end
if (found = 1) & (cok = 1)
  echo "baseline: landed cell, $bword, corner $bname"
  let dl = vector(6)
  let dl[0] = c_iin_ff_0p50 - bsel[4]
  let dl[1] = c_iin_ff_0p75 - bsel[5]
  let dl[2] = c_iin_ff_1p00 - bsel[6]
  let dl[3] = c_vint_ff_0p50 - bsel[7]
  let dl[4] = c_vint_ff_0p75 - bsel[8]
  let dl[5] = c_vint_ff_1p00 - bsel[9]
  let d0 = dl[0]
  let d1 = dl[1]
  let d2 = dl[2]
  let d3 = dl[3]
  let d4 = dl[4]
  let d5 = dl[5]
  echo "added to C(IIN) at 0.5, 0.75, 1.0 V: $&d0 $&d1 $&d2 fF; to C(VINT): $&d3 $&d4 $&d5 fF"
  let hi_parts_load_ff = vecmax(dl)
  echo "hi_parts_load_ff = $&hi_parts_load_ff"
else
  if found = 0
    echo "switch: no baseline matches this corner (vdd $&vsup V, MIM $&cfp fF, nfet $&ifn_ua uA, $&rft_ohm Ohm): no hi_parts_load_ff"
  else
    echo "switch: no hi_parts_load_ff (a capacitance above is not a capacitance, or two baselines match)"
  end
end
.endc
.end
