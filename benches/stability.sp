stability: integrator OTA loop gain and phase margin, reset and integrating loops in both ranges (design review L8, R8, R13)
* bt_integrator's two loops close through the join of VO (the OTA output) and VINT, which bt_core
* makes; here that join is a probe, so the loop is broken on the signed-off cell, by its ports only.
* Probe (Middlebrook's double injection, combined by Tian's formula): VP in series, + on VINT (the
* loaded side: Cf, S2/D2, comparator, wires), - on VO (the OTA); IP injects into VINT.
*   run 1: VP ac 1, IP ac 0  ->  vx1 = v(vint), ip1 = i(VP)
*   run 2: VP ac 0, IP ac 1  ->  vx2 = v(vint), ip2 = i(VP)
*   D = 2 (ip1 vx2 - vx1 ip2) + vx1 + ip2,  T = D / (1 - D)   (Tian et al., 2001)
* T is positive at low frequency for negative feedback; PM = 180 + arg T at each unity crossing.
* Middlebrook's combination, 1/(1+T) = 1/(1+Tv) + 1/(1+Ti) with Tv = -v(VO)/v(VINT) (run 1) and
* Ti = ip2/(1 - ip2) (run 2), is computed beside it; the two differ only by reverse transmission
* across the break, and the bench prints the larger PM difference (pm_tian_vs_mb_deg).
* The formula and the probe's orientation were checked on a behavioural two-pole loop with a finite
* driver resistance (phase margin 61.23 deg by hand, 61.23 deg from this probe; scratch deck, not
* committed; stab report).
*
* Six copies, each with its own supply, bias, vref and vthr sources (no coupling between them):
*   A  reset loop, low range (RNG = 0, 1 uA): RST = 1, HOLD = 0 (S1, S2 closed, S3 open), beta = 1
*      through Ron(S1 + S2).
*   B  integrating loop, low range, at vint = 0.5 V: RST = 0, HOLD = 0 (S1, S2 open, S3 holds m at VREF).
*   C  integrating loop, low range, at vint = 1.0 V.
*   D, E, F  the same three in the high range: RNG = 1 (Cf + Cf2 through SR, the high-range reset
*      sections beside S1-S3, the high-range OTA units on), 10 uA, the top of that range.
* In B, C, E and F the operating point comes from LB (1 TH) with VB in series across Cf, IIN to VINT,
* outside the cell: at DC the loop closes through them, v(vint) = v(iin) - VB; the bench sets VB
* from a first operating point so that vint sits at 0.5 V (B, E) and 1.0 V (C, F) with the input
* current flowing. LB's reactance is 40x Cf's at 1 Hz and 4000x at 10 Hz, where the sweep starts
* (400x and 40000x Cf + Cf2's): the loop there is the feedback capacitor's alone (100 TH and 10 GH
* in place of 1 TH gave the same margins to 4 digits, tt, low range).
* Loads on every copy (as in bt_core and the benches' host side):
*   sense mirror: 1 uA (A-C) or 10 uA (D-F) into IIN (returns through VSS), 2 pF and 1 GOhm from IIN
*     to the host's vref;
*   comparator: bt_comparator, INN on VINT, INP on vthr (0.5 V through the host's 1 kOhm), PD low,
*     its IB from bt_bias's IB_CMP; its OUT carries bt_core's wire (13 fF), no flop;
*   bias: bt_bias with PD low feeds the integrator's IB (IB_OTA) and the comparator's IB;
*   bt_core's estimated wire capacitance (ip/bt_core.spice, cw_*; copied here since bt_core joins
*     VO to VINT and can't be used): vint 6 + 8 + 3 fF, iin 8 + 4 fF, ib_ota 10 + 5 fF,
*     ib_cmp 12 + 3 fF, vref 10 fF, vthr 10 fF, cmp 3 + 10 fF, ovr 10 fF, rng 10 fF (D-F);
*   vref and vthr through the host's source resistance, rhost = 1 kOhm (benches/bt_drive.spice).
* RST, HOLD, RNG and PD are static here: ideal levels (the switch gates are driven inside the cell).
* Checks before any margin is printed: each bias output carries 100-600 nA, vint of B and C within
* 5 mV of its target (B, C, E, F), |T| > 1 at the sweep's start and < 1 at its end. A loop that fails a check
* prints a line saying so and no pm_deg. Crossings are found by a bounded loop over the sweep's
* points (no .meas, so none can fail and leave an old value).
* Figures, for each loop NM of reset, int05, int10 (low range) and reset_hi, int05_hi, int10_hi
*   (high range): pm_NM_deg, fu_NM_mhz, t0_NM_db (|T| at 10 Hz: in the integrating loops it is
*   beta-limited there, the 1 GOhm giving beta ~ w R C), ncross_NM (unity crossings found), gm_NM_db
*   (gain margin, where the phase passes -180 deg inside the sweep), vint_NM_v, viin_NM_mv; then
*   pm_tian_vs_mb_deg (largest of the six) and pm_deg = the worst of the six margins.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/bt_bias.spice
.include ../ip/bt_integrator.spice
.include ../ip/bt_comparator.spice
.param vdd=1.8 vref=1.0 vthr=0.5
.param rhost=1k

* ================================================================ A: reset loop, low range (1 uA)
VDDA  vdda 0 {vdd}
VRFA  vrefha 0 {vref}
RRFA  vrefha vrefa {rhost}
CRFA  vrefa 0 10f
VTHA  vthrha 0 {vthr}
RTHA  vthrha vthra {rhost}
CTHA  vthra 0 10f
VRSA  rsta 0 {vdd}
XBA   vdda 0 0 iboa ibca bt_bias
VIOA  iboia iboa 0
VICA  ibcia ibca 0
CBOA  iboia 0 15f
CBCA  ibcia 0 15f
XIA   vdda 0 vrefa iina vinta voa rsta 0 0 0 iboia ovra bt_integrator
XCA   vdda 0 vthra vinta cmpa 0 ibcia bt_comparator
CCMA  cmpa 0 13f
COVA  ovra 0 10f
CVIA  vinta 0 17f
CINA  iina 0 12f
IINA  0 iina 1u
CSA   iina vrefha 2p
RSA   iina vrefha 1G
VPA   vinta voa DC 0 AC 1
IPA   0 vinta DC 0 AC 0

* ================================================================ B: integrating loop, low range, vint 0.5 V
VDDB  vddb 0 {vdd}
VRFB  vrefhb 0 {vref}
RRFB  vrefhb vrefb {rhost}
CRFB  vrefb 0 10f
VTHB  vthrhb 0 {vthr}
RTHB  vthrhb vthrb {rhost}
CTHB  vthrb 0 10f
XBB   vddb 0 0 ibob ibcb bt_bias
VIOB  iboib ibob 0
VICB  ibcib ibcb 0
CBOB  iboib 0 15f
CBCB  ibcib 0 15f
XIB   vddb 0 vrefb iinb vintb vob 0 0 0 0 iboib ovrb bt_integrator
XCB   vddb 0 vthrb vintb cmpb 0 ibcib bt_comparator
CCMB  cmpb 0 13f
COVB  ovrb 0 10f
CVIB  vintb 0 17f
CINB  iinb 0 12f
IINB  0 iinb 1u
CSB   iinb vrefhb 2p
RSB   iinb vrefhb 1G
LBB   iinb nlb 1T
VBB   nlb vintb 0.53
VPB   vintb vob DC 0 AC 1
IPB   0 vintb DC 0 AC 0

* ================================================================ C: integrating loop, low range, vint 1.0 V
VDDC  vddc 0 {vdd}
VRFC  vrefhc 0 {vref}
RRFC  vrefhc vrefc {rhost}
CRFC  vrefc 0 10f
VTHC  vthrhc 0 {vthr}
RTHC  vthrhc vthrc {rhost}
CTHC  vthrc 0 10f
XBC   vddc 0 0 iboc ibcc bt_bias
VIOC  iboic iboc 0
VICC  ibcic ibcc 0
CBOC  iboic 0 15f
CBCC  ibcic 0 15f
XIC   vddc 0 vrefc iinc vintc voc 0 0 0 0 iboic ovrc bt_integrator
XCC   vddc 0 vthrc vintc cmpc 0 ibcic bt_comparator
CCMC  cmpc 0 13f
COVC  ovrc 0 10f
CVIC  vintc 0 17f
CINC  iinc 0 12f
IINC  0 iinc 1u
CSC   iinc vrefhc 2p
RSC   iinc vrefhc 1G
LBC   iinc nlc 1T
VBC   nlc vintc 0.03
VPC   vintc voc DC 0 AC 1
IPC   0 vintc DC 0 AC 0

* ================================================================ D: reset loop, high range (RNG = 1, 10 uA)
VDDD  vddd 0 {vdd}
VRFD  vrefhd 0 {vref}
RRFD  vrefhd vrefd {rhost}
CRFD  vrefd 0 10f
VTHD  vthrhd 0 {vthr}
RTHD  vthrhd vthrd {rhost}
CTHD  vthrd 0 10f
VRSD  rstd 0 {vdd}
VRND  rngd 0 {vdd}
XBD   vddd 0 0 ibod ibcd bt_bias
VIOD  iboid ibod 0
VICD  ibcid ibcd 0
CBOD  iboid 0 15f
CBCD  ibcid 0 15f
XID   vddd 0 vrefd iind vintd vod rstd 0 rngd 0 iboid ovrd bt_integrator
XCD   vddd 0 vthrd vintd cmpd 0 ibcid bt_comparator
CCMD  cmpd 0 13f
COVD  ovrd 0 10f
CRND  rngd 0 10f
CVID  vintd 0 17f
CIND  iind 0 12f
IIND  0 iind 10u
CSD   iind vrefhd 2p
RSD   iind vrefhd 1G
VPD   vintd vod DC 0 AC 1
IPD   0 vintd DC 0 AC 0

* ================================================================ E: integrating loop, high range, vint 0.5 V
VDDE  vdde 0 {vdd}
VRFE  vrefhe 0 {vref}
RRFE  vrefhe vrefe {rhost}
CRFE  vrefe 0 10f
VTHE  vthrhe 0 {vthr}
RTHE  vthrhe vthre {rhost}
CTHE  vthre 0 10f
VRNE  rnge 0 {vdd}
XBE   vdde 0 0 iboe ibce bt_bias
VIOE  iboie iboe 0
VICE  ibcie ibce 0
CBOE  iboie 0 15f
CBCE  ibcie 0 15f
XIE   vdde 0 vrefe iine vinte voe 0 0 rnge 0 iboie ovre bt_integrator
XCE   vdde 0 vthre vinte cmpe 0 ibcie bt_comparator
CCME  cmpe 0 13f
COVE  ovre 0 10f
CRNE  rnge 0 10f
CVIE  vinte 0 17f
CINE  iine 0 12f
IINE  0 iine 10u
CSE   iine vrefhe 2p
RSE   iine vrefhe 1G
LBE   iine nle 1T
VBE   nle vinte 0.53
VPE   vinte voe DC 0 AC 1
IPE   0 vinte DC 0 AC 0

* ================================================================ F: integrating loop, high range, vint 1.0 V
VDDF  vddf 0 {vdd}
VRFF  vrefhf 0 {vref}
RRFF  vrefhf vreff {rhost}
CRFF  vreff 0 10f
VTHF  vthrhf 0 {vthr}
RTHF  vthrhf vthrf {rhost}
CTHF  vthrf 0 10f
VRNF  rngf 0 {vdd}
XBF   vddf 0 0 ibof ibcf bt_bias
VIOF  iboif ibof 0
VICF  ibcif ibcf 0
CBOF  iboif 0 15f
CBCF  ibcif 0 15f
XIF   vddf 0 vreff iinf vintf vof 0 0 rngf 0 iboif ovrf bt_integrator
XCF   vddf 0 vthrf vintf cmpf 0 ibcif bt_comparator
CCMF  cmpf 0 13f
COVF  ovrf 0 10f
CRNF  rngf 0 10f
CVIF  vintf 0 17f
CINF  iinf 0 12f
IINF  0 iinf 10u
CSF   iinf vrefhf 2p
RSF   iinf vrefhf 1G
LBF   iinf nlf 1T
VBF   nlf vintf 0.03
VPF   vintf vof DC 0 AC 1
IPF   0 vintf DC 0 AC 0

.control
set num_threads=1
let ok = 1
* ---- operating point, then VB so that vint sits on its target (one correction: the loop holds
* iin at vref + offset + I/Gm whatever vint is, to within the OTA's gain)
op
let vbb = v(iinb) - 0.5
let vbc = v(iinc) - 1.0
let vbe = v(iine) - 0.5
let vbf = v(iinf) - 1.0
alter @vbb[dc] = $&vbb
alter @vbc[dc] = $&vbc
alter @vbe[dc] = $&vbe
alter @vbf[dc] = $&vbf
op
set opp = $curplot
* loop names and their copies' node letters, in the same order
set loops = ( reset int05 int10 reset_hi int05_hi int10_hi )
set cps = ( a b c d e f )
let okb = 1
let k = 1
foreach nm $loops
  set l = $cps[$&k]
  let vv = v(vint{$l})
  let vi = (v(iin{$l}) - v(vref{$l}))*1e3
  let vint_{$nm}_v = vv
  let ibo_na = i(vio{$l})*1e9
  let ibc_na = i(vic{$l})*1e9
  echo "vint_{$nm}_v = $&vv"
  echo "viin_{$nm}_mv = $&vi"
  echo "{$nm}: ib_ota $&ibo_na nA, ib_cmp $&ibc_na nA"
  if (ibo_na lt 100) | (ibo_na gt 600) | (ibc_na lt 100) | (ibc_na gt 600)
    let okb = 0
  end
  let k = k + 1
end
if okb = 0
  echo "stability: a bias output is outside 100-600 nA (start-up state?): no margin printed"
  let ok = 0
end
if (abs(vint_int05_v - 0.5) gt 5m) | (abs(vint_int10_v - 1.0) gt 5m) | (abs(vint_int05_hi_v - 0.5) gt 5m) | (abs(vint_int10_hi_v - 1.0) gt 5m)
  echo "stability: vint of an integrating copy is off its target by more than 5 mV: no margin printed"
  let ok = 0
end

* ---- run 1: voltage injection
save v(vinta) v(voa) i(vpa) v(vintb) v(vob) i(vpb) v(vintc) v(voc) i(vpc)
save v(vintd) v(vod) i(vpd) v(vinte) v(voe) i(vpe) v(vintf) v(vof) i(vpf)
ac dec 40 10 1g
set acv = $curplot
let k = 1
foreach nm $loops
  set l = $cps[$&k]
  let vx1_{$nm} = v(vint{$l})
  let ip1_{$nm} = i(vp{$l})
  let k = k + 1
end
* ---- run 2: current injection
foreach l $cps
  alter @vp{$l}[acmag] = 0
  alter @ip{$l}[acmag] = 1
end
ac dec 40 10 1g
let k = 1
foreach nm $loops
  set l = $cps[$&k]
  let vx2_{$nm} = v(vint{$l})
  let ip2_{$nm} = i(vp{$l})
  let k = k + 1
end
let f = real(frequency)
let lf = log10(f)
let n = length(f)

let pm_deg = 1000
let pm_all = 1
let worst = 0
foreach nm $loops
  let vx1 = {$acv}.vx1_{$nm}
  let ip1 = {$acv}.ip1_{$nm}
  let vx2 = vx2_{$nm}
  let ip2 = ip2_{$nm}
  * Tian
  let dd = 2*(ip1*vx2 - vx1*ip2) + vx1 + ip2
  let tl = dd/(1 - dd)
  * Middlebrook
  let tv = (1 - vx1)/vx1
  let ti = ip2/(1 - ip2)
  let tm = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(tl)
  let tph = 180/pi*cph(tl)
  let tph = tph - 360*floor(tph[0]/360 + 0.5)
  let mdb = db(tm)
  let mph = 180/pi*cph(tm)
  let mph = mph - 360*floor(mph[0]/360 + 0.5)
  let t0 = tdb[0]
  echo "t0_{$nm}_db = $&t0"
  * every unity crossing, either way, by linear interpolation in log f; bounded by the sweep length
  let ncross = 0
  let pmw = 1000
  let fuw = -1
  let pmm = 1000
  let k = 1
  while k < n
    let a0 = tdb[k-1]
    let a1 = tdb[k]
    if ((a0 gt 0) & (a1 le 0)) | ((a0 le 0) & (a1 gt 0))
      let ncross = ncross + 1
      let w = a0/(a0 - a1)
      let fx = 10^(lf[k-1] + w*(lf[k] - lf[k-1]))
      let px = 180 + tph[k-1] + w*(tph[k] - tph[k-1])
      if px lt pmw
        let pmw = px
        let fuw = fx
      end
    end
    let b0 = mdb[k-1]
    let b1 = mdb[k]
    if ((b0 gt 0) & (b1 le 0)) | ((b0 le 0) & (b1 gt 0))
      let w = b0/(b0 - b1)
      let px = 180 + mph[k-1] + w*(mph[k] - mph[k-1])
      if px lt pmm
        let pmm = px
      end
    end
    let k = k + 1
  end
  * gain margin: the largest |T| where the phase has passed -180 deg (none in the sweep: not printed)
  let past = tph le -180
  let gmx = vecmax(past*tdb - (1 - past)*1000)
  let tlast = tdb[n-1]
  echo "ncross_{$nm} = $&ncross"
  if (ok = 1) & (t0 gt 0) & (tlast lt 0) & (ncross ge 1) & (fuw gt 0)
    let fu_mhz = fuw/1e6
    echo "fu_{$nm}_mhz = $&fu_mhz"
    echo "pm_{$nm}_deg = $&pmw"
    let dpm = abs(pmw - pmm)
    if dpm gt worst
      let worst = dpm
    end
    if gmx gt -999
      let gmr = -gmx
      echo "gm_{$nm}_db = $&gmr"
    end
    if pmw lt pm_deg
      let pm_deg = pmw
    end
  else
    if ok = 1
      echo "stability: the $nm loop has no unity-gain crossing inside 10 Hz - 1 GHz (|T| $&t0 dB at 10 Hz, $&tlast dB at 1 GHz): no margin"
    end
    let pm_all = 0
  end
end
if (ok = 1) & (pm_all = 1)
  echo "pm_tian_vs_mb_deg = $&worst"
  echo "pm_deg = $&pm_deg"
else
  echo "stability: pm_deg not printed (a check above failed)"
end
.endc
.end
