* bt_core: baobab-tick's analog core, wiring only (not a listed cell: benches .include it).
* Ports as in the architecture: VDD VSS VREF VTHR IIN PD RST HOLD RNG CMP OVR.
* The comparator sees INP = VTHR and INN = VINT: CMP rises once VINT has fallen below VTHR.
* The OTA's output VO is joined to VINT here (design review R8): both integrator loops close through
* this join, so the stability bench can break them between VO and VINT on the signed-off cell.
.include bt_bias.spice
.include bt_integrator.spice
.include bt_comparator.spice
.subckt bt_core VDD VSS VREF VTHR IIN PD RST HOLD RNG CMP OVR
xbias VDD VSS PD ib_ota ib_cmp bt_bias
xint  VDD VSS VREF IIN vint vint RST HOLD RNG PD ib_ota OVR bt_integrator
xcmp  VDD VSS VTHR vint CMP PD ib_cmp bt_comparator
* Estimated wire capacitance to VSS (design review L1), until extraction replaces a drawn block's part.
* Floorplan assumed: bias, integrator and comparator side by side in a strip about 150 um x 120 um,
* pins on the integrator's and the comparator's outer edges. Met1/met2 wires of 0.3-0.5 um at
* about 0.1 fF/um (area, fringe and coupling to neighbours, to VSS here).
* Parts between blocks (cw_*_bus) stay, since bt_core itself is not drawn. bt_integrator and
* bt_comparator are drawn (layout/): their own wiring comes with their extracted netlists, and the
* estimates of their inner parts are gone (integrator: vint 6, iin 8, ib_ota 5, pd 3, rst 3, hold
* 2 fF; comparator: vint 3, cmp 3, ib_cmp 3, pd 3 fF). Extracted, the comparator's first drawing
* carried about 21 fF of its own wiring on INN; the present drawing's share was not measured apart
* (its input capacitance with wiring, cmp_slope cin_ff: 155-166 fF).
cw_vint_bus vint VSS 8f    $ between the blocks: integrator output to comparator input, ~80 um
cw_iin_bus  IIN  VSS 4f    $ pin to the integrator, ~40 um (the sense wire outside is the host's)
cw_cmp_bus  CMP  VSS 10f   $ comparator edge to the macro pin (the sequencer), ~100 um
cw_ibo_bus  ib_ota VSS 10f $ bias to integrator, ~100 um
cw_ibc_bus  ib_cmp VSS 12f $ bias to comparator, across the integrator, ~120 um
cw_pd_bus   PD   VSS 20f   $ pin to all three blocks, ~200 um
cw_rst_bus  RST  VSS 10f   $ pin to the integrator, ~100 um
cw_hold_bus HOLD VSS 10f   $ pin to the integrator, ~100 um
cw_rng_bus  RNG  VSS 10f   $ pin to the integrator, ~100 um
cw_ovr_bus  OVR  VSS 10f   $ integrator's detector to the macro pin (the sequencer), ~100 um
cw_vref_bus VREF VSS 10f   $ pin to the integrator (host source, benches give its resistance)
cw_vthr_bus VTHR VSS 10f   $ pin to the comparator
.ends bt_core
