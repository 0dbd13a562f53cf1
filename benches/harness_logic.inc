* Lonchop bench harness with the test controller as logic
.include ../spice/lonchop.sp
.include ../build/flow/lonchop_tctl_logic.sp
.include board.inc

* whole IP but the controller, whose routed netlist runs in Icarus through d_cosim and drives the
* command nets through copies of its own output cells; UNKNOWN rises if the logic ever saw an x
XDUT vin 0 vout sense vref clk ibias atest tsck tsdi rst_n mux_en sel1 sel0 chop_dis lonchop_pins
XTCTL vin 0 rst_n tsck tsdi mux_en sel1 sel0 chop_dis unknown lonchop_tctl_logic level={vdd}
