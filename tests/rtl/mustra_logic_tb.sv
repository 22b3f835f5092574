`timescale 1ps/1fs

module mustra_logic_tb;

  localparam realtime PERIOD = 4000.0;
  localparam realtime FIRST_EDGE = 1000.0;
  localparam realtime HIT_WIDTH = 1000.0;
  localparam logic [6:0] OVERFLOW = 7'd127;
  localparam int DENSITY_HITS = 4096;
  localparam int WHOLE_CODES_LEAST = 3;
  localparam int PRINTED_FAILURES = 20;

  // hit flip-flop and first hit synchroniser stage, both sky130_fd_sc_hd__dfrtp_1 in the kit's
  // tt_025C_1v80 Liberty: CLK to Q rising 323 ps (53 ps input slew, 3.5 fF load) and setup of a
  // rising D 57 ps (10 ps slews on CLK and D)
  localparam realtime HIT_CLK_TO_Q = 323.0;
  localparam realtime SYNC_SETUP = 57.0;
  // The RTL has no delays, so both go on the hit's path. The synchroniser then decides at the right
  // hit time, and every charge loses the same 57 ps, which calibration absorbs. Code density can't
  // see this aperture, so timestamps are checked against the hit's arrival at the decision.
  localparam realtime APERTURE = HIT_CLK_TO_Q + SYNC_SETUP;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       hit = 1'b0;
  logic       hit_delayed;
  wire        comp;
  logic       chg;
  logic       dis;
  logic       rstc;
  logic       ready;
  logic [6:0] code;

  assign #(APERTURE) hit_delayed = hit;

  mustra_ctrl dut (
    .clk   (clk),
    .rst_n (rst_n),
    .hit   (hit_delayed),
    .comp  (comp),
    .chg   (chg),
    .dis   (dis),
    .rstc  (rstc),
    .ready (ready),
    .code  (code)
  );

  mustra_analog analog (
    .chg  (chg),
    .dis  (dis),
    .rstc (rstc),
    .comp (comp)
  );

  // rising edge k at FIRST_EDGE + k * PERIOD
  initial begin
    #(FIRST_EDGE);
    forever begin
      clk = 1'b1;
      #(PERIOD / 2) clk = 1'b0;
      #(PERIOD / 2);
    end
  end

  function automatic int edge_count(realtime at);
    return int'((at - FIRST_EDGE) / PERIOD);
  endfunction

  function automatic realtime edge_time(int count);
    return FIRST_EDGE + count * PERIOD;
  endfunction

  function automatic real magnitude(real value);
    return value < 0 ? -value : value;
  endfunction

  // bookkeeping
  int  failures = 0;
  bit  watching = 1'b0;
  bit  calibrated = 1'b0;
  bit  expect_overflow = 1'b0;
  bit  accepted = 1'b0;
  bit  converting = 1'b0;
  real accepted_hit;
  real converting_hit;
  real ready_fall;
  int  converting_edge;
  int  code_changes;
  int  conversions = 0;
  int  lost_hits = 0;
  int  last_low_cycles;
  real worst_error = 0.0;

  // $random can't take an automatic seed in Icarus
  int  density_seed = 1;
  int  counts [0:126];
  int  binned = 0;
  real min_code;
  real max_code;
  real lsb;
  real cut;

  task automatic fail(input string what);
    failures++;
    if (failures <= PRINTED_FAILURES)
      $display("fail at %0.3f ns: %s", $realtime / 1000.0, what);
  endtask

  // a hit that reaches the synchroniser while idle starts a conversion, every other hit is lost
  always @(posedge hit_delayed)
    if (rst_n && ready === 1'b1 && !accepted) begin
      accepted = 1'b1;
      accepted_hit = $realtime - APERTURE;
    end else begin
      lost_hits++;
    end

  always @(negedge rst_n) accepted = 1'b0;

  // an accepted hit must make READY fall by the second rising edge after it
  always @(posedge clk)
    if (accepted && $realtime - (accepted_hit + APERTURE) > 2 * PERIOD + 1.0) begin
      fail($sformatf("hit at %0.3f ns made no READY fall", accepted_hit / 1000.0));
      accepted = 1'b0;
    end

  always @(negedge ready) begin
    if (!accepted)
      fail("READY fell with no hit waiting");
    converting = 1'b1;
    accepted = 1'b0;
    converting_hit = accepted_hit;
    converting_edge = edge_count($realtime);
    ready_fall = $realtime;
    code_changes = 0;
    conversions++;
    if (magnitude($realtime - edge_time(converting_edge)) > 0.001)
      fail("READY fell away from a rising clock edge");
    if (edge_time(converting_edge) - (converting_hit + APERTURE) < PERIOD
        || edge_time(converting_edge) - (converting_hit + APERTURE) > 2 * PERIOD)
      fail($sformatf("READY fell at edge %0d, not the second rising edge after the hit at %0.3f ns",
                     converting_edge, converting_hit / 1000.0));
  end

  always @(code)
    if (converting) code_changes++;
    else if (watching && rst_n) fail("CODE changed while READY was high");

  always @(posedge ready) begin
    // CODE and READY leave the same clock edge or reset, so look just after it
    #1;
    if (watching && !converting) begin
      fail("READY rose with no fall before it");
    end else if (watching) begin
      last_low_cycles = int'(($realtime - 1 - ready_fall) / PERIOD);
      converting = 1'b0;
      if (!rst_n) begin
        if (code !== OVERFLOW) fail($sformatf("CODE %0d after a reset, not 127", code));
      end else if (code_changes > 1) begin
        fail($sformatf("CODE changed %0d times in one conversion", code_changes));
      end else if (expect_overflow) begin
        if (code !== OVERFLOW) fail($sformatf("CODE %0d, not 127", code));
      end else if ($isunknown(code) || code == OVERFLOW) begin
        fail($sformatf("CODE %0d from a conversion that should have a code", code));
      end else if (!calibrated) begin
        counts[code]++;
        binned++;
      end else begin
        check_timestamp();
      end
    end
  end

  // t = C T - (CODE - MIN) LSB + T [CODE > CUT] with C = C_D - 1 - [CODE > CUT]; the fractional MIN
  // and MAX are lower bin edges, so CODE is taken at the middle of its bin
  task automatic check_timestamp;
    real centre;
    int  late;
    real stamp;
    real error;
    centre = code + 0.5;
    late = centre > cut;
    stamp = edge_time(converting_edge - 1 - late) - (centre - min_code) * lsb + late * PERIOD;
    error = (stamp - (converting_hit + APERTURE)) / lsb;
    if (magnitude(error) > magnitude(worst_error)) worst_error = error;
    if (magnitude(error) > 1.0)
      fail($sformatf("timestamp %0.1f ps off the hit at %0.3f ns, %0.2f LSB (CODE %0d, C_D %0d)",
                     stamp - converting_hit - APERTURE, converting_hit / 1000.0, error, code,
                     converting_edge));
  endtask

  always @(posedge clk)
    if (watching) begin
      #100;
      if ($isunknown(chg) || $isunknown(dis) || $isunknown(rstc) || $isunknown(ready) || $isunknown(code))
        fail("unknown output");
    end

  // stimulus
  task automatic pulse_at(input real pad_time);
    fork
      begin
        #(pad_time - $realtime) hit = 1'b1;
        #(HIT_WIDTH) hit = 1'b0;
      end
    join_none
  endtask

  task automatic wait_idle;
    fork
      begin
        fork
          wait (ready === 1'b1 && !accepted && !converting && !hit && !hit_delayed);
          begin
            #(300 * PERIOD);
            fail("the converter never went idle");
            accepted = 1'b0;
            converting = 1'b0;
          end
        join_any
        disable fork;
      end
    join
  endtask

  // one hit reaching the synchroniser at `offset` after a rising edge a few cycles ahead
  task automatic convert(input real offset);
    wait_idle();
    #(edge_time(edge_count($realtime) + 3) + offset - APERTURE - $realtime);
    hit = 1'b1;
    #(HIT_WIDTH) hit = 1'b0;
    wait_idle();
  endtask

  task automatic calibrate;
    int  lowest;
    int  highest;
    real mean;
    real dnl;
    real worst_dnl;

    for (int count = 0; count < 127; count++) counts[count] = 0;
    for (int index = 0; index < DENSITY_HITS; index++)
      convert(({$random(density_seed)} % 4_000_000) / 1000.0);

    lowest = 127;
    highest = -1;
    for (int count = 0; count < 127; count++)
      if (counts[count] > 0) begin
        if (count < lowest) lowest = count;
        highest = count;
      end
    if (highest - lowest - 1 < WHOLE_CODES_LEAST) begin
      fail($sformatf("code density spans codes %0d to %0d, too few to calibrate", lowest, highest));
      finish();
    end

    mean = 0.0;
    for (int count = lowest + 1; count < highest; count++) mean += counts[count];
    mean /= highest - lowest - 1;
    min_code = lowest + 1 - counts[lowest] / mean;
    max_code = highest + counts[highest] / mean;
    lsb = PERIOD / (max_code - min_code);
    cut = (max_code + min_code) / 2;
    worst_dnl = 0.0;
    for (int count = lowest + 1; count < highest; count++) begin
      dnl = counts[count] / mean - 1;
      if (magnitude(dnl) > magnitude(worst_dnl)) worst_dnl = dnl;
    end
    calibrated = 1'b1;
    $display("calibration: %0d hits, MIN %0.3f, MAX %0.3f, LSB %0.2f ps, CUT %0.2f, worst DNL %0.2f LSB",
             binned, min_code, max_code, lsb, cut, worst_dnl);
  endtask

  task automatic report(input string section, input int first_conversion, input int first_lost);
    $display("%s: %0d conversions, %0d hits lost, worst timestamp error %0.2f LSB",
             section, conversions - first_conversion, lost_hits - first_lost, worst_error);
    worst_error = 0.0;
  endtask

  task automatic finish;
    $display("failures = %0d", failures);
    $finish;
  endtask

  task automatic expect_counts(input int first_conversion, input int first_lost, input int made,
                               input int lost, input string what);
    if (conversions - first_conversion != made || lost_hits - first_lost != lost)
      fail($sformatf("%s: %0d conversions and %0d hits lost, not %0d and %0d", what,
                     conversions - first_conversion, lost_hits - first_lost, made, lost));
  endtask

  task automatic reset_outputs(input string what);
    if (ready !== 1'b1 || code !== OVERFLOW || chg !== 1'b0 || dis !== 1'b0 || rstc !== 1'b1)
      fail($sformatf("after a reset in %s: ready %b code %0d chg %b dis %b rstc %b", what, ready, code,
                     chg, dis, rstc));
  endtask

  initial begin
    int  first_conversion;
    int  first_lost;
    int  section_conversion;
    int  section_lost;
    real entry;

    // power-on reset, from an unknown level so that every asynchronous clear sees an edge
    #1 rst_n = 1'b0;
    #(3 * PERIOD + 1234.5) rst_n = 1'b1;
    #(PERIOD);
    watching = 1'b1;
    reset_outputs("power-on");

    calibrate();

    // hit phases in 1 ps steps across the rising edge, where C_D steps, and the falling edge, near CUT
    first_conversion = conversions;
    first_lost = lost_hits;
    for (int offset = -60; offset <= 60; offset++) convert(PERIOD + offset);
    report("rising edge sweep", first_conversion, first_lost);
    expect_counts(first_conversion, first_lost, 121, 0, "rising edge sweep");

    first_conversion = conversions;
    first_lost = lost_hits;
    for (int offset = -60; offset <= 60; offset++) convert(PERIOD / 2 + offset);
    report("falling edge sweep", first_conversion, first_lost);
    expect_counts(first_conversion, first_lost, 121, 0, "falling edge sweep");

    // frames 67.2 ns apart, so most hits fall into a conversion and must vanish
    wait_idle();
    first_conversion = conversions;
    first_lost = lost_hits;
    entry = $realtime + 2 * PERIOD + 0.37;
    for (int frame = 0; frame < 300; frame++) begin
      pulse_at(entry + frame * 67_200.0);
      #(67_200.0);
    end
    wait_idle();
    report("frames 67.2 ns apart", first_conversion, first_lost);
    expect_counts(first_conversion, first_lost, conversions - first_conversion,
                  300 - (conversions - first_conversion), "frames 67.2 ns apart");
    if (conversions - first_conversion < 40 || conversions - first_conversion > 150)
      fail($sformatf("%0d conversions from 300 frames", conversions - first_conversion));

    // one hit in each of CHARGE, DISCHARGE and RESET after the hit that started the conversion
    first_conversion = conversions;
    first_lost = lost_hits;
    for (int phase = 0; phase < 4; phase++) begin
      wait_idle();
      pulse_at(edge_time(edge_count($realtime) + 3) + 700.0 * phase + 111.1 - APERTURE);
      @(posedge hit_delayed);
      pulse_at($realtime + 2500.0 - APERTURE);
      @(negedge ready);
      pulse_at($realtime + 50_000.0 - APERTURE);
      @(negedge dis);
      pulse_at($realtime + 7_000.0 - APERTURE);
      wait_idle();
    end
    report("hits in every state", first_conversion, first_lost);
    expect_counts(first_conversion, first_lost, 4, 12, "hits in every state");

    // hits across IDLE entry, which is READY's rise four cycles after the discharge ends
    section_conversion = conversions;
    section_lost = lost_hits;
    for (int offset = -2000; offset <= 2000; offset += (offset >= -60 && offset < 60) ? 1 : 485) begin
      if (offset == 0) continue;
      wait_idle();
      first_conversion = conversions;
      first_lost = lost_hits;
      pulse_at(edge_time(edge_count($realtime) + 3) + 1500.0 - APERTURE);
      @(negedge dis);
      entry = $realtime + 4 * PERIOD;
      pulse_at(entry + offset - APERTURE);
      wait_idle();
      #(3 * PERIOD);
      wait_idle();
      expect_counts(first_conversion, first_lost, offset > 0 ? 2 : 1, offset > 0 ? 0 : 1,
                    $sformatf("hit %0d ps from IDLE entry", offset));
    end
    report("hits across IDLE entry", section_conversion, section_lost);

    // a comparator that never reports CAP above VSTART, then one stuck above it
    first_conversion = conversions;
    first_lost = lost_hits;
    force comp = 1'b0;
    expect_overflow = 1'b1;
    convert(2100.0);
    if (last_low_cycles != 7) fail($sformatf("held comparator: READY low for %0d cycles, not 3 + 4", last_low_cycles));
    release comp;
    expect_overflow = 1'b0;
    convert(2100.0);

    force comp = 1'b1;
    expect_overflow = 1'b1;
    convert(2100.0);
    if (last_low_cycles != 132) fail($sformatf("stuck comparator: READY low for %0d cycles, not 128 + 4", last_low_cycles));
    expect_overflow = 1'b0;
    release comp;
    convert(2100.0);
    report("held and stuck comparator", first_conversion, first_lost);
    expect_counts(first_conversion, first_lost, 4, 0, "held and stuck comparator");

    // reset in every state, then a conversion that must be right
    first_conversion = conversions;
    first_lost = lost_hits;
    for (int state = 0; state < 4; state++) begin
      wait_idle();
      if (state > 0) pulse_at(edge_time(edge_count($realtime) + 3) + 2900.0 - APERTURE);
      case (state)
        0: #(PERIOD / 3);
        1: begin @(posedge hit_delayed); #(1500.0); end
        2: begin @(negedge ready); #(20_000.0); end
        3: begin @(negedge dis); #(5_000.0); end
      endcase
      rst_n = 1'b0;
      #(1.5 * PERIOD + 333.0) rst_n = 1'b1;
      #(PERIOD);
      reset_outputs(state == 0 ? "IDLE" : state == 1 ? "CHARGE" : state == 2 ? "DISCHARGE" : "RESET");
      convert(1800.0);
    end
    report("reset in every state", first_conversion, first_lost);
    expect_counts(first_conversion, first_lost, 6, 0, "reset in every state");

    wait_idle();
    if (accepted || converting) fail("a conversion is still open at the end");
    finish();
  end

  initial begin
    #(2_000_000_000.0);
    $display("error: logic bench timed out");
    $fatal(1);
  end

endmodule
