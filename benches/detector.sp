detector: bt_integrator's over-range detector, trip current as a multiple of full scale in each range (design review R14, R15)
* The detector senses the OTA's folded node F2 and trips (OVR high) once the output branch is starved.
* One copy of the integrator with its real loads, as in benches/stability.sp: bt_bias feeds IB (and
* the comparator's IB); the comparator (INN on VINT, INP on vthr); the sense mirror, the input current
* into IIN (returning through VSS) with 2 pF and 1 GOhm to the host's vref; vref and vthr through the
* host's rhost = 1 kOhm; bt_core's wire estimates (vint 6 + 8 + 3, iin 8 + 4, ib_ota 10 + 5, ib_cmp
* 12 + 3, vref 10, vthr 10, cmp 3 + 10, ovr 10, rng 10 fF). VO is joined to VINT, as bt_core joins it.
* PD, HOLD, RNG and the input current are static, set between analyses (alter); RST is an ideal
* level with a 1 ns falling edge.
* Full scale: 1 uA in the low range (RNG = 0), 10 uA in the high range (RNG = 1).
* Two states, each at the test current:
*   RESET (rst = 1, hold = 0): the output sinks I through S1 + S2. A DC sweep of I from 0.1 to 6x
*     full scale in steps of 0.1x, then in 0.005x across the first step where OVR rises above
*     vdd/2; trip_reset is where it crosses vdd/2 (interpolated). Every change of OVR is listed.
*   INTEG: a transient from the RESET operating point at I; rst falls at 100 ns and vint ramps
*     down at I/C while the output delivers I(1 + C_L/C). OVR is sampled from the rst edge until vint
*     first falls below 0.5 V (the full 0.5 V swing), or to the end of the run where it never does
*     (the run: 100 ns, then twice the nominal ramp 0.5 V C/I or 1 us, whichever is longer); high if
*     it passes vdd/2 at any instant. Where it is high, the line says how long before vint's 0.5 V.
*     trip_integ: runs at 1x, 3x and 0.5x (OVR must be low there), then bisections on log I between
*     the highest current found low and the lowest found high, RESET's trip counting as high, until
*     they are within 1.5% (at most 8); the trip is the upper bracket.
* trip_X_x = min(trip_reset, trip_integ) / full scale; a trip beyond 6x in both states, or OVR already
*   high at 0.5x in INTEG or at 0.1x in RESET, prints a line and no trip figure.
* ovr_1x_low, ovr_3x_low, ovr_1x_high, ovr_3x_high: OVR (0/1) high in RESET (DC at exactly that
*   current) or anywhere in the INTEG ramp at exactly that current.
* ovr_pd: OVR with PD high (SLEEP: rst = hold = 1) at 3x full scale in both ranges, 0/1 (must be 0).
* det_supply_na: the detector's own supply current (the sources of XDP1, XDI2, XDI4, its only
*   devices on VDD), RNG low, INTEG at 1 uA, averaged over the ramp. It reads device currents
*   (@m...[id]), which only the schematic names; the deck tells schematic from extracted by Cf as the
*   cell shows it (copy XQF, OTA powered down: 0 fF above a lone MIM on the schematic, 45.0-45.1 fF
*   on the landed cell extracted, Magic counting 43.9 fF between the plates; benches/switch.sp's
*   baseline runs, 2026-12-23) and prints it on the schematic only.
* Also printed: trip_reset_low_x, trip_integ_low_x, trip_reset_high_x, trip_integ_high_x, viin_1x_*_mv
*   (v(iin) - v(vref) in RESET at full scale); on the schematic, lines with F2 in RESET at full scale
*   and its lowest level in each INTEG run.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/bt_bias.spice
.include ../ip/bt_integrator.spice
.include ../ip/bt_comparator.spice
.param vdd=1.8 vref=1.0 vthr=0.5
.param rhost=1k

