// Hand-written gate netlist for the SPICE converter test
module lonchop_tctl (chop_dis, mux_en, rst_n, tsck, tsdi, sel);
 output chop_dis;
 output mux_en;
 input rst_n;
 input tsck;
 input tsdi;
 output [1:0] sel;

 wire n1;
 wire [1:0] q;
 wire tie_lo;

 sky130_fd_sc_hd__dfrtp_1 \q_reg[1] (.CLK(tsck),
    .D(n1),
    .RESET_B(rst_n),
    .Q(q[1]));
 sky130_fd_sc_hd__nand2_1 u_nand (.Y(n1), .A(tsdi), .B(q[1]));
 sky130_fd_sc_hd__a21oi_1 u_aoi (.A1(q[1]), .A2(1'b1), .B1(n1), .Y(sel[1]));
 sky130_fd_sc_hd__conb_1 u_tie (.HI(), .LO(tie_lo));
 sky130_fd_sc_hd__buf_1 u_buf (.A(tie_lo), .X(chop_dis));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_0 ();
 sky130_fd_sc_hd__fill_1 FILLER_0 ();
 sky130_fd_sc_hd__decap_3 DECAP_0 ();
 assign mux_en = q[1];
 assign sel[0] = 1'b0;
endmodule
