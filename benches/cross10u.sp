cross10u: crossing time at 10 uA in the high range after a full reset (row mismatch_hi, design review R5)
* As benches/cross1u.sp, with rng held high from t = 0 through the host's buffer (bt_drive): Cf + Cf2
* = 10 pF and the high-range OTA units on. bt_core through a whole wake-up as the sequencer drives it
* (pd falls at 0.1 us; hold 3 us, rst 6 us after that), one reading at 10 uA. Reference instant: the
* rst falling edge at the core port (v(rst) = vdd/2), never t = 0 of the deck. Edge: the first
* v(cmp) = vdd/2 rising after it.
* The parts of t_cross_ns are printed beside it (design review R6, L4): t_int_ns, from the rst edge
* to v(vint) = v(vthr) at the core's pins; t_cmp_ns, from there to the cmp edge; vreset_mv, v(vint)
* - v(vref) 10 ns before the rst edge (the reset level); viin_mv, v(iin) - v(vref) 300 ns into
* the ramp (offset plus I/Gm while integrating). Sense mirror: current source into iin returning through
* VSS, 2 pF and 1 GOhm from iin to the host's vref (vrefh, before the host resistance of bt_drive).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/bt_core.spice
.include bt_drive.spice
.param vdd=1.8 vref=1.0 vthr=0.5

vdd  vdd  0 {vdd}
vddl vddl 0 {vdd}
vrefh vrefh 0 {vref}
vthrh vthrh 0 {vthr}
* pd falls at 0.1 us (the bias starts on that edge), hold 300 cycles later, rst 600 cycles later
vpd pdi 0 PWL(0 {vdd} 0.1u {vdd} 0.1001u 0)
vhold holdi 0 PWL(0 {vdd} 3.1u {vdd} 3.1001u 0)
vrst rsti 0 PWL(0 {vdd} 6.1u {vdd} 6.1001u 0)
* high range (Cf + Cf2): the host holds rng at 1 from t = 0 through its buffer (bt_drive)
vrng rngi 0 {vdd}
iin  0 iin 10u
cs   iin vrefh 2p
rs   iin vrefh 1G
* host side: standard-cell buffers on vddl, the flop loads on cmp and ovr, 1 kOhm in vref and vthr (bt_drive)
xdrv vddl 0 pdi rsti holdi rngi vrefh vthrh pd rst hold rng cmp ovr vref vthr bt_drive
xcore vdd 0 vref vthr iin pd rst hold rng cmp ovr bt_core
.save v(vdd) v(rst) v(cmp) v(iin) v(vref) v(vthr) v(xcore.vint)

.control
set num_threads=1
* 5 pC V / 10 uA = 0.5 us after rst falls (6.1 us); the same 1.2 us in hand as cross1u.sp
tran 1n 7.3u 0 1n
let vh = v(vdd)[0]/2
let trst = -1
let tcmp = -1
meas tran trst when v(rst)=$&vh fall=1
meas tran tcmp when v(cmp)=$&vh rise=1 td=$&trst
if trst > 0 & tcmp > trst
  let t_cross_ns = (tcmp - trst)*1e9
  echo "t_cross_ns = $&t_cross_ns"
  let tint = -1
  meas tran tint when v(xcore.vint)=v(vthr) fall=1 td=$&trst
  if tint > trst & tint < tcmp
    let t_int_ns = (tint - trst)*1e9
    let t_cmp_ns = (tcmp - tint)*1e9
    echo "t_int_ns = $&t_int_ns"
    echo "t_cmp_ns = $&t_cmp_ns"
  else
    echo "cross10u: v(vint) did not cross v(vthr) between the rst and cmp edges"
  end
  let tb = trst - 10n
  let ta = trst + 300n
  meas tran vr find v(xcore.vint) at=$&tb
  meas tran vf find v(vref) at=$&tb
  let vreset_mv = (vr - vf)*1e3
  echo "vreset_mv = $&vreset_mv"
  if ta < tcmp
    meas tran vi find v(iin) at=$&ta
    meas tran vf2 find v(vref) at=$&ta
    let viin_mv = (vi - vf2)*1e3
    echo "viin_mv = $&viin_mv"
  else
    echo "cross10u: the cmp edge comes within 300 ns of the rst edge: no viin_mv"
  end
else
  echo "cross10u: no comparator edge after the rst edge"
end
.endc
.end
