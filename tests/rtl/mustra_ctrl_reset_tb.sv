`timescale 1ps/1ps

module mustra_ctrl_reset_tb;

  localparam int PERIOD = 4000;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       hit;
  logic       comp;
  logic       chg;
  logic       dis;
  logic       rstc;
  logic       ready;
  logic [6:0] code;

  logic        checking = 1'b0;
  logic [10:0] unknown_bits = '0;
  int          samples = 0;

  mustra_ctrl dut (.*);

  always #(PERIOD / 2) clk = !clk;

  // every output bit that is ever unknown while checking is counted once
  always @(posedge clk or negedge clk)
    if (checking) begin
      #100;
      samples++;
      unknown_bits |= {$isunknown(chg), $isunknown(dis), $isunknown(rstc),
                       $isunknown(ready), $isunknown(code[6]), $isunknown(code[5]),
                       $isunknown(code[4]), $isunknown(code[3]), $isunknown(code[2]),
                       $isunknown(code[1]), $isunknown(code[0])};
    end

  task automatic conversion_start;
    @(posedge clk);
    #1300 hit = 1'b1;
    #1500 comp = 1'b1;
    #3000 hit = 1'b0;
  endtask

  initial begin
    // reset from time zero, with the other inputs still unknown
    rst_n = 1'b0;
    hit   = 1'bx;
    comp  = 1'bx;
    #500 checking = 1'b1;
    #1500 hit = 1'b0;
    comp = 1'b0;
    #(5 * PERIOD) rst_n = 1'b1;

    // one conversion after release
    conversion_start();
    repeat (12) @(posedge clk);
    #700 comp = 1'b0;
    wait (ready);
    repeat (4) @(posedge clk);

    // reset in the middle of a discharge
    conversion_start();
    repeat (6) @(posedge clk);
    #900 rst_n = 1'b0;
    #(3 * PERIOD) rst_n = 1'b1;
    comp = 1'b0;
    repeat (4) @(posedge clk);

    // reset during a charge
    @(posedge clk);
    #1300 hit = 1'b1;
    #500 rst_n = 1'b0;
    #(2 * PERIOD) rst_n = 1'b1;
    hit = 1'b0;
    repeat (6) @(posedge clk);

    // a conversion after the resets
    conversion_start();
    repeat (20) @(posedge clk);
    #700 comp = 1'b0;
    wait (ready);
    repeat (4) @(posedge clk);

    checking = 1'b0;
    $display("reset_samples = %0d", samples);
    $display("unknown_outputs = %0d", $countones(unknown_bits));
    $finish;
  end

  initial begin
    #2_000_000;
    $display("error: reset test timed out");
    $fatal(1);
  end

endmodule
