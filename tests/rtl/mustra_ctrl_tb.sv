`timescale 1ps/1ps

module mustra_ctrl_tb;

  localparam int PERIOD = 4000;
  localparam int NEVER = -1;
  localparam logic [6:0] OVERFLOW = 7'd127;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       hit = 1'b0;
  logic       comp = 1'b0;
  logic       chg;
  logic       dis;
  logic       rstc;
  logic       ready;
  logic [6:0] code;

  int  failures = 0;
  int  ready_rises = 0;
  int  dis_rises = 0;
  time chg_fall;
  time ready_fall;
  time rstc_fall;
  time rstc_rise;

  mustra_ctrl dut (.*);

  always #(PERIOD / 2) clk = !clk;

  // edge log
  always @(posedge ready) ready_rises++;
  always @(posedge dis) dis_rises++;
  always @(negedge chg) chg_fall = $time;
  always @(negedge ready) ready_fall = $time;
  always @(negedge rstc) rstc_fall = $time;
  always @(posedge rstc) rstc_rise = $time;

  // switch drives never overlap
  always @(chg or dis or rstc) begin
    #1;
    if ((chg && dis) || (chg && rstc) || (dis && rstc)) begin
      failures++;
      $display("fail at %0t: chg %b dis %b rstc %b together", $time, chg, dis, rstc);
    end
  end

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $display("fail at %0t: %s (chg %b dis %b rstc %b ready %b code %0d)",
               $time, what, chg, dis, rstc, ready, code);
    end
  endtask

  task automatic pulse_hit;
    hit = 1'b1;
    #1500 hit = 1'b0;
  endtask

  // comp_rise is counted from the hit, comp_fall in whole cycles from the
  // discharge start plus 1 ns, and NEVER leaves the comparator where it is
  task automatic convert(input int hit_phase, input int comp_rise, input int comp_fall,
                         input logic [6:0] expected, input int discharge_cycles,
                         input bit late_hits, input string name);
    time        t_hit;
    time        t_entry;
    time        t_end;
    time        t_ready;
    logic [6:0] old_code;
    int         rises;
    int         starts;

    @(posedge clk);
    #hit_phase;
    old_code = code;
    rises = ready_rises;
    starts = dis_rises;
    hit = 1'b1;
    t_hit = $time;
    #1;
    check(chg === 1'b1 && rstc === 1'b0 && ready === 1'b1 && dis === 1'b0,
          {name, ": charge starts at hit"});
    check(rstc_fall == t_hit, {name, ": rstc falls at hit"});
    fork
      #2500 hit = 1'b0;
      if (comp_rise != NEVER) #(comp_rise - 1) comp = 1'b1;
    join_none

    @(posedge dis);
    t_entry = $time;
    check(t_entry == t_hit - hit_phase + 2 * PERIOD,
          {name, ": discharge starts at the second clk edge after hit"});
    check(code === old_code, {name, ": code held through charge"});
    #1;
    check(chg === 1'b0 && ready === 1'b0 && rstc === 1'b0,
          {name, ": discharge outputs"});
    check(chg_fall == t_entry && ready_fall == t_entry,
          {name, ": chg and ready fall at the discharge start"});
    fork
      if (comp_fall != NEVER) #(comp_fall * PERIOD + 999) comp = 1'b0;
      if (late_hits) #(5 * PERIOD + 700) pulse_hit();
    join_none

    @(negedge dis);
    t_end = $time;
    check(t_end - t_entry == discharge_cycles * PERIOD, {name, ": discharge length"});
    #1;
    check(code === expected, {name, ": code at reset entry"});
    check(rstc === 1'b1 && ready === 1'b0 && chg === 1'b0, {name, ": reset outputs"});
    check(rstc_rise == t_end, {name, ": rstc rises with the end of discharge"});
    comp = 1'b0;
    if (late_hits) begin
      #(2 * PERIOD + 300);
      pulse_hit();
    end

    @(posedge ready);
    t_ready = $time;
    check(t_ready - t_end == 4 * PERIOD, {name, ": reset length"});
    check(code === expected, {name, ": code at ready rise"});

    repeat (10) @(posedge clk);
    #100;
    check(ready_rises == rises + 1 && dis_rises == starts + 1,
          {name, ": one ready edge and one discharge"});
    check(ready === 1'b1 && dis === 1'b0 && chg === 1'b0 && rstc === 1'b1,
          {name, ": idle afterwards"});
    $display("%s: code %0d, discharge %0d cycles, hit to ready %0d ps",
             name, code, (t_end - t_entry) / PERIOD, t_ready - t_hit);
  endtask

  initial begin
    #(3 * PERIOD + 300) rst_n = 1'b1;
    check(code === OVERFLOW && ready === 1'b1, "reset value");

    // comparator trips 1.5 ns after the hit and falls N cycles plus 1 ns
    // after the discharge start, which gives a code of N + 2
    convert(1700, 1500, 32, 7'd34, 35, 1'b0, "short");
    convert(300, 1500, 64, 7'd66, 67, 1'b0, "long");
    convert(3900, 1500, 20, 7'd22, 23, 1'b1, "late hits");

    // the state machine first sees above at the third discharge edge, and one
    // edge later
    convert(1000, 7000 + PERIOD / 2, 10, 7'd12, 13, 1'b0, "late comparator");
    convert(1000, 7000 + 3 * PERIOD / 2, NEVER, OVERFLOW, 3, 1'b0, "abort late");
    convert(1000, NEVER, NEVER, OVERFLOW, 3, 1'b0, "abort");
    convert(2100, 1500, NEVER, OVERFLOW, 128, 1'b0, "overflow");
    convert(2100, 1500, 124, 7'd126, 127, 1'b0, "largest code");

    // reset during a discharge
    @(posedge clk);
    #800 hit = 1'b1;
    #1000 comp = 1'b1;
    #1000 hit = 1'b0;
    repeat (8) @(posedge clk);
    #500 rst_n = 1'b0;
    #10;
    check(code === OVERFLOW && ready === 1'b1 && dis === 1'b0 && chg === 1'b0
          && rstc === 1'b1, "reset during discharge");
    #(2 * PERIOD) rst_n = 1'b1;
    comp = 1'b0;
    convert(2500, 1500, 40, 7'd42, 43, 1'b0, "after reset");

    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #5_000_000;
    $display("error: conversion test timed out");
    $fatal(1);
  end

endmodule
