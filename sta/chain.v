// Chain of the sample cells timed by OpenSTA and simulated by ngspice.
module chain (in, out);
  input in;
  output out;
  wire n1, n2, n3, n4;

  BUFx8_ASAP7_75t_R u1 (.A(in), .Y(n1));
  NAND3xp33_ASAP7_75t_R u2 (.A(n1), .B(1'b1), .C(1'b1), .Y(n2));
  NAND3xp33_ASAP7_75t_R u3 (.A(1'b1), .B(n2), .C(1'b1), .Y(n3));
  NAND3xp33_ASAP7_75t_R u4 (.A(1'b1), .B(1'b1), .C(n3), .Y(n4));
  BUFx8_ASAP7_75t_R u5 (.A(n4), .Y(out));
endmodule
