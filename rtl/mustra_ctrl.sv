`timescale 1ps/1ps

module mustra_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       hit,
  input  logic       comp,
  output logic       chg,
  output logic       dis,
  output logic       rstc,
  output logic       ready,
  output logic [6:0] code
);

  localparam logic [6:0] CODE_OVERFLOW = 7'd127;
  localparam logic [6:0] ABORT_COUNT = 7'd2;
  localparam logic [6:0] RESET_COUNT = 7'd3;

  logic       hit_clear;
  logic       hit_seen;
  logic       hit_sync;
  logic       comp_meta;
  logic       comp_sync;
  logic       above_seen;
  logic       idle;
  logic       discharging;
  logic       resetting;
  logic [6:0] count;

  // hit flip-flop
  // hit_seen stays set through DISCHARGE and is held clear through RESET, so
  // a hit during a conversion is lost and makes no READY edge
  assign hit_clear = !rst_n || resetting;

  always_ff @(posedge hit or posedge hit_clear)
    if (hit_clear) hit_seen <= 1'b0;
    else           hit_seen <= 1'b1;

  // synchronisers
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      hit_sync  <= 1'b0;
      comp_meta <= 1'b0;
      comp_sync <= 1'b0;
    end else begin
      hit_sync  <= hit_seen;
      comp_meta <= comp;
      comp_sync <= comp_meta;
    end

  // state machine, counter and code
  // one flip-flop for each state, because hit_clear and chg are decoded from
  // them and must not glitch
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      idle        <= 1'b1;
      discharging <= 1'b0;
      resetting   <= 1'b0;
      above_seen  <= 1'b0;
      count       <= 7'd0;
      code        <= CODE_OVERFLOW;
    end else if (idle) begin
      if (hit_sync) begin
        idle        <= 1'b0;
        discharging <= 1'b1;
        above_seen  <= 1'b0;
        count       <= 7'd0;
      end
    end else if (discharging) begin
      count <= count + 7'd1;
      if (comp_sync) above_seen <= 1'b1;

      if (above_seen && !comp_sync) begin
        discharging <= 1'b0;
        resetting   <= 1'b1;
        count       <= 7'd0;
        code        <= count;
      end else if (count == CODE_OVERFLOW
                   || (!above_seen && !comp_sync && count == ABORT_COUNT)) begin
        discharging <= 1'b0;
        resetting   <= 1'b1;
        count       <= 7'd0;
        code        <= CODE_OVERFLOW;
      end
    end else if (resetting) begin
      count <= count + 7'd1;
      if (count == RESET_COUNT) begin
        resetting <= 1'b0;
        idle      <= 1'b1;
      end
    end

  // outputs
  // chg falls with the idle register at the edge that starts the discharge,
  // never through the first synchroniser stage
  assign chg   = hit_seen && idle;
  assign dis   = discharging;
  // the reset switch is closed from RESET entry until the next hit
  assign rstc  = !hit_seen;
  assign ready = idle;

endmodule
