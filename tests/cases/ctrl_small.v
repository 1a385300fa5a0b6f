module botbuf_ctrl (dac0,
    dac0_n,
    dac1,
    dac1_n,
    dac2,
    dac2_n,
    dac3,
    dac3_n,
    dac4,
    dac4_n,
    dac5,
    dac5_n,
    mode0,
    mode1,
    pd,
    pd_n,
    quiet,
    quiet_n,
    sink,
    source,
    trim0,
    trim1,
    trim2,
    trim3,
    trim4,
    trim5,
    trim6,
    vdd,
    vss);
 output dac0;
 output dac0_n;
 output dac1;
 output dac1_n;
 output dac2;
 output dac2_n;
 output dac3;
 output dac3_n;
 output dac4;
 output dac4_n;
 output dac5;
 output dac5_n;
 input mode0;
 input mode1;
 output pd;
 output pd_n;
 output quiet;
 output quiet_n;
 output sink;
 output source;
 input trim0;
 input trim1;
 input trim2;
 input trim3;
 input trim4;
 input trim5;
 input trim6;
 inout vdd;
 inout vss;

 wire net1;

 sky130_fd_sc_hd__inv_1 _04_ (.A(mode0),
    .Y(quiet_n),
    .VGND(vss),
    .VNB(vss),
    .VPB(vdd),
    .VPWR(vdd));
 sky130_fd_sc_hd__nand2b_1 _08_ (.Y(pd_n),
    .VPWR(vdd),
    .B(mode1),
    .VGND(vss),
    .A_N(mode0),
    .VPB(vdd),
    .VNB(vss));
 sky130_fd_sc_hd__buf_1 input1 (.A(trim0),
    .X(net1),
    .VGND(vss),
    .VNB(vss),
    .VPB(vdd),
    .VPWR(vdd));
 sky130_fd_sc_hd__buf_4 _10_ (.A(net1),
    .X(dac0),
    .VGND(vss),
    .VNB(vss),
    .VPB(vdd),
    .VPWR(vdd));
endmodule
