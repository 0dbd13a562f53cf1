Lonchop test controller in transistors and as logic through one frame
.include ../spice/lonchop_pulldown.sp
.include ../build/flow/lonchop_tctl_logic.sp
.include frame.inc

VIN vin 0 {vdd}

* reset released, then one frame: MUX_EN 1, SEL 01, CHOP_DIS 1 and the key
VRST rsts 0 PWL(0 0 50n 0 52n {vdd})
RRST rsts rst_n 1k
XFRAME scks sdis 0 0 tester_frame command=11 start=100n level={vdd}
RSCK scks tsck 1k
RSDI sdis tsdi 1k

* routed controller in transistors, with the pins' and its command nets' pull-downs
XPDG 0 rst_n tsck tsdi g_mux_en g_sel1 g_sel0 g_chop_dis lonchop_pulldown
XGATE vin 0 rst_n tsck tsdi g_mux_en g_sel1 g_sel0 g_chop_dis lonchop_tctl

* the same netlist as logic, its command nets loaded alike
XPDL 0 0 0 0 l_mux_en l_sel1 l_sel0 l_chop_dis lonchop_pulldown
XLOGIC vin 0 rst_n tsck tsdi l_mux_en l_sel1 l_sel0 l_chop_dis unknown lonchop_tctl_logic level={vdd}

* command nets' wire loads
CGMEN g_mux_en 0 10f
CGSEL1 g_sel1 0 10f
CGSEL0 g_sel0 0 10f
CGCDIS g_chop_dis 0 10f
CLMEN l_mux_en 0 10f
CLSEL1 l_sel1 0 10f
CLSEL0 l_sel0 0 10f
CLCDIS l_chop_dis 0 10f

* Gear integration and KLU, which took about half the time of the trapezoidal rule at tt
.option method=gear klu

.control
save v(tsck) v(g_mux_en) v(g_sel1) v(g_sel0) v(g_chop_dis) v(l_mux_en) v(l_sel1) v(l_sel0) v(l_chop_dis) v(unknown) v(vin)
tran 0.5n 1.9u

* Write both forms' command nets for the edge-by-edge comparison
wrdata forms.txt v(tsck) v(g_mux_en) v(g_sel1) v(g_sel0) v(g_chop_dis) v(l_mux_en) v(l_sel1) v(l_sel0) v(l_chop_dis)

* Check that the frame loaded its bits in the transistor form
meas tran level find v(vin) at=1.85u
meas tran mux_en_v find v(g_mux_en) at=1.85u
meas tran sel1_v find v(g_sel1) at=1.85u
meas tran sel0_v find v(g_sel0) at=1.85u
meas tran chop_dis_v find v(g_chop_dis) at=1.85u
let load_error = max(max(abs(mux_en_v - level), abs(sel1_v)), max(abs(sel0_v - level), abs(chop_dis_v - level)))
echo "load_error_v = $&load_error"

* the logic must never have seen an x
meas tran unknown_max max v(unknown)
let logic_unknown = 0
if unknown_max > level/2
  let logic_unknown = 1
end
echo "logic_unknown = $&logic_unknown"
.endc
.end
