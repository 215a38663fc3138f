// Flat netlist of tests/cases/block/f_trio.toml in the form of OpenROAD's write_verilog (as 6_final.v), port buffers included, a test input of tests/test_block.py
module f_trio (f_bus,
    f_bus_te_b_f_cmos,
    f_bus_te_b_f_ptl,
    f_bus_te_b_f_tg,
    f_cmos_F,
    f_cmos_a1,
    f_cmos_a2,
    f_cmos_a3,
    f_cmos_b1,
    f_cmos_b2,
    f_cmos_b3,
    f_ptl_F,
    f_ptl_a1,
    f_ptl_a2,
    f_ptl_a3,
    f_ptl_b1,
    f_ptl_b2,
    f_ptl_b3,
    f_tg_F,
    f_tg_a1,
    f_tg_a2,
    f_tg_a3,
    f_tg_b1,
    f_tg_b2,
    f_tg_b3);
 output f_bus;
 input f_bus_te_b_f_cmos;
 input f_bus_te_b_f_ptl;
 input f_bus_te_b_f_tg;
 output f_cmos_F;
 input f_cmos_a1;
 input f_cmos_a2;
 input f_cmos_a3;
 input f_cmos_b1;
 input f_cmos_b2;
 input f_cmos_b3;
 output f_ptl_F;
 input f_ptl_a1;
 input f_ptl_a2;
 input f_ptl_a3;
 input f_ptl_b1;
 input f_ptl_b2;
 input f_ptl_b3;
 output f_tg_F;
 input f_tg_a1;
 input f_tg_a2;
 input f_tg_a3;
 input f_tg_b1;
 input f_tg_b2;
 input f_tg_b3;

 wire net1;
 wire net2;
 wire net3;
 wire net4;
 wire net5;
 wire net6;
 wire net7;
 wire net8;
 wire net9;
 wire net10;
 wire net11;
 wire net12;
 wire net13;
 wire net14;
 wire net15;
 wire net16;
 wire net17;
 wire net18;
 wire net19;
 wire net20;
 wire net21;
 wire net22;
 wire net23;
 wire net24;
 wire net25;
 wire \f_cmos/n0_0 ;
 wire \f_cmos/n0_1 ;
 wire \f_cmos/n0_2 ;
 wire \f_cmos/n0_3 ;
 wire \f_cmos/n0_4 ;
 wire \f_cmos/tie_hi ;
 wire \f_cmos/tie_lo ;
 wire \f_ptl/n0_0 ;
 wire \f_ptl/n0_1 ;
 wire \f_ptl/n0_2 ;
 wire \f_ptl/n0_3 ;
 wire \f_ptl/n0_4 ;
 wire \f_ptl/tie_hi ;
 wire \f_ptl/tie_lo ;
 wire \f_tg/n0_0 ;
 wire \f_tg/n0_1 ;
 wire \f_tg/n0_2 ;
 wire \f_tg/n0_3 ;
 wire \f_tg/n0_4 ;
 wire \f_tg/tie_hi ;
 wire \f_tg/tie_lo ;

 urmux_buf_2 input1 (.A(f_bus_te_b_f_cmos),
    .Y(net1));
 urmux_buf_2 input2 (.A(f_bus_te_b_f_ptl),
    .Y(net2));
 urmux_buf_2 input3 (.A(f_bus_te_b_f_tg),
    .Y(net3));
 urmux_buf_2 input4 (.A(f_cmos_a1),
    .Y(net4));
 urmux_buf_2 input5 (.A(f_cmos_a2),
    .Y(net5));
 urmux_buf_2 input6 (.A(f_cmos_a3),
    .Y(net6));
 urmux_buf_2 input7 (.A(f_cmos_b1),
    .Y(net7));
 urmux_buf_2 input8 (.A(f_cmos_b2),
    .Y(net8));
 urmux_buf_2 input9 (.A(f_cmos_b3),
    .Y(net9));
 urmux_buf_2 input10 (.A(f_ptl_a1),
    .Y(net10));
 urmux_buf_2 input11 (.A(f_ptl_a2),
    .Y(net11));
 urmux_buf_2 input12 (.A(f_ptl_a3),
    .Y(net12));
 urmux_buf_2 input13 (.A(f_ptl_b1),
    .Y(net13));
 urmux_buf_2 input14 (.A(f_ptl_b2),
    .Y(net14));
 urmux_buf_2 input15 (.A(f_ptl_b3),
    .Y(net15));
 urmux_buf_2 input16 (.A(f_tg_a1),
    .Y(net16));
 urmux_buf_2 input17 (.A(f_tg_a2),
    .Y(net17));
 urmux_buf_2 input18 (.A(f_tg_a3),
    .Y(net18));
 urmux_buf_2 input19 (.A(f_tg_b1),
    .Y(net19));
 urmux_buf_2 input20 (.A(f_tg_b2),
    .Y(net20));
 urmux_buf_2 input21 (.A(f_tg_b3),
    .Y(net21));
 urmux_buf_2 output22 (.A(net22),
    .Y(f_bus));
 urmux_buf_2 output23 (.A(net23),
    .Y(f_cmos_F));
 urmux_buf_2 output24 (.A(net24),
    .Y(f_ptl_F));
 urmux_buf_2 output25 (.A(net25),
    .Y(f_tg_F));
 urmux_tiehi \f_cmos/tie_hi_cell  (.HI(\f_cmos/tie_hi ));
 urmux_tielo \f_cmos/tie_lo_cell  (.LO(\f_cmos/tie_lo ));
 urmux_mux2_1 \f_cmos/u0_0  (.A(\f_cmos/tie_lo ),
    .B(\f_cmos/tie_hi ),
    .S(net9),
    .Y(\f_cmos/n0_0 ));
 urmux_mux2_1 \f_cmos/u0_1  (.A(\f_cmos/tie_lo ),
    .B(\f_cmos/n0_0 ),
    .S(net6),
    .Y(\f_cmos/n0_1 ));
 urmux_mux2_1 \f_cmos/u0_2  (.A(\f_cmos/n0_1 ),
    .B(\f_cmos/tie_hi ),
    .S(net8),
    .Y(\f_cmos/n0_2 ));
 urmux_mux2_1 \f_cmos/u0_3  (.A(\f_cmos/n0_1 ),
    .B(\f_cmos/n0_2 ),
    .S(net5),
    .Y(\f_cmos/n0_3 ));
 urmux_mux2_1 \f_cmos/u0_4  (.A(\f_cmos/n0_3 ),
    .B(\f_cmos/tie_hi ),
    .S(net7),
    .Y(\f_cmos/n0_4 ));
 urmux_mux2_1 \f_cmos/u0_5  (.A(\f_cmos/n0_3 ),
    .B(\f_cmos/n0_4 ),
    .S(net4),
    .Y(net23));
 urmux_tiehi \f_ptl/tie_hi_cell  (.HI(\f_ptl/tie_hi ));
 urmux_tielo \f_ptl/tie_lo_cell  (.LO(\f_ptl/tie_lo ));
 urmux_mux2ptl_1 \f_ptl/u0_0  (.A(\f_ptl/tie_lo ),
    .B(\f_ptl/tie_hi ),
    .S(net15),
    .Y(\f_ptl/n0_0 ));
 urmux_mux2ptl_1 \f_ptl/u0_1  (.A(\f_ptl/tie_lo ),
    .B(\f_ptl/n0_0 ),
    .S(net12),
    .Y(\f_ptl/n0_1 ));
 urmux_mux2ptl_1 \f_ptl/u0_2  (.A(\f_ptl/n0_1 ),
    .B(\f_ptl/tie_hi ),
    .S(net14),
    .Y(\f_ptl/n0_2 ));
 urmux_mux2ptl_1 \f_ptl/u0_3  (.A(\f_ptl/n0_1 ),
    .B(\f_ptl/n0_2 ),
    .S(net11),
    .Y(\f_ptl/n0_3 ));
 urmux_mux2ptl_1 \f_ptl/u0_4  (.A(\f_ptl/n0_3 ),
    .B(\f_ptl/tie_hi ),
    .S(net13),
    .Y(\f_ptl/n0_4 ));
 urmux_mux2ptl_1 \f_ptl/u0_5  (.A(\f_ptl/n0_3 ),
    .B(\f_ptl/n0_4 ),
    .S(net10),
    .Y(net24));
 urmux_tiehi \f_tg/tie_hi_cell  (.HI(\f_tg/tie_hi ));
 urmux_tielo \f_tg/tie_lo_cell  (.LO(\f_tg/tie_lo ));
 urmux_mux2tg_1 \f_tg/u0_0  (.A(\f_tg/tie_lo ),
    .B(\f_tg/tie_hi ),
    .S(net21),
    .Y(\f_tg/n0_0 ));
 urmux_mux2tg_1 \f_tg/u0_1  (.A(\f_tg/tie_lo ),
    .B(\f_tg/n0_0 ),
    .S(net18),
    .Y(\f_tg/n0_1 ));
 urmux_mux2tg_1 \f_tg/u0_2  (.A(\f_tg/n0_1 ),
    .B(\f_tg/tie_hi ),
    .S(net20),
    .Y(\f_tg/n0_2 ));
 urmux_mux2tg_1 \f_tg/u0_3  (.A(\f_tg/n0_1 ),
    .B(\f_tg/n0_2 ),
    .S(net17),
    .Y(\f_tg/n0_3 ));
 urmux_mux2tg_1 \f_tg/u0_4  (.A(\f_tg/n0_3 ),
    .B(\f_tg/tie_hi ),
    .S(net19),
    .Y(\f_tg/n0_4 ));
 urmux_mux2tg_1 \f_tg/u0_5  (.A(\f_tg/n0_3 ),
    .B(\f_tg/n0_4 ),
    .S(net16),
    .Y(net25));
 urmux_ebufn_2 f_bus_driver_f_cmos (.A(net23),
    .TE_B(net1),
    .Z(net22));
 urmux_ebufn_2 f_bus_driver_f_ptl (.A(net24),
    .TE_B(net2),
    .Z(net22));
 urmux_ebufn_2 f_bus_driver_f_tg (.A(net25),
    .TE_B(net3),
    .Z(net22));
endmodule
