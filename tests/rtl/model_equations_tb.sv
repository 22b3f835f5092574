`timescale 1ps/1fs

// cap's voltage through one conversion, sampled for the python copy of the equations
module model_equations_tb;

  localparam real IDLE_PS = 2000.0;
  localparam real STEP_PS = 250.0;
  localparam real OFFSET_PS = 0.37;

  logic chg = 1'b0;
  logic dis = 1'b0;
  logic rstc = 1'b1;
  logic comp;

  mustra_analog analog (.chg, .dis, .rstc, .comp);

  real charge_ps, discharge_ps, settle_ps;

  // samples off the event times, so that no sample shares a time step with a switch
  task automatic sample_until(input real stop_ps);
    while ($realtime + STEP_PS < stop_ps) begin
      #(STEP_PS);
      $display("sample %.3f %.9f", $realtime - IDLE_PS, analog.cap_voltage());
    end
    #(stop_ps - $realtime);
  endtask

  initial begin
    if (!$value$plusargs("charge_ps=%f", charge_ps)) $fatal(1, "no +charge_ps");
    if (!$value$plusargs("discharge_ps=%f", discharge_ps)) $fatal(1, "no +discharge_ps");
    if (!$value$plusargs("settle_ps=%f", settle_ps)) $fatal(1, "no +settle_ps");
    #(IDLE_PS - OFFSET_PS);
    // charge command and reset release together, as the logic gives them
    #(OFFSET_PS);
    chg = 1'b1;
    rstc = 1'b0;
    #(OFFSET_PS);
    sample_until(IDLE_PS + charge_ps);
    chg = 1'b0;
    dis = 1'b1;
    sample_until(IDLE_PS + charge_ps + discharge_ps);
    dis = 1'b0;
    rstc = 1'b1;
    sample_until(IDLE_PS + charge_ps + discharge_ps + settle_ps);
    $finish;
  end

endmodule
