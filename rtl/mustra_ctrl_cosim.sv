`timescale 1ps/1ps

module mustra_ctrl_cosim (
  input  logic [3:0]  in_bus,
  output logic [10:0] out_bus
);

  logic       chg;
  logic       dis;
  logic       rstc;
  logic       ready;
  logic [6:0] code;

  mustra_ctrl ctrl (
    .clk   (in_bus[3]),
    .rst_n (in_bus[2]),
    .hit   (in_bus[1]),
    .comp  (in_bus[0]),
    .chg   (chg),
    .dis   (dis),
    .rstc  (rstc),
    .ready (ready),
    .code  (code)
  );

  // The reset command leaves active low. Every bridge output is 0 at the operating point,
  // which then means IDLE with CAP held at VSTART rather than CAP floating.
  assign out_bus = {chg, dis, !rstc, ready, code};

endmodule
