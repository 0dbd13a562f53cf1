* Lonchop tester on the test pins
.include frame.inc
.param test_command=0 test_key=165 frame_at=100n rst_release=50n

* RST_N released after the operating point, so the controller starts from reset
VRST rsts 0 PWL(0 0 {rst_release} 0 {rst_release + 2n} {vdd})
RRST rsts rst_n 1k

* one frame, command bits MUX_EN SEL1 SEL0 CHOP_DIS, through 1 kOhm
XFRAME scks sdis 0 0 tester_frame command={test_command} key={test_key} start={frame_at} level={vdd}
RSCK scks tsck 1k
RSDI sdis tsdi 1k
