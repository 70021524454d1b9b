module pga_ctrl (clk,
    crossed,
    gain0,
    gain1,
    rst_n,
    sel0,
    sel1,
    sel2,
    sel3,
    vss,
    vdd);
 input clk;
 output crossed;
 input gain0;
 input gain1;
 input rst_n;
 output sel0;
 output sel1;
 output sel2;
 output sel3;
 inout vss;
 inout vdd;

 wire \code[0] ;
 wire net4;

 sky130_fd_sc_hd__dfrtp_1 \code[0]$_DFFE_PN0P_  (.D(gain0),
    .Q(\code[0] ),
    .RESET_B(rst_n),
    .CLK(clk),
    .VGND(vss),
    .VNB(vss),
    .VPB(vdd),
    .VPWR(vdd));
 sky130_fd_sc_hd__dfrbp_1 \code[1]$_DFFE_PN0P_  (.D(gain1),
    .Q(net4),
    .Q_N(),
    .RESET_B(rst_n),
    .CLK(clk),
    .VGND(vss),
    .VNB(vss),
    .VPB(vdd),
    .VPWR(vdd));
 sky130_fd_sc_hd__nor2_1 _08_ (.A(\code[0] ),
    .B(net4),
    .Y(sel0),
    .VGND(vss),
    .VNB(vss),
    .VPB(vdd),
    .VPWR(vdd));
 sky130_fd_sc_hd__nor2b_1 _09_ (.A(net4),
    .B_N(\code[0] ),
    .Y(sel1),
    .VGND(vss),
    .VNB(vss),
    .VPB(vdd),
    .VPWR(vdd));
 sky130_fd_sc_hd__nor2b_1 _10_ (.A(\code[0] ),
    .B_N(net4),
    .Y(sel2),
    .VGND(vss),
    .VNB(vss),
    .VPB(vdd),
    .VPWR(vdd));
 sky130_fd_sc_hd__and2_1 _11_ (.A(\code[0] ),
    .B(net4),
    .X(sel3),
    .VGND(vss),
    .VNB(vss),
    .VPB(vdd),
    .VPWR(vdd));
 sky130_fd_sc_hd__buf_1 output4 (.A(net4),
    .X(crossed),
    .VGND(vss),
    .VNB(vss),
    .VPB(vdd),
    .VPWR(vdd));
 sky130_fd_sc_hd__decap_4 FILLER_0_12 (.VGND(vss),
    .VNB(vss),
    .VPB(vdd),
    .VPWR(vdd));
 sky130_fd_sc_hd__fill_1 FILLER_0_16 (.VGND(vss),
    .VNB(vss),
    .VPWR(vdd));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_0 (.VGND(vss),
    .VPWR(vdd));
endmodule
