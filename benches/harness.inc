* Lonchop bench harness
.include ../spice/lonchop_core.sp
.include board.inc

* Mission mode. The controller is held in reset there (RST_N open), so its command outputs sit
* at VSS, and they are tied to VSS to keep the gate-level controller out of these runs.
* The startup_pins bench checks them at gate level, with RST_N open, through power-up.
XDUT vin 0 vout sense vref clk ibias atest 0 0 0 0 lonchop_core
