* bt_core: baobab-tick's analog core, wiring only (not a listed cell: benches .include it).
* Ports as in the architecture: VDD VSS VREF VTHR IIN PD RST HOLD CMP.
* The comparator sees INP = VTHR and INN = VINT: CMP rises once VINT has fallen below VTHR.
.include bt_bias.spice
.include bt_integrator.spice
.include bt_comparator.spice
.subckt bt_core VDD VSS VREF VTHR IIN PD RST HOLD CMP
xbias VDD VSS PD ib_ota ib_cmp bt_bias
xint  VDD VSS VREF IIN vint RST HOLD PD ib_ota bt_integrator
xcmp  VDD VSS VTHR vint CMP PD ib_cmp bt_comparator
.ends bt_core
