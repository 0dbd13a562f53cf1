* Lonchop core with the test mux detached from VOUT and FB
* Generated from spice/lonchop_core.sp by benches/detach_mux.py; do not edit.
.subckt lonchop_core_detached VIN VSS VOUT SENSE VREF CLK IBIAS ATEST MUX_EN SEL1 SEL0 CHOP_DIS

* error amplifier and clocks
XEA VIN VSS VREF FB EO P1 P1B P2 P2B EA_TAIL EA_PB EA_NB VR lonchop_ea
XCLK VIN VSS CLK CHOP_DIS P1 P1B P2 P2B lonchop_clkgen

* reference decoupling at the amplifier
* 3.6 pF, about ten times the pair's gate capacitance, keeps REF steady through each chopper swap.
XCREF1 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCREF2 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* pass-gate driver and pass device
XDRV VIN VSS EO PG PG VR BUF_IB EA_REP lonchop_drv
XPASS VIN VSS PG VOUT lonchop_pass

* feedback
XDIV SENSE FB VSS VREF VIN lonchop_div

* biasing
XBIAS VIN VSS IBIAS EA_TAIL EA_PB EA_NB EA_REP BUF_IB TBUF_IB BT lonchop_bias

* test path
XTBUF VIN VSS TB_IN TB_OUT TB_OUT TB_EN TBUF_IB lonchop_buf
XMUX VIN VSS MUX_VOUT_DETACHED MUX_FB_DETACHED PG BT MUX_EN SEL1 SEL0 TB_IN TB_OUT TB_EN ATEST lonchop_mux

* wire load estimate
* PG runs the length of the pass array, FB and VREF cross the core
CWPG PG VSS 150f
CWFB FB VSS 30f
CWREF VREF VSS 30f
CWEO EO VSS 10f
* each clock phase runs about 150 um from the clock generator to both choppers
CWP1 P1 VSS 30f
CWP1B P1B VSS 30f
CWP2 P2 VSS 30f
CWP2B P2B VSS 30f
.ends lonchop_core_detached
