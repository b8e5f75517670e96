cross1u: crossing time at 1 uA after a full reset (row mismatch, design review R5)
* bt_core through a whole wake-up as the sequencer drives it (hold 3 us, rst 6 us), one reading
* at 1 uA. Reference instant: the rst falling edge at the core port (v(rst) = vdd/2), never t = 0
* of the deck. Edge: v(cmp) = vdd/2. Sense mirror: current source into iin returning through
* VSS, 2 pF and 1 GOhm from iin to vref.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/bt_core.spice
.param vdd=1.8 vref=1.0 vthr=0.5

vdd  vdd  0 {vdd}
vref vref 0 {vref}
vthr vthr 0 {vthr}
vpd  pd   0 0
vhold hold 0 PWL(0 {vdd} 3u {vdd} 3.0001u 0)
vrst  rst  0 PWL(0 {vdd} 6u {vdd} 6.0001u 0)
iin  0 iin 1u
cs   iin vref 2p
rs   iin vref 1G
xcore vdd 0 vref vthr iin pd rst hold cmp bt_core
.save v(vdd) v(rst) v(cmp)

.control
set num_threads=1
tran 1n 7.2u 0 1n
let vh = v(vdd)[0]/2
let trst = -1
let tcmp = -1
meas tran trst when v(rst)=$&vh fall=1
meas tran tcmp when v(cmp)=$&vh rise=1
if trst > 0 & tcmp > trst
  let t_cross_ns = (tcmp - trst)*1e9
  echo "t_cross_ns = $&t_cross_ns"
else
  echo "cross1u: no comparator edge after the rst edge"
end
.endc
.end
