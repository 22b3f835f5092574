`timescale 1ps/1fs

module mustra_model_tb;

  localparam real PERIOD_PS = 4000.0;
  localparam real FIRST_EDGE_PS = 1000.0;
  localparam real RESET_RELEASE_PS = 10500.0;
  localparam real HIT_WIDTH_PS = 20000.0;
  localparam real CONVERSION_LIMIT_PS = 2.0e6;

  // the conversion bench's six intervals
  localparam real INTERVAL_FIRST_EDGE_PS = 49000.0;
  localparam real INTERVAL_SLOT_PS = 380000.0;
  real deltas_ps[6] = '{4005.0, 7995.0, 4800.0, 5600.0, 6400.0, 7200.0};

  // density hits are this many periods apart, plus a phase uniform over one period
  localparam int DENSITY_SPACING = 100;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       hit = 1'b0;
  logic       comp;
  logic       chg;
  logic       dis;
  logic       rstc;
  logic       ready;
  logic [6:0] code;

  mustra_ctrl ctrl (.*);
  mustra_analog analog (.chg, .dis, .rstc, .comp);

  // rising edges at FIRST_EDGE_PS + k x PERIOD_PS
  initial begin
    #(FIRST_EDGE_PS);
    forever begin
      clk = 1'b1;
      #(PERIOD_PS / 2.0);
      clk = 1'b0;
      #(PERIOD_PS / 2.0);
    end
  end

  initial #(RESET_RELEASE_PS) rst_n = 1'b1;

  // one conversion: READY falls, then rises with the new code
  bit   armed = 1'b0;
  bit   fell = 1'b0;
  bit   done = 1'b0;
  real  armed_ps;
  real  discharge_ps;
  real  trip_ps;
  int   ready_edge;
  int   result_code;

  always @(posedge dis) begin
    discharge_ps = $realtime;
    trip_ps = -1.0;
  end

  always @(negedge comp)
    if (dis === 1'b1 && trip_ps < 0.0) trip_ps = $realtime - discharge_ps;

  always @(negedge ready)
    if (armed) begin
      if (fell) $fatal(1, "READY fell twice in one conversion at %0.3f ps", $realtime);
      fell = 1'b1;
      ready_edge = $rtoi(($realtime - FIRST_EDGE_PS) / PERIOD_PS + 0.5);
    end

  always @(posedge ready)
    if (armed && fell) begin
      result_code = code;
      done = 1'b1;
    end

  always #(100000.0)
    if (armed && !done && $realtime - armed_ps > CONVERSION_LIMIT_PS)
      $fatal(1, "the hit at %0.3f ps made no conversion", armed_ps);

  task automatic convert(input real hit_ps);
    if (hit_ps < $realtime) $fatal(1, "hit at %0.3f ps comes before the last conversion ended", hit_ps);
    #(hit_ps - $realtime);
    armed = 1'b1;
    armed_ps = $realtime;
    fell = 1'b0;
    done = 1'b0;
    trip_ps = -1.0;
    hit = 1'b1;
    #(HIT_WIDTH_PS);
    hit = 1'b0;
    wait (done);
    armed = 1'b0;
  endtask

  // 64-bit linear congruential generator (Knuth's MMIX constants), top 53 bits as [0, 1)
  longint unsigned lcg_state;

  function automatic real uniform();
    lcg_state = lcg_state * 64'd6364136223846793005 + 64'd1442695040888963407;
    return real'(lcg_state >> 11) / 9007199254740992.0;
  endfunction

  initial begin
    int hits, seed, raw;
    string raw_path;
    real hit_ps;

    if ($test$plusargs("intervals")) begin
      for (int index = 0; index < 6; index++) begin
        convert(INTERVAL_FIRST_EDGE_PS + index * INTERVAL_SLOT_PS - deltas_ps[index]);
        $display("conversion %0d %0.3f %0d %0.3f", index + 1, deltas_ps[index], result_code, trip_ps);
      end
      $finish;
    end

    if ($value$plusargs("density=%d", hits)) begin
      if (hits < 1) $fatal(1, "+density needs a positive number of hits");
      if (!$value$plusargs("seed=%d", seed)) $fatal(1, "+density needs +seed=S");
      if (!$value$plusargs("raw=%s", raw_path)) $fatal(1, "+density needs +raw=FILE");
      raw = $fopen(raw_path, "w");
      if (raw == 0) $fatal(1, "cannot write %s", raw_path);
      lcg_state = seed;
      $fdisplay(raw, "mustra code density v1");
      $fdisplay(raw, "period_ps %0d", $rtoi(PERIOD_PS));
      $fdisplay(raw, "first_edge_ps %0d", $rtoi(FIRST_EDGE_PS));
      $fdisplay(raw, "hits %0d", hits);
      for (int index = 0; index < hits; index++) begin
        hit_ps = FIRST_EDGE_PS + (index + 1) * DENSITY_SPACING * PERIOD_PS + uniform() * PERIOD_PS;
        convert(hit_ps);
        $fdisplay(raw, "%0.3f %0d %0d", hit_ps, result_code, ready_edge);
      end
      $fdisplay(raw, "end");
      $fclose(raw);
      $display("density hits = %0d", hits);
      $finish;
    end

    $fatal(1, "give +intervals, or +density=N +seed=S +raw=FILE");
  end

endmodule
