module toggle (clk, q);
  input clk;
  output q;
  wire n1;
  tiny_dff flop (
    .CLK(clk),
    .D(n1),
    .Q(q)
  );
  tiny_inv \back[0] (
    .A(q),
    .Y(n1)
  );
endmodule
