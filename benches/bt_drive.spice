* bt_drive: the host side of the core's pins, as every bench drives them (design review L3).
* The macro's sequencer is synthesised logic on sky130_fd_sc_hd, so pd, rst, hold and rng reach the
* analog core through the kit's standard cells (transistor netlists, benches/stdcells.spice), not
* from ideal sources: real edges and real output resistance. cmp and ovr are each loaded by the D
* input of a sky130_fd_sc_hd__dfrtp_1, the first synchroniser flop, with its CLK held low (D sees
* the transparent master's input gate).
* rng is the host's range level (0: low range, Cf; 1: high range, Cf + Cf2): a deck holds it at one
* level or gives it a PWL like pd, rst and hold. ovr is the core's over-range flag.
* clk reaches no analog pin of the core: the whole-circuit decks keep it in the digital domain
* (bt_macro_cosim). Clocking this flop and a clock buffer in transistors put a 100 MHz analog edge
* into every run: convert at tt took 2 min 12 s with them, 19 s without (2026-12-23), and the
* 10 nA wake-up at ss_cold passed signoff's 30-minute time-out (doc/review.md, L3).
* vref and vthr come through the host's source resistance, stated here as rhost = 1 kOhm (a reference buffer's output; vref sinks the
* sense current, up to 1 uA, in SLEEP: 1 mV).
* The cells take their own supply VDDL (the bench's vddl source, at {vdd}), so the analog supply
* rows do not count the buffers' current.
* Ports: VDDL VSS | PDI RSTI HOLDI RNGI (ideal logic from the bench) VREFI VTHRI (ideal levels)
*        | PD RST HOLD RNG (to the core) CMP OVR (the core's outputs) VREF VTHR (to the core)
.include stdcells.spice
.param rhost=1k
.subckt bt_drive VDDL VSS PDI RSTI HOLDI RNGI VREFI VTHRI PD RST HOLD RNG CMP OVR VREF VTHR
xbpd   PDI   VSS VSS VDDL VDDL PD   sky130_fd_sc_hd__buf_2
xbrst  RSTI  VSS VSS VDDL VDDL RST  sky130_fd_sc_hd__buf_2
xbhold HOLDI VSS VSS VDDL VDDL HOLD sky130_fd_sc_hd__buf_2
xbrng  RNGI  VSS VSS VDDL VDDL RNG  sky130_fd_sc_hd__buf_2
xfcmp  VSS CMP VDDL VSS VSS VDDL VDDL cmpq sky130_fd_sc_hd__dfrtp_1
xfovr  VSS OVR VDDL VSS VSS VDDL VDDL ovrq sky130_fd_sc_hd__dfrtp_1
rvref  VREFI VREF {rhost}
rvthr  VTHRI VTHR {rhost}
.ends bt_drive
