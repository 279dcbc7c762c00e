// SA control of the sub-ADC

module sa_ctrl (
  input  logic RSTN,
  input  logic PHI1,
  input  logic READY,
  input  logic DEC,
  output logic REQ,
  output logic B2,
  output logic B1,
  output logic B0,
  output logic B2N,
  output logic B1N,
  output logic B0N,
  output logic UP1,
  output logic UP2,
  output logic UP3,
  output logic DN1,
  output logic DN2,
  output logic DN3,
  output logic D2,
  output logic D1,
  output logic D0,
  output logic DONE
);

  // Every register clears to zero, so bit 2 is held inverted (its tracking
  // value is 1). A simulator that starts from zeros then agrees with the reset
  // state even when it sees no reset edge at time zero.
  logic       clear;
  logic [2:0] stored;
  logic [2:0] decided;
  logic       low2;
  logic       bit1;
  logic       bit0;
  logic       done;
  logic [2:0] code;
  logic signed [2:0] level;

  // Hold the conversion in reset while tracking
  assign clear = !RSTN || PHI1;

  // Store each decision on READY falling
  // The bank counts its own stores in thermometer code. A count kept on READY
  // rising would have to settle within READY's high time.
  always_ff @(negedge READY or posedge clear) begin
    if (clear) begin
      stored <= 3'b000;
      low2   <= 1'b0;
      bit1   <= 1'b0;
      bit0   <= 1'b0;
      done   <= 1'b0;
    end else begin
      stored <= {stored[1:0], 1'b1};
      case (stored)
        3'b000: begin
          low2 <= !DEC;
          bit1 <= 1'b1;
        end
        3'b001: begin
          bit1 <= DEC;
          bit0 <= 1'b1;
        end
        3'b011: begin
          bit0 <= DEC;
          done <= 1'b1;
        end
        default: ;
      endcase
    end
  end

  // Count decisions on READY rising
  always_ff @(posedge READY or posedge clear) begin
    if (clear)
      decided <= 3'b000;
    else
      decided <= {decided[1:0], 1'b1};
  end

  // Request while every decision is stored, up to the third
  // REQ rises through the registers that switch the DAC, so the request never
  // runs ahead of the DAC bits, and falls only once the count of decisions has
  // moved, so that count is settled before READY can fall. Each count moves one
  // bit at a time, so the comparison cannot glitch.
  assign REQ = !clear && (stored == decided) && !decided[2];

  // Drive the DAC
  assign code = {!low2, bit1, bit0};
  assign B2   = code[2];
  assign B1   = code[1];
  assign B0   = code[0];
  assign B2N  = !code[2];
  assign B1N  = !code[1];
  assign B0N  = !code[0];

  // Map the code to D, codes 6 and 7 both giving +3
  assign level = (code == 3'd7) ? 3'sd3 : $signed(code - 3'd3);

  // Show the result while DONE is high
  assign DONE = done;
  assign {D2, D1, D0} = done ? level : 3'd0;

  assign UP1 = done && (level >= 3'sd1);
  assign UP2 = done && (level >= 3'sd2);
  assign UP3 = done && (level >= 3'sd3);
  assign DN1 = done && (level <= -3'sd1);
  assign DN2 = done && (level <= -3'sd2);
  assign DN3 = done && (level <= -3'sd3);

endmodule
