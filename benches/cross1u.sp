cross1u: crossing time at 1 uA after a full reset (row mismatch, design review R5)
* bt_core through a whole wake-up as the sequencer drives it (pd falls at 0.1 us; hold 3 us, rst 6 us after that), one reading
* at 1 uA. Reference instant: the rst falling edge at the core port (v(rst) = vdd/2), never t = 0
* of the deck. Edge: the first v(cmp) = vdd/2 rising after it. Sense mirror: current source into iin returning through
* VSS, 2 pF and 1 GOhm from iin to vref.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/bt_core.spice
.param vdd=1.8 vref=1.0 vthr=0.5

vdd  vdd  0 {vdd}
vref vref 0 {vref}
vthr vthr 0 {vthr}
* pd falls at 0.1 us (the bias starts on that edge), hold 300 cycles later, rst 600 cycles later
vpd  pd   0 PWL(0 {vdd} 0.1u {vdd} 0.1001u 0)
vhold hold 0 PWL(0 {vdd} 3.1u {vdd} 3.1001u 0)
vrst  rst  0 PWL(0 {vdd} 6.1u {vdd} 6.1001u 0)
iin  0 iin 1u
cs   iin vref 2p
rs   iin vref 1G
xcore vdd 0 vref vthr iin pd rst hold cmp bt_core
.save v(vdd) v(rst) v(cmp)

.control
set num_threads=1
tran 1n 7.3u 0 1n
let vh = v(vdd)[0]/2
let trst = -1
let tcmp = -1
meas tran trst when v(rst)=$&vh fall=1
meas tran tcmp when v(cmp)=$&vh rise=1 td=$&trst
if trst > 0 & tcmp > trst
  let t_cross_ns = (tcmp - trst)*1e9
  echo "t_cross_ns = $&t_cross_ns"
else
  echo "cross1u: no comparator edge after the rst edge"
end
.endc
.end
