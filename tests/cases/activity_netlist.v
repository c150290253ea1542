module dut (ref_clk);
 input ref_clk;
 sky130_fd_sc_hd__dfrtp_1 \count[0]$_DFF_PN0_  (.D(_00_),
    .Q(\count[0] ),
    .RESET_B(net1),
    .CLK(clknet_0_ref_clk));
 sky130_fd_sc_hd__dfrtp_1 \count[1]$_DFF_PN0_  (.D(_01_),
    .Q(\count[1] ),
    .RESET_B(net1),
    .CLK(clknet_0_ref_clk));
 sky130_fd_sc_hd__dfrtp_1 \flag$_DFFE_PN0P_  (.D(_02_),
    .Q(\flag[0] ),
    .RESET_B(net1),
    .CLK(clknet_0_ref_clk));
 sky130_fd_sc_hd__dfrtn_1 \sync.q$_DFF_NN0_  (.D(_03_),
    .Q(\sync.q ),
    .RESET_B(net1),
    .CLK(clknet_0_ref_clk));
 sky130_fd_sc_hd__dfxtp_1 \word[3]$_DFF_P_  (.D(_04_),
    .Q(\word[3] ),
    .CLK(clknet_0_ref_clk));
 sky130_fd_sc_hd__dfxtp_1 \word[1]$_DFF_P_  (.D(_05_),
    .Q(\word[1] ),
    .CLK(clknet_0_ref_clk));
 sky130_fd_sc_hd__dlygate4sd3_1 hold1 (.A(_06_),
    .X(_07_));
 sky130_fd_sc_hd__dfxtp_1 \spare$_DFF_P_  (.D(_08_),
    .Q(\spare ),
    .CLK(clknet_0_ref_clk));
endmodule
