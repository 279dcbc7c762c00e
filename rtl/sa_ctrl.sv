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
  logic [2:0] rises;
  logic       low2;
  logic       bit1;
  logic       bit0;
  logic       done;
  logic [2:0] code;
  logic signed [2:0] level;

  // Hold the conversion in reset while tracking
  assign clear = !RSTN || PHI1;

  // Count decisions on READY rising
  always_ff @(posedge READY or posedge clear) begin
    if (clear)
      rises <= 3'b000;
    else
      rises <= {rises[1:0], 1'b1};
  end

  // Store each decision on READY falling
  always_ff @(negedge READY or posedge clear) begin
    if (clear) begin
      low2 <= 1'b0;
      bit1 <= 1'b0;
      bit0 <= 1'b0;
      done <= 1'b0;
    end else begin
      case (rises)
        3'b001: begin
          low2 <= !DEC;
          bit1 <= 1'b1;
        end
        3'b011: begin
          bit1 <= DEC;
          bit0 <= 1'b1;
        end
        3'b111: begin
          bit0 <= DEC;
          done <= 1'b1;
        end
        default: ;
      endcase
    end
  end

  // Request while idle, up to the third READY
  // REQ falls on READY rising before rises[2] can change, and rises[2] is
  // settled long before the third READY falls, so REQ cannot pulse after the
  // third decision.
  assign REQ = !clear && !READY && !rises[2];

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
