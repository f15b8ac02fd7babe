// Routed netlist (6_final.v) of flow/run_flow.py with OR_SEED 7, kept as a test input
module sh_ctrl (ck1,
    ck2,
    cp1,
    cp1b,
    cp2,
    cp2b,
    ph1,
    ph1b,
    ph1e,
    ph1eb,
    ph2,
    ph2b,
    rst_n,
    tmb,
    tmbb,
    tmo,
    tmob,
    tmu,
    tmub,
    tm);
 input ck1;
 input ck2;
 output cp1;
 output cp1b;
 output cp2;
 output cp2b;
 output ph1;
 output ph1b;
 output ph1e;
 output ph1eb;
 output ph2;
 output ph2b;
 input rst_n;
 output tmb;
 output tmbb;
 output tmo;
 output tmob;
 output tmu;
 output tmub;
 input [1:0] tm;

 wire _0_;
 wire _1_;
 wire ck1_gated;
 wire ck2_gated;
 wire \drive_cp1.a_buffered ;
 wire \drive_cp1.a_inverted ;
 wire \drive_cp2.a_buffered ;
 wire \drive_cp2.a_inverted ;
 wire \drive_ph1.a ;
 wire \drive_ph1.a_buffered ;
 wire \drive_ph1.a_inverted ;
 wire \drive_ph1e.a_buffered ;
 wire \drive_ph1e.a_inverted ;
 wire \drive_ph2.a ;
 wire \drive_ph2.a_buffered ;
 wire \drive_ph2.a_inverted ;
 wire \drive_tmb.a ;
 wire \drive_tmb.a_buffered ;
 wire \drive_tmb.a_inverted ;
 wire \drive_tmo.a ;
 wire \drive_tmo.a_buffered ;
 wire \drive_tmo.a_inverted ;
 wire \drive_tmu.a_buffered ;
 wire \drive_tmu.a_inverted ;
 wire \reset_pipe[0] ;
 wire \reset_pipe[1] ;
 wire net1;
 wire net2;
 wire net3;
 wire \tm_meta[0] ;
 wire \tm_meta[1] ;
 wire \tm_sync[0] ;
 wire \tm_sync[1] ;
 wire net;
 wire ck1_regs;
 wire clknet_0_ck1;
 wire clknet_1_0__leaf_ck1;
 wire clknet_1_1__leaf_ck1;
 wire clknet_0_ck1_regs;
 wire clknet_1_0__leaf_ck1_regs;
 wire clknet_1_1__leaf_ck1_regs;

 sg13g2_inv_1 _3_ (.Y(_1_),
    .A(\drive_tmo.a ));
 sg13g2_nor2b_2 _4_ (.A(ph1),
    .B_N(ck2_gated),
    .Y(\drive_ph2.a ));
 sg13g2_inv_1 _5_ (.Y(_0_),
    .A(\tm_sync[0] ));
 sg13g2_buf_4 clkbuf_0_ck1 (.X(clknet_0_ck1),
    .A(ck1));
 sg13g2_buf_4 clkbuf_0_ck1_regs (.X(clknet_0_ck1_regs),
    .A(ck1_regs));
 sg13g2_buf_4 clkbuf_1_0__f_ck1 (.X(clknet_1_0__leaf_ck1),
    .A(clknet_0_ck1));
 sg13g2_buf_4 clkbuf_1_0__f_ck1_regs (.X(clknet_1_0__leaf_ck1_regs),
    .A(clknet_0_ck1_regs));
 sg13g2_buf_4 clkbuf_1_1__f_ck1 (.X(clknet_1_1__leaf_ck1),
    .A(clknet_0_ck1));
 sg13g2_buf_4 clkbuf_1_1__f_ck1_regs (.X(clknet_1_1__leaf_ck1_regs),
    .A(clknet_0_ck1_regs));
 sg13g2_buf_4 clkbuf_regs_0_ (.X(ck1_regs),
    .A(ck1));
 sg13g2_buf_1 clkload0 (.A(clknet_1_0__leaf_ck1));
 sg13g2_dlygate4sd3_1 delay_ph1 (.A(ck1_gated),
    .X(\drive_ph1.a ));
 sg13g2_buf_16 \drive_cp1.comp_out  (.X(cp1b),
    .A(\drive_cp1.a_inverted ));
 sg13g2_inv_8 \drive_cp1.invert  (.Y(\drive_cp1.a_inverted ),
    .A(\drive_cp1.a_buffered ));
 sg13g2_buf_4 \drive_cp1.split  (.X(\drive_cp1.a_buffered ),
    .A(clknet_1_0__leaf_ck1));
 sg13g2_buf_16 \drive_cp1.true_out  (.X(cp1),
    .A(\drive_cp1.a_buffered ));
 sg13g2_buf_16 \drive_cp2.comp_out  (.X(cp2b),
    .A(\drive_cp2.a_inverted ));
 sg13g2_inv_8 \drive_cp2.invert  (.Y(\drive_cp2.a_inverted ),
    .A(\drive_cp2.a_buffered ));
 sg13g2_buf_4 \drive_cp2.split  (.X(\drive_cp2.a_buffered ),
    .A(ck2));
 sg13g2_buf_16 \drive_cp2.true_out  (.X(cp2),
    .A(\drive_cp2.a_buffered ));
 sg13g2_buf_16 \drive_ph1.comp_out  (.X(ph1b),
    .A(\drive_ph1.a_inverted ));
 sg13g2_inv_8 \drive_ph1.invert  (.Y(\drive_ph1.a_inverted ),
    .A(\drive_ph1.a_buffered ));
 sg13g2_buf_4 \drive_ph1.split  (.X(\drive_ph1.a_buffered ),
    .A(\drive_ph1.a ));
 sg13g2_buf_16 \drive_ph1.true_out  (.X(ph1),
    .A(\drive_ph1.a_buffered ));
 sg13g2_buf_16 \drive_ph1e.comp_out  (.X(ph1eb),
    .A(\drive_ph1e.a_inverted ));
 sg13g2_inv_8 \drive_ph1e.invert  (.Y(\drive_ph1e.a_inverted ),
    .A(\drive_ph1e.a_buffered ));
 sg13g2_buf_4 \drive_ph1e.split  (.X(\drive_ph1e.a_buffered ),
    .A(ck1_gated));
 sg13g2_buf_16 \drive_ph1e.true_out  (.X(ph1e),
    .A(\drive_ph1e.a_buffered ));
 sg13g2_buf_16 \drive_ph2.comp_out  (.X(ph2b),
    .A(\drive_ph2.a_inverted ));
 sg13g2_inv_8 \drive_ph2.invert  (.Y(\drive_ph2.a_inverted ),
    .A(\drive_ph2.a_buffered ));
 sg13g2_buf_4 \drive_ph2.split  (.X(\drive_ph2.a_buffered ),
    .A(\drive_ph2.a ));
 sg13g2_buf_16 \drive_ph2.true_out  (.X(ph2),
    .A(\drive_ph2.a_buffered ));
 sg13g2_buf_16 \drive_tmb.comp_out  (.X(tmbb),
    .A(\drive_tmb.a_inverted ));
 sg13g2_inv_8 \drive_tmb.invert  (.Y(\drive_tmb.a_inverted ),
    .A(\drive_tmb.a_buffered ));
 sg13g2_buf_4 \drive_tmb.split  (.X(\drive_tmb.a_buffered ),
    .A(\drive_tmb.a ));
 sg13g2_buf_16 \drive_tmb.true_out  (.X(tmb),
    .A(\drive_tmb.a_buffered ));
 sg13g2_buf_16 \drive_tmo.comp_out  (.X(tmob),
    .A(\drive_tmo.a_inverted ));
 sg13g2_inv_8 \drive_tmo.invert  (.Y(\drive_tmo.a_inverted ),
    .A(\drive_tmo.a_buffered ));
 sg13g2_buf_4 \drive_tmo.split  (.X(\drive_tmo.a_buffered ),
    .A(\drive_tmo.a ));
 sg13g2_buf_16 \drive_tmo.true_out  (.X(tmo),
    .A(\drive_tmo.a_buffered ));
 sg13g2_buf_16 \drive_tmu.comp_out  (.X(tmub),
    .A(\drive_tmu.a_inverted ));
 sg13g2_inv_8 \drive_tmu.invert  (.Y(\drive_tmu.a_inverted ),
    .A(\drive_tmu.a_buffered ));
 sg13g2_buf_4 \drive_tmu.split  (.X(\drive_tmu.a_buffered ),
    .A(\drive_tmo.a ));
 sg13g2_buf_16 \drive_tmu.true_out  (.X(tmu),
    .A(\drive_tmu.a_buffered ));
 sg13g2_lgcp_1 gate_ck1 (.GATE(_0_),
    .CLK(clknet_1_1__leaf_ck1),
    .GCLK(ck1_gated));
 sg13g2_lgcp_1 gate_ck2 (.GATE(_1_),
    .CLK(ck2),
    .GCLK(ck2_gated));
 sg13g2_buf_1 input2 (.A(rst_n),
    .X(net1));
 sg13g2_buf_1 input3 (.A(tm[0]),
    .X(net2));
 sg13g2_buf_1 input4 (.A(tm[1]),
    .X(net3));
 sg13g2_dfrbpq_1 \mode[0]$_DFF_PN0_  (.RESET_B(\reset_pipe[1] ),
    .D(\tm_sync[0] ),
    .Q(\drive_tmo.a ),
    .CLK(clknet_1_1__leaf_ck1_regs));
 sg13g2_dfrbpq_1 \mode[1]$_DFF_PN0_  (.RESET_B(\reset_pipe[1] ),
    .D(\tm_sync[1] ),
    .Q(\drive_tmb.a ),
    .CLK(clknet_1_1__leaf_ck1_regs));
 sg13g2_dfrbpq_1 \reset_pipe[0]$_DFF_PN0_  (.RESET_B(net1),
    .D(net),
    .Q(\reset_pipe[0] ),
    .CLK(clknet_1_0__leaf_ck1_regs));
 sg13g2_tiehi \reset_pipe[0]$_DFF_PN0__1  (.L_HI(net));
 sg13g2_dfrbpq_1 \reset_pipe[1]$_DFF_PN0_  (.RESET_B(net1),
    .D(\reset_pipe[0] ),
    .Q(\reset_pipe[1] ),
    .CLK(clknet_1_0__leaf_ck1_regs));
 sg13g2_dfrbpq_1 \tm_meta[0]$_DFF_PN0_  (.RESET_B(\reset_pipe[1] ),
    .D(net2),
    .Q(\tm_meta[0] ),
    .CLK(clknet_1_0__leaf_ck1_regs));
 sg13g2_dfrbpq_1 \tm_meta[1]$_DFF_PN0_  (.RESET_B(\reset_pipe[1] ),
    .D(net3),
    .Q(\tm_meta[1] ),
    .CLK(clknet_1_0__leaf_ck1_regs));
 sg13g2_dfrbpq_1 \tm_sync[0]$_DFF_PN0_  (.RESET_B(\reset_pipe[1] ),
    .D(\tm_meta[0] ),
    .Q(\tm_sync[0] ),
    .CLK(clknet_1_1__leaf_ck1_regs));
 sg13g2_dfrbpq_1 \tm_sync[1]$_DFF_PN0_  (.RESET_B(\reset_pipe[1] ),
    .D(\tm_meta[1] ),
    .Q(\tm_sync[1] ),
    .CLK(clknet_1_1__leaf_ck1_regs));
endmodule
