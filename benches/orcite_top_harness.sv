`timescale 1ps / 1ps

// Orcite top bench harness
//
// Without plusargs the harness lets orcite_cal calibrate, then logs BitsLength bits at the held code.
// With +hold_code=N it holds code N (-255 to 255) through ovr_en and ovr_code from reset, and logs
// BitsLength bits after HoldLead cycles.

module orcite_top_harness (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       bit_in,
    output logic [7:0] trim_a,
    output logic [7:0] trim_b,
    output logic       finished
);

  localparam int CalLimit = 170;
  localparam int BitsLength = 100;
  localparam int HoldLead = 5;

  typedef enum logic [1:0] {
    PhaseCal,
    PhaseBits,
    PhaseDone
  } phase_t;

  phase_t     phase;
  logic       rnd;
  logic       cal_done;
  logic       cal_fail;
  integer     cycle;
  integer     count;
  integer     log_file;
  phase_t     logged_phase = PhaseCal;
  integer     hold_code = 0;
  logic       hold = 1'b0;
  logic [8:0] ovr_code = 9'd0;

  orcite_cal cal (
      .clk     (clk),
      .rst_n   (rst_n),
      .bit_in  (bit_in),
      .ovr_en  (hold),
      .ovr_code(ovr_code),
      .rnd     (rnd),
      .cal_done(cal_done),
      .cal_fail(cal_fail),
      .cal_code(),
      .trim_a  (trim_a),
      .trim_b  (trim_b)
  );

  function automatic string phase_name(input phase_t value);
    case (value)
      PhaseCal:  return hold ? "LEAD" : "CAL";
      PhaseBits: return "BITS";
      default:   return "DONE";
    endcase
  endfunction

  // Step the phases on the rising edge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= PhaseCal;
      count <= 0;
    end else begin
      case (phase)
        PhaseCal: begin
          if (hold ? cycle >= HoldLead : (cal_done || cycle >= CalLimit)) begin
            phase <= PhaseBits;
            count <= 0;
          end
        end
        PhaseBits: begin
          if (count == BitsLength - 1) phase <= PhaseDone;
          else count <= count + 1;
        end
        default: ;
      endcase
    end
  end

  // Read the held code, in sign and magnitude as ovr_code takes it, and open the log
  initial begin
    if ($value$plusargs("hold_code=%d", hold_code)) begin
      if (hold_code < -255 || hold_code > 255) $fatal(1, "orcite_top_harness: hold_code %0d outside -255 to 255", hold_code);
      hold = 1'b1;
      ovr_code = (hold_code < 0) ? {1'b1, 8'(-hold_code)} : {1'b0, 8'(hold_code)};
      $display("orcite_top_harness: holding code %0d", hold_code);
    end
    finished = 1'b0;
    log_file = $fopen("harness.log", "w");
    if (log_file == 0) $display("orcite_top_harness: cannot open harness.log");
    $fdisplay(log_file, "cycle time_ps rnd code cal_done cal_fail phase");
    $fflush(log_file);
    $display("orcite_top_harness: logging to harness.log");
  end

  // Count falling edges since reset release
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) cycle <= 0;
    else cycle <= cycle + 1;
  end

  // Log each falling edge once the engine has settled on it
  // The first DONE row carries rnd of the last calibrated bit, so the run stops only after it.
  always @(negedge clk) begin
    if (rst_n) begin
      #1;
      $fdisplay(log_file, "%0d %0.0f %0b %0d %0b %0b %s", cycle, $realtime, rnd,
                integer'(trim_a) - integer'(trim_b), cal_done, cal_fail, phase_name(phase));
      $fflush(log_file);
      if (phase != logged_phase) begin
        $display("orcite_top_harness: cycle %0d phase %s, code %0d, cal_done %0b, cal_fail %0b",
                 cycle, phase_name(phase), integer'(trim_a) - integer'(trim_b), cal_done, cal_fail);
        logged_phase = phase;
      end
      if (phase == PhaseDone) finished = 1'b1;
    end
  end

endmodule
