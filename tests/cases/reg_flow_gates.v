module sadmpd_reg (csb,
    gain,
    gain_out,
    rstb,
    sclk,
    sdi,
    sdo,
    trim0,
    trim0_out,
    trim1,
    trim1_out,
    trim2,
    trim2_out,
    trim3,
    trim3_out,
    trim4,
    trim4_out,
    trim5,
    trim5_out);
 input csb;
 input gain;
 output gain_out;
 input rstb;
 input sclk;
 input sdi;
 output sdo;
 input trim0;
 output trim0_out;
 input trim1;
 output trim1_out;
 input trim2;
 output trim2_out;
 input trim3;
 output trim3_out;
 input trim4;
 output trim4_out;
 input trim5;
 output trim5_out;

 wire \word[0] ;
 wire w_0_;

 // inverted pin, then a select and a flip-flop with an unused output
 sg13g2_inv_1 _101_ (.Y(\word[0] ),
    .A(gain));
 sg13g2_mux2_1 \sel$_MUX_  (.A0(\word[0] ),
    .A1(w_0_),
    .S(csb),
    .X(gain_out));
 sg13g2_dfrbp_1 \shift[0]$_DFF_  (.CLK(sclk),
    .D(sdi),
    .Q(w_0_),
    .Q_N(),
    .RESET_B(rstb));
 sg13g2_tielo tie (.L_LO(sdo));
endmodule
