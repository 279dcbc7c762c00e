// SA control power-up reset test

`timescale 1ps / 1ps

// One power-up with PHI1 and READY unknown or low until the clock and the
// comparator settle, and RSTN released in tracking or in conversion
module power_up #(
  parameter bit PHI1_UNKNOWN = 1,
  parameter bit READY_UNKNOWN = 1,
  parameter bit RELEASE_IN_TRACKING = 1
) (
  output int unknown
);

  localparam int SETTLE = 10000;
  localparam int RELEASE = 50000;
  localparam int TRACK = 20000;

  logic RSTN, PHI1, READY, DEC;
  logic [16:0] outputs;

  sa_ctrl dut (
    .RSTN (RSTN),
    .PHI1 (PHI1),
    .READY(READY),
    .DEC  (DEC),
    .REQ  (outputs[16]),
    .B2   (outputs[15]),
    .B1   (outputs[14]),
    .B0   (outputs[13]),
    .B2N  (outputs[12]),
    .B1N  (outputs[11]),
    .B0N  (outputs[10]),
    .UP1  (outputs[9]),
    .UP2  (outputs[8]),
    .UP3  (outputs[7]),
    .DN1  (outputs[6]),
    .DN2  (outputs[5]),
    .DN3  (outputs[4]),
    .D2   (outputs[3]),
    .D1   (outputs[2]),
    .D0   (outputs[1]),
    .DONE (outputs[0])
  );

  // Count the output bits that are X or Z
  task automatic count(input string moment);
    int found;
    found = 0;
    foreach (outputs[i]) begin
      if ($isunknown(outputs[i])) found++;
    end
    unknown += found;
    if (found)
      $display("power-up %m: %0d unknown outputs %s (%b)", found, moment, outputs);
  endtask

  // Answer requests with a fixed decision
  always @(posedge outputs[16]) begin
    #1300 DEC = 1'b1;
    READY = 1'b1;
    if (outputs[16]) @(negedge outputs[16]);
    #300 READY = 1'b0;
  end

  initial begin
    unknown = 0;
    RSTN = 1'bx;
    PHI1 = PHI1_UNKNOWN ? 1'bx : 1'b0;
    READY = READY_UNKNOWN ? 1'bx : 1'b0;
    DEC = 1'bx;

    // Assert reset while the inputs are still unsettled
    #1000 RSTN = 1'b0;
    #1000 count("in reset with the inputs unsettled");

    // Settle the clock and the comparator
    #(SETTLE - 2000);
    PHI1 = RELEASE_IN_TRACKING;
    READY = 1'b0;
    #1000 count("in reset with the inputs settled");

    // Release reset
    #(RELEASE - SETTLE - 1000) RSTN = 1'b1;
    #1000 count("after RSTN rises");

    // Run one conversion from tracking
    if (!RELEASE_IN_TRACKING) begin
      #TRACK PHI1 = 1'b1;
      #1000 count("when tracking starts");
    end
    #TRACK PHI1 = 1'b0;
    #1000 count("when PHI1 falls");
    #TRACK count("after the first conversion");
  end

endmodule

module sa_ctrl_reset_tb;

  int unknown [8];

  // Power up every way
  for (genvar k = 0; k < 8; k++) begin : ways
    power_up #(
      .PHI1_UNKNOWN(k % 2),
      .READY_UNKNOWN((k / 2) % 2),
      .RELEASE_IN_TRACKING((k / 4) % 2)
    ) run (
      .unknown(unknown[k])
    );
  end

  initial begin
    int total;
    #200000;
    total = 0;
    foreach (unknown[k]) begin
      $display("power-up %0d (PHI1 %s, READY %s, released in %s): %0d unknown", k,
               k[0] ? "X" : "0", k[1] ? "X" : "0", k[2] ? "tracking" : "conversion", unknown[k]);
      total += unknown[k];
    end
    $display("unknown_outputs = %0d", total);
    $finish;
  end

endmodule
