// Gate netlist with the cells and nets of tctl_outputs.cdl
module lonchop_tctl (chop_dis, mux_en, rst_n, tsck, tsdi, sel);
  output chop_dis;
  output mux_en;
  input rst_n;
  input tsck;
  input tsdi;
  output [1:0] sel;

  wire \count_q[1] ;
  wire net_s0;
  wire net_s1;

  sky130_fd_sc_hd__dfrtp_1 \count_q[1]$_DFF_PN0_ (.CLK(tsck), .D(tsdi), .RESET_B(rst_n), .Q(\count_q[1] ));
  sky130_fd_sc_hd__nand2_1 u_nand (.A(tsdi), .B(\count_q[1] ), .Y(net_s0));
  sky130_fd_sc_hd__inv_1 u_inv (.A(net_s0), .Y(net_s1));
  sky130_fd_sc_hd__buf_1 output1 (.A(\count_q[1] ), .X(mux_en));
  sky130_fd_sc_hd__buf_1 output2 (.A(net_s1), .X(sel[1]));
  sky130_fd_sc_hd__buf_1 output3 (.A(net_s0), .X(sel[0]));
  sky130_fd_sc_hd__buf_1 output4 (.A(\count_q[1] ), .X(chop_dis));
endmodule
