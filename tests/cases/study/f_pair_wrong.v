// Deliberately wrong copy of tests/cases/block/f_pair_routed.v, a test input of tests/test_study.py:
// A and B of f_cmos/u0_2 are exchanged, so f_cmos_F differs from its equation.
module f_pair (f_cmos_F,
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
    f_ptl_b3);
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

 urmux_tiehi \f_cmos/tie_hi_cell  (.HI(\f_cmos/tie_hi ));
 urmux_tielo \f_cmos/tie_lo_cell  (.LO(\f_cmos/tie_lo ));
 urmux_mux2_1 \f_cmos/u0_0  (.A(\f_cmos/tie_lo ),
    .B(\f_cmos/tie_hi ),
    .S(f_cmos_b3),
    .Y(\f_cmos/n0_0 ));
 urmux_mux2_1 \f_cmos/u0_1  (.A(\f_cmos/tie_lo ),
    .B(\f_cmos/n0_0 ),
    .S(f_cmos_a3),
    .Y(\f_cmos/n0_1 ));
 urmux_mux2_1 \f_cmos/u0_2  (.A(\f_cmos/tie_hi ),
    .B(\f_cmos/n0_1 ),
    .S(f_cmos_b2),
    .Y(\f_cmos/n0_2 ));
 urmux_mux2_1 \f_cmos/u0_3  (.A(\f_cmos/n0_1 ),
    .B(\f_cmos/n0_2 ),
    .S(f_cmos_a2),
    .Y(\f_cmos/n0_3 ));
 urmux_mux2_1 \f_cmos/u0_4  (.A(\f_cmos/n0_3 ),
    .B(\f_cmos/tie_hi ),
    .S(f_cmos_b1),
    .Y(\f_cmos/n0_4 ));
 urmux_mux2_1 \f_cmos/u0_5  (.A(\f_cmos/n0_3 ),
    .B(\f_cmos/n0_4 ),
    .S(f_cmos_a1),
    .Y(f_cmos_F));
 urmux_tiehi \f_ptl/tie_hi_cell  (.HI(\f_ptl/tie_hi ));
 urmux_tielo \f_ptl/tie_lo_cell  (.LO(\f_ptl/tie_lo ));
 urmux_mux2ptl_1 \f_ptl/u0_0  (.A(\f_ptl/tie_lo ),
    .B(\f_ptl/tie_hi ),
    .S(f_ptl_b3),
    .Y(\f_ptl/n0_0 ));
 urmux_mux2ptl_1 \f_ptl/u0_1  (.A(\f_ptl/tie_lo ),
    .B(\f_ptl/n0_0 ),
    .S(f_ptl_a3),
    .Y(\f_ptl/n0_1 ));
 urmux_mux2ptl_1 \f_ptl/u0_2  (.A(\f_ptl/n0_1 ),
    .B(\f_ptl/tie_hi ),
    .S(f_ptl_b2),
    .Y(\f_ptl/n0_2 ));
 urmux_mux2ptl_1 \f_ptl/u0_3  (.A(\f_ptl/n0_1 ),
    .B(\f_ptl/n0_2 ),
    .S(f_ptl_a2),
    .Y(\f_ptl/n0_3 ));
 urmux_mux2ptl_1 \f_ptl/u0_4  (.A(\f_ptl/n0_3 ),
    .B(\f_ptl/tie_hi ),
    .S(f_ptl_b1),
    .Y(\f_ptl/n0_4 ));
 urmux_mux2ptl_1 \f_ptl/u0_5  (.A(\f_ptl/n0_3 ),
    .B(\f_ptl/n0_4 ),
    .S(f_ptl_a1),
    .Y(f_ptl_F));
endmodule
