`timescale 1ps / 1ps

// Orcite top bench harness

module orcite_top_harness (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       bit_in,
    output logic [7:0] trim_a,
    output logic [7:0] trim_b,
    output logic       noise_en,
    output logic       finished
);

  localparam int CalLimit = 170;
  localparam int BitsLength = 100;
  localparam int SweepSpan = 8;
  localparam int SweepLength = 4 * SweepSpan + 2;

  typedef enum logic [1:0] {
    PhaseCal,
    PhaseBits,
    PhaseSweep,
    PhaseDone
  } phase_t;

  phase_t     phase;
  logic       ovr_en;
  logic [8:0] ovr_code;
  logic       rnd;
  logic       cal_done;
  logic       cal_fail;
  logic [8:0] cal_code;
  integer     cycle;
  integer     count;
  integer     final_code;
  integer     log_file;
  phase_t     logged_phase = PhaseCal;

  orcite_cal cal (
      .clk     (clk),
      .rst_n   (rst_n),
      .bit_in  (bit_in),
      .ovr_en  (ovr_en),
      .ovr_code(ovr_code),
      .rnd     (rnd),
      .cal_done(cal_done),
      .cal_fail(cal_fail),
      .cal_code(cal_code),
      .trim_a  (trim_a),
      .trim_b  (trim_b)
  );

  function automatic integer signed_code(input logic [8:0] value);
    return value[8] ? -integer'(value[7:0]) : integer'(value[7:0]);
  endfunction

  function automatic logic [8:0] side_magnitude(input integer value);
    integer limited;
    limited = (value > 255) ? 255 : (value < -255) ? -255 : value;
    return limited < 0 ? {1'b1, 8'(-limited)} : {1'b0, 8'(limited)};
  endfunction

  function automatic integer sweep_code(input integer center, input integer index);
    return (index <= 2 * SweepSpan) ? center - SweepSpan + index
                                    : center + SweepSpan - (index - 2 * SweepSpan - 1);
  endfunction

  function automatic string phase_name(input phase_t value);
    case (value)
      PhaseCal:   return "CAL";
      PhaseBits:  return "BITS";
      PhaseSweep: return "SWEEP";
      default:    return "DONE";
    endcase
  endfunction

  // Step the phases on the rising edge so override is steady at the falling edge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase      <= PhaseCal;
      count      <= 0;
      ovr_en     <= 1'b0;
      ovr_code   <= '0;
      noise_en   <= 1'b1;
      finished   <= 1'b0;
      final_code <= 0;
    end else begin
      case (phase)
        PhaseCal: begin
          if (cal_done || cycle >= CalLimit) begin
            phase <= PhaseBits;
            count <= 0;
          end
        end
        PhaseBits: begin
          if (count == BitsLength - 1) begin
            phase      <= PhaseSweep;
            count      <= 0;
            noise_en   <= 1'b0;
            ovr_en     <= 1'b1;
            final_code <= signed_code(cal_code);
            ovr_code   <= side_magnitude(sweep_code(signed_code(cal_code), 0));
          end else begin
            count <= count + 1;
          end
        end
        PhaseSweep: begin
          if (count == SweepLength - 1) begin
            phase    <= PhaseDone;
            finished <= 1'b1;
          end else begin
            count    <= count + 1;
            ovr_code <= side_magnitude(sweep_code(final_code, count + 1));
          end
        end
        default: ;
      endcase
    end
  end

  // Open the log
  initial begin
    log_file = $fopen("harness.log", "w");
    if (log_file == 0) $display("orcite_top_harness: cannot open harness.log");
    $fdisplay(log_file, "cycle time_ps rnd code cal_done cal_fail ovr_en noise_en phase");
    $fflush(log_file);
    $display("orcite_top_harness: logging to harness.log");
  end

  // Count falling edges since reset release
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) cycle <= 0;
    else cycle <= cycle + 1;
  end

  // Log each falling edge once the engine has settled on it
  always @(negedge clk) begin
    if (rst_n) begin
      #1;
      $fdisplay(log_file, "%0d %0.0f %0b %0d %0b %0b %0b %0b %s", cycle, $realtime, rnd,
                integer'(trim_a) - integer'(trim_b), cal_done, cal_fail, ovr_en, noise_en,
                phase_name(phase));
      $fflush(log_file);
      if (phase != logged_phase) begin
        $display("orcite_top_harness: cycle %0d phase %s, code %0d, cal_done %0b, cal_fail %0b",
                 cycle, phase_name(phase), integer'(trim_a) - integer'(trim_b), cal_done, cal_fail);
        logged_phase = phase;
      end
    end
  end

endmodule
