module one_load (in, enable, out);
  input in;
  input enable;
  output out;
  wire near;

  pinv_dec_0 drive (.A(in), .Z(near));
  openram_dp_nand2_dec load (.A(near), .B(enable), .Z(out));
endmodule
