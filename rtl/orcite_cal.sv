`timescale 1ns / 1ps

// Orcite offset calibration

module orcite_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       bit_in,
    input  logic       ovr_en,
    input  logic [8:0] ovr_code,
    output logic       rnd,
    output logic       cal_done,
    output logic       cal_fail,
    output logic [8:0] cal_code,
    output logic [7:0] trim_a,
    output logic [7:0] trim_b
);

  localparam logic [6:0] WindowLength = 7'd96;
  localparam logic [3:0] RailLimit = 4'd8;
  localparam logic signed [9:0] CodeMax = 10'sd255;
  localparam logic signed [9:0] CodeMin = -10'sd255;

  logic              clk_n;
  logic              search_clk;
  logic              skip;
  logic signed [8:0] code;
  logic [7:0]        step;
  logic              direction_up;
  logic              started;
  logic              window_open;
  logic [6:0]        window_count;
  logic signed [15:0] sum;
  logic [3:0]        rail_count;

  logic              advance;
  logic              change;
  logic [7:0]        step_next;
  logic signed [9:0] moved;
  logic signed [8:0] code_moved;
  logic              rail_push;
  logic              rail_fail;
  logic              window_start;
  logic              window_full;
  logic signed [8:0] code_average;
  logic signed [8:0] code_next;
  logic signed [8:0] code_applied;
  logic [7:0]        trim_a_next;
  logic [7:0]        trim_b_next;

  // Sample the resolved bit
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) rnd <= 1'b0;
    else rnd <= bit_in;
  end

  // Step the search
  assign advance      = !skip && !ovr_en && !cal_done;
  assign change       = started && (rnd != direction_up);
  assign step_next    = (change && step != 8'd1) ? step >> 1 : step;
  assign moved        = rnd ? 10'(code) + $signed({2'b00, step_next})
                            : 10'(code) - $signed({2'b00, step_next});
  assign code_moved   = (moved > CodeMax) ? 9'(CodeMax)
                      : (moved < CodeMin) ? 9'(CodeMin) : moved[8:0];
  assign rail_push    = (rnd && 10'(code) == CodeMax) || (!rnd && 10'(code) == CodeMin);
  assign rail_fail    = rail_push && rail_count == RailLimit - 4'd1;
  assign window_start = !window_open && change && step == 8'd1;
  assign window_full  = window_open && window_count == WindowLength;

  orcite_round96 average (
      .sum (sum),
      .code(code_average)
  );

  // Select the next code
  assign code_next = !advance    ? code
                   : rail_fail   ? code
                   : window_full ? code_average : code_moved;

  // Track override and completion on the free clock. Skip starts set because the
  // first rnd after reset release may still be its reset value, not a resolved bit.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      skip     <= 1'b1;
      cal_done <= 1'b0;
      cal_fail <= 1'b0;
    end else begin
      skip <= ovr_en;
      if (advance && (rail_fail || window_full)) cal_done <= 1'b1;
      if (advance && rail_fail) cal_fail <= 1'b1;
    end
  end

  // Gate the search clock after completion
  assign clk_n = ~clk;

  orcite_clock_gate search_gate (
      .clk      (clk_n),
      .enable   (!cal_done),
      .gated_clk(search_clk)
  );

  // Update the search on the falling clk edge
  always_ff @(posedge search_clk or negedge rst_n) begin
    if (!rst_n) begin
      code         <= '0;
      step         <= 8'd128;
      direction_up <= 1'b0;
      started      <= 1'b0;
      window_open  <= 1'b0;
      window_count <= '0;
      sum          <= '0;
      rail_count   <= '0;
    end else if (advance) begin
      code         <= code_next;
      step         <= step_next;
      direction_up <= rnd;
      started      <= 1'b1;
      rail_count   <= rail_push ? rail_count + 4'd1 : 4'd0;
      // Sum the codes applied after each window edge, starting at the first turn with a unit step
      if (window_start) begin
        window_open  <= 1'b1;
        window_count <= 7'd1;
        sum          <= 16'(code_next);
      end else if (window_open && !window_full) begin
        window_count <= window_count + 7'd1;
        sum          <= sum + 16'(code_next);
      end
    end
  end

  // Apply override or the next code
  assign code_applied = !ovr_en     ? code_next
                      : ovr_code[8] ? -$signed({1'b0, ovr_code[7:0]})
                                    : $signed({1'b0, ovr_code[7:0]});
  assign trim_a_next  = (code_applied > 0) ? code_applied[7:0] : 8'd0;
  assign trim_b_next  = (code_applied < 0) ? 8'(-code_applied) : 8'd0;

  // Pass the trim while clk is high and hold it through the evaluation
  always_latch begin
    if (!rst_n) begin
      trim_a = '0;
      trim_b = '0;
    end else if (clk) begin
      trim_a = trim_a_next;
      trim_b = trim_b_next;
    end
  end

  // Report the search code, which holds the converged code once cal_done is set
  assign cal_code = {code[8], code[8] ? 8'(-code) : code[7:0]};

endmodule
