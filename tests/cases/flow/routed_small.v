module wakeup_sequencer (bias_en,
    clk,
    enable,
    ready,
    rst_n,
    sample_en,
    wait_cycles);
 output bias_en;
 input clk;
 input enable;
 output ready;
 input rst_n;
 output sample_en;
 input [3:0] wait_cycles;

 wire net1;
 wire \state$q ;

 sg13g2_fill_2 FILLER_0_0 ();
 sg13g2_buf_1 input1 (.A(enable),
    .X(net1));
 sg13g2_dfrbpq_1 \state$_DFF_PN0_  (.RESET_B(rst_n),
    .D(wait_cycles[2]),
    .Q(\state$q ),
    .CLK(clk));
 sg13g2_and2_1 _1_ (.A(net1),
    .B(\state$q ),
    .X(bias_en));
 sg13g2_inv_1 _2_ (.A(bias_en),
    .Y());
endmodule