VDD  vdd 0 {vdd}
VRF  vrefh 0 {vref}
RRF  vrefh vref {rhost}
CRF  vref 0 10f
VTH  vthrh 0 {vthr}
RTH  vthrh vthr {rhost}
CTH  vthr 0 10f
* RESET at the operating point and until 100 ns, then INTEG
VRS  rst 0 PWL(0 {vdd} 100n {vdd} 101n 0)
VHO  hold 0 0
VRN  rng 0 0
VPD  pd 0 0
XB   vdd 0 pd ibo ibc bt_bias
VIO  iboi ibo 0
VIC  ibci ibc 0
CBO  iboi 0 15f
CBC  ibci 0 15f
XI   vdd 0 vref iin vint vint rst hold rng pd iboi ovr bt_integrator
XC   vdd 0 vthr vint cmp pd ibci bt_comparator
CCM  cmp 0 13f
COV  ovr 0 10f
CRN  rng 0 10f
CVI  vint 0 17f
CIN  iin 0 12f
IIN  0 iin 1u
CS   iin vrefh 2p
RS   iin vrefh 1G

* Schematic or extracted: Cf as the cell shows it against a lone MIM of its size (AC, 100 kHz)
XQF  vdd 0 vrefh qf qfv qfv 0 0 0 hi qbf qof bt_integrator
VQH  hi 0 {vdd}
VQF  qfv 0 0.75
VQFI qf 0 DC 1.0 AC 1
XFC  fc 0 sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
VFC  fc 0 DC 0 AC 1

.control
set num_threads=1
* The bench's state lives in the plot const, which every analysis's plot sees; each analysis's
* own results are read in its plot (ap) and copied to const before the state changes.
* ---- schematic or extracted
save v(vdd) v(ovr) v(vint) v(iin) v(vref) i(vio) i(vic) i(vqf) i(vfc)
ac lin 1 100k 100k
set ap = $curplot
setplot const
let dcf = (imag({$ap}.i(vqf)) - imag(-{$ap}.i(vfc))) / (2*pi*1e5) * 1e15
echo "Cf as the cell shows it, less the lone MIM: $&dcf fF"
let sch = dcf lt 10
if sch = 1
  save v(xi.f2) @m.xi.xdp1.msky130_fd_pr__pfet_01v8[id] @m.xi.xdi2.msky130_fd_pr__pfet_01v8[id] @m.xi.xdi4.msky130_fd_pr__pfet_01v8[id]
else
  echo "extracted: the detector's supply and F2 are not read"
end
op
set ap = $curplot
setplot const
let vdd_v = {$ap}.v(vdd)
let vh = vdd_v / 2
let ok = 1
let ovr_pd = 0

* ---- PD: SLEEP (pd = rst = hold = 1) at 3x full scale, both ranges
alter @vpd[dc] = $&vdd_v
alter @vho[dc] = $&vdd_v
foreach r 0 1
  let rv = $r * vdd_v
  let iv = 3e-6 * 10^$r
  alter @vrn[dc] = $&rv
  alter @iin[dc] = $&iv
  op
  set ap = $curplot
  setplot const
  let vo = {$ap}.v(ovr)
  echo "PD, RNG = $r, 3x full scale: OVR $&vo V"
  if vo gt vh
    let ovr_pd = 1
  end
end
echo "ovr_pd = $&ovr_pd"
alter @vpd[dc] = 0
alter @vho[dc] = 0

