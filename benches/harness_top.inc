* Lonchop bench harness with the test controller
.include ../spice/lonchop.sp
.include board.inc

* whole IP, controller at gate level; the test pins are open unless the deck adds the tester
XDUT vin 0 vout sense vref clk ibias atest tsck tsdi rst_n lonchop
