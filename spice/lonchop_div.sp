* Lonchop feedback divider
.subckt lonchop_div SENSE FB VSS
* upper string SENSE to FB
* ten 2.85 x 70 um segments a string; 2000 um^2 a string keeps the ratio sigma near 0.67 mV at VOUT
* the two strings are interleaved segment by segment in layout, so their gradients cancel
XRU1 SENSE U1 VSS sky130_fd_pr__res_high_po w=2.85 l=70
XRU2 U1 U2 VSS sky130_fd_pr__res_high_po w=2.85 l=70
XRU3 U2 U3 VSS sky130_fd_pr__res_high_po w=2.85 l=70
XRU4 U3 U4 VSS sky130_fd_pr__res_high_po w=2.85 l=70
XRU5 U4 U5 VSS sky130_fd_pr__res_high_po w=2.85 l=70
XRU6 U5 U6 VSS sky130_fd_pr__res_high_po w=2.85 l=70
XRU7 U6 U7 VSS sky130_fd_pr__res_high_po w=2.85 l=70
XRU8 U7 U8 VSS sky130_fd_pr__res_high_po w=2.85 l=70
XRU9 U8 U9 VSS sky130_fd_pr__res_high_po w=2.85 l=70
XRU10 U9 FB VSS sky130_fd_pr__res_high_po w=2.85 l=70

* lower string FB to VSS
XRD1 FB D1 VSS sky130_fd_pr__res_high_po w=2.85 l=70
XRD2 D1 D2 VSS sky130_fd_pr__res_high_po w=2.85 l=70
XRD3 D2 D3 VSS sky130_fd_pr__res_high_po w=2.85 l=70
XRD4 D3 D4 VSS sky130_fd_pr__res_high_po w=2.85 l=70
XRD5 D4 D5 VSS sky130_fd_pr__res_high_po w=2.85 l=70
XRD6 D5 D6 VSS sky130_fd_pr__res_high_po w=2.85 l=70
XRD7 D6 D7 VSS sky130_fd_pr__res_high_po w=2.85 l=70
XRD8 D7 D8 VSS sky130_fd_pr__res_high_po w=2.85 l=70
XRD9 D8 D9 VSS sky130_fd_pr__res_high_po w=2.85 l=70
XRD10 D9 VSS VSS sky130_fd_pr__res_high_po w=2.85 l=70

* compensation, equal across both strings as the strings are equal
* 3.6 pF a string, about ten times the pair's gate capacitance, keeps FB steady through each
* chopper swap, and the ratio stays flat to well past the loop's unity gain.
XCU1 SENSE FB sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCU2 SENSE FB sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD1 FB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD2 FB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends lonchop_div
