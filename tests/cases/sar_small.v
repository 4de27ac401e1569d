module sar_cal (clk,
    cmp,
    done,
    ecg,
    en,
    ready,
    reset,
    strobe,
    code);
 input clk;
 input cmp;
 output done;
 input ecg;
 input en;
 input ready;
 output reset;
 output strobe;
 output [4:0] code;

 wire \en_sync[0] ;

 sg13g2_inv_1 _064_ (.Y(\en_sync[0] ),
    .A(en));
 sg13g2_buf_1 \done$_DFF_PN0_  (.A(\en_sync[0] ),
    .X(done));
 sg13g2_inv_1 clkload0 (.A(clk));
 sg13g2_buf_1 output1 (.A(ready),
    .X(code[4]));
endmodule
