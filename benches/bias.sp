* bias: bt_bias start-up, output currents, supply and power-down current (transient)
* PD high for 2 us, then low; each output loaded by the diode that the blocks use (pfet_01v8 W=1 L=4
* from VDD); the loads' currents are read in 0 V sources in series with their drains.
* Figures: ib_ota_na, ib_cmp_na (mean over 7..8 us), ivdd_ua (VDD current incl. both outputs, 7..8 us),
* ivdd_pd_na (VDD current in power-down, settled from the initial operating point, mean over 1.5..2 us), t_start_us (PD falling until both
* outputs stay within 5% of their final value).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/bt_bias.spice
.param vdd=1.8 vref=1.0 vthr=0.5

VDD VDD 0 {vdd}
VPD PD 0 PWL(0 {vdd} 2u {vdd} 2.001u 0)
X1 VDD 0 PD OTA CMP bt_bias
XL1 DOTA DOTA VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 AD=0.29 AS=0.29 PD=2.58 PS=2.58
VSOTA DOTA OTA 0
XL2 DCMP DCMP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 AD=0.29 AS=0.29 PD=2.58 PS=2.58
VSCMP DCMP CMP 0

* gear: trapezoidal integration rings in the device charge currents (a 20% error in the 0 V ammeters)
.options method=gear
.tran 2n 8u 0 10n
.save i(VDD) i(VSOTA) i(VSCMP)
.control
run
linearize i(VDD) i(VSOTA) i(VSCMP)
let tt = time
let iota = i(vsota)
let icmp = i(vscmp)
let ivdd = -i(vdd)
let won = (tt ge 7u) and (tt le 8u)
let wpd = (tt ge 1.5u) and (tt le 2u)
let ib_ota_na = 1e9 * mean(iota * won) / mean(won)
let ib_cmp_na = 1e9 * mean(icmp * won) / mean(won)
let ivdd_ua = 1e6 * mean(ivdd * won) / mean(won)
let ivdd_pd_na = 1e9 * mean(ivdd * wpd) / mean(wpd)
* start: last time after PD falls that either output is more than 5% off its final value
let fo = ib_ota_na * 1e-9
let fc = ib_cmp_na * 1e-9
let bad = ((abs(iota - fo) gt 0.05 * abs(fo)) or (abs(icmp - fc) gt 0.05 * abs(fc))) and (tt ge 2u)
let t_start_us = 1e6 * (vecmax(tt * bad) - 2u)
if (ib_ota_na gt 1) and (ib_cmp_na gt 1)
echo "ib_ota_na = $&ib_ota_na"
echo "ib_cmp_na = $&ib_cmp_na"
echo "ivdd_ua = $&ivdd_ua"
echo "ivdd_pd_na = $&ivdd_pd_na"
echo "t_start_us = $&t_start_us"
end
.endc
.end
