module cp_ctrl (clk,
    en,
    pump_en,
    rdy,
    regulate,
    rst_n,
    skip);
 input clk;
 input en;
 output pump_en;
 output rdy;
 input regulate;
 input rst_n;
 input skip;

 wire _00_;
 wire \count[0] ;
 wire \gate.gclk ;

 sky130_fd_sc_hd__dlclkp_1 \gate.kit_gate  (.GATE(_00_),
    .GCLK(\gate.gclk ),
    .CLK(clk));
 sky130_fd_sc_hd__dfrtp_1 \count[0]$_DFFE_PN0P_  (.D(en),
    .Q(\count[0] ),
    .RESET_B(rst_n),
    .CLK(\gate.gclk ));
 sky130_fd_sc_hd__nor2_1 _10_ (.A(\count[0] ),
    .B(regulate),
    .Y(_00_));
 sky130_fd_sc_hd__buf_2 output5 (.A(\count[0] ),
    .X(pump_en));
 sky130_fd_sc_hd__buf_2 output6 (.A(skip),
    .X(rdy));
endmodule