* ---- each range: RESET sweep, then INTEG transients
foreach r 0 1
  let fs = 1e-6 * 10^$r
  let cnom = 1e-12 * 10^$r
  let rv = $r * vdd_v
  alter @vrn[dc] = $&rv
  alter @iin[dc] = $&fs
  * RESET at full scale: the operating point, the bias check
  op
  set ap = $curplot
  setplot const
  let ibo_na = {$ap}.i(vio) * 1e9
  let ibc_na = {$ap}.i(vic) * 1e9
  let viin_mv = ({$ap}.v(iin) - {$ap}.v(vref)) * 1e3
  echo "range $r: ib_ota $&ibo_na nA, ib_cmp $&ibc_na nA"
  if (ibo_na lt 100) | (ibo_na gt 600) | (ibc_na lt 100) | (ibc_na gt 600)
    echo "detector: a bias output is outside 100-600 nA (start-up state?): no figure"
    let ok = 0
  end
  if $r = 0
    echo "viin_1x_low_mv = $&viin_mv"
  else
    echo "viin_1x_high_mv = $&viin_mv"
  end
  if sch = 1
    let f2v = {$ap}.v(xi.f2)
    echo "F2 in RESET at full scale: $&f2v V"
  end
  * RESET: DC sweep 0.1x .. 6x in 0.1x, every change of OVR listed; then 0.005x steps across
  * the first rise. (Under signoff's HSPICE-compatible start-up file each DC point takes its own
  * gmin stepping, about 1 s: steps of 0.02x throughout cost 5 minutes a range; signoff sim, tt,
  * schematic, 2026-12-23.)
  let i0 = 0.1 * fs
  let i1 = 6 * fs
  let di = 0.1 * fs
  dc IIN $&i0 $&i1 $&di
  set ap = $curplot
  setplot const
  let ov = {$ap}.v(ovr)
  let ns = length(ov)
  let isw = i0 + di * vector(ns)
  let kr = -1
  let k = 1
  while k lt ns
    if (ov[k-1] gt vh) ne (ov[k] gt vh)
      let ix = isw[k] / fs
      let oh = ov[k] gt vh
      echo "RESET: OVR is $&oh from $&ix x full scale (0.1x steps)"
      if (oh = 1) & (kr lt 0)
        let kr = k
      end
    end
    let k = k + 1
  end
  if ov[0] gt vh
    echo "detector: OVR already high in RESET at 0.1x full scale: no trip figure"
    let ok = 0
  end
  * the points at exactly 1x (index 9) and 3x (index 29)
  let o1r = ov[9] gt vh
  let o3r = ov[29] gt vh
  let i1x = isw[9] / fs
  let i3x = isw[29] / fs
  echo "RESET: OVR at $&i1x x: $&o1r, at $&i3x x: $&o3r"
  destroy $ap
  let trr = -1
  if kr gt 0
    let j0 = isw[kr-1]
    let j1 = isw[kr]
    let dj = 0.005 * fs
    dc IIN $&j0 $&j1 $&dj
    set ap = $curplot
    setplot const
    let ov = {$ap}.v(ovr)
    let ns = length(ov)
    let isw = j0 + dj * vector(ns)
    let k = 1
    while k lt ns
      if (ov[k-1] le vh) & (ov[k] gt vh) & (trr lt 0)
        let trr = (isw[k-1] + (vh - ov[k-1]) / (ov[k] - ov[k-1]) * (isw[k] - isw[k-1])) / fs
      end
      let k = k + 1
    end
    destroy $ap
  end
  let trr_x = 1000
  if trr gt 0
    let trr_x = trr
  else
    echo "RESET: OVR stays low up to 6x full scale"
  end
  if $r = 0
    echo "trip_reset_low_x = $&trr_x"
  else
    echo "trip_reset_high_x = $&trr_x"
  end
  * INTEG: runs at 1x, 3x, 0.5x, then bisections on log I between the highest current found low
  * and the lowest found high (RESET's trip counts as high) until they are within 1.5% (at most
  * 8); 6x is run if neither 1x, 3x nor RESET is high
  let lo = 0
  let hi = trr_x
  let hiint = 0
  let o1i = 0
  let o3i = 0
  let o05 = 0
  let step = 0
  let nb = 0
  while step lt 13
    let step = step + 1
    let mx = 0
    if step = 1
      let mx = 1
    end
    if step = 2
      let mx = 3
    end
    if step = 3
      let mx = 0.5
    end
    if (step = 4) & (hi gt 6)
      let mx = 6
    end
    if (step gt 4) & (hi lt 1000) & (lo gt 0) & (nb lt 8)
      if hi / lo gt 1.015
        let mx = sqrt(lo * hi)
        let nb = nb + 1
      end
    end
    if mx gt 0
      let iv = mx * fs
      let tramp = 0.5 * cnom / iv
      if tramp lt 0.5u
        let tramp = 0.5u
      end
      let tstop = 100n + 2 * tramp
      alter @iin[dc] = $&iv
      tran 0.2n $&tstop 0 1n
      set ap = $curplot
      let a_t = time
      let a_below = (a_t gt 101n) * (v(vint) lt 0.5)
      let a_tc = vecmin(a_t + (1 - a_below) * 10)
      let a_win = (a_t ge 100n) * (a_t le a_tc)
      let a_omax = vecmax(v(ovr) * a_win)
      let a_ton = vecmin(a_t + (v(ovr) le vh) * 10 + (1 - a_win) * 10)
      if sch = 1
        let a_f2min = vecmin(v(xi.f2) + (1 - a_win) * 10)
        * the detector's devices on VDD, averaged over the ramp (trapezoids)
        let a_idet = abs(@m.xi.xdp1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xi.xdi2.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xi.xdi4.msky130_fd_pr__pfet_01v8[id])
        let a_n = length(a_t)
        let a_dt = a_t[1,a_n-1] - a_t[0,a_n-2]
        let a_im = (a_idet[1,a_n-1] + a_idet[0,a_n-2]) / 2
        let a_wm = a_win[1,a_n-1]
        let a_idet_na = mean(a_im * a_dt * a_wm) / mean(a_dt * a_wm) * 1e9
      end
      setplot const
      let tc = {$ap}.a_tc
      let omax = {$ap}.a_omax
      let ton = {$ap}.a_ton
      let hit = omax gt vh
      if tc gt 1
        echo "INTEG at $&mx x: vint stays above 0.5 V to $&tstop s, OVR max $&omax V"
      else
        let tr_ns = (tc - 100n) * 1e9
        echo "INTEG at $&mx x: vint below 0.5 V $&tr_ns ns after the rst edge, OVR max $&omax V"
      end
      if hit = 1
        let lead_ns = (tc - ton) * 1e9
        echo "INTEG at $&mx x: OVR high $&lead_ns ns before vint falls below 0.5 V (or the run ends)"
      end
      if sch = 1
        let f2min = {$ap}.a_f2min
        let idet_na = {$ap}.a_idet_na
        echo "INTEG at $&mx x: F2 lowest in the ramp $&f2min V, detector supply $&idet_na nA"
        if (step = 1) & ($r = 0)
          let det_supply_na = idet_na
          echo "det_supply_na = $&det_supply_na"
        end
      end
      if step = 1
        let o1i = hit
      end
      if step = 2
        let o3i = hit
      end
      if step = 3
        let o05 = hit
      end
      if hit = 1
        if mx lt hi
          let hi = mx
          let hiint = 1
        end
      else
        if mx gt lo
          let lo = mx
        end
      end
      destroy $ap
    end
  end
  let ovr1 = o1r | o1i
  let ovr3 = o3r | o3i
  if o05 = 1
    echo "detector: OVR high in INTEG at 0.5x full scale: no trip figure"
    let ok = 0
  end
  if (ok = 1) & (hi lt 1000)
    if $r = 0
      echo "trip_low_x = $&hi"
    else
      echo "trip_high_x = $&hi"
    end
    if hiint = 1
      if $r = 0
        echo "trip_integ_low_x = $&hi"
      else
        echo "trip_integ_high_x = $&hi"
      end
    else
      echo "INTEG does not trip below RESET's trip"
    end
  else
    echo "detector: no trip found in range $r (up to 6x full scale, or a check failed): no trip figure"
  end
  if $r = 0
    echo "ovr_1x_low = $&ovr1"
    echo "ovr_3x_low = $&ovr3"
  else
    echo "ovr_1x_high = $&ovr1"
    echo "ovr_3x_high = $&ovr3"
  end
end
.endc
.end
