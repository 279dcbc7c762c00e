// SA control testbench

`timescale 1ps / 1ps

module sa_ctrl_tb;

  // Comparator timing (ps)
  localparam int SA_DELAY = 2000;
  localparam int REGENERATE = 1300;
  localparam int RESET = 300;
  localparam int LATCH_SKEW = 20;

  // Clock phases (ps)
  localparam int TRACK = 20000;
  localparam int CONVERT = 30000;

  logic RSTN, PHI1, READY, DEC;
  logic REQ, B2, B1, B0, B2N, B1N, B0N;
  logic UP1, UP2, UP3, DN1, DN2, DN3;
  logic D2, D1, D0, DONE;

  real level;
  int  skew;
  bit  mute;
  int  failures;
  int  requests;
  int  decisions;
  int  reads;
  int  checks;
  logic [2:0] expected_code;
  logic [2:0] trial;

  sa_ctrl dut (.*);

  // Check one condition and count a failure
  task automatic check(input bit pass, input string what);
    checks++;
    if (!pass) begin
      failures++;
      $display("FAIL at %0t ps: %s (level %+.3f Vref, latch skew %0d ps)", $time, what, level, skew);
    end
  endtask

  // Threshold of a DAC code, offset by half a step
  function automatic real threshold(input logic [2:0] code);
    return (real'(code) - 3.5) / 4.0;
  endfunction

  // Final code of a level, ties low
  function automatic logic [2:0] code_of(input real vin);
    int n;
    n = $ceil(4.0 * vin + 3.5) - 1;
    if (n < 0) n = 0;
    if (n > 7) n = 7;
    return n[2:0];
  endfunction

  // D of a final code, codes 6 and 7 both +3
  function automatic int d_of(input logic [2:0] code);
    return (code == 3'd7) ? 3 : int'(code) - 3;
  endfunction

  function automatic logic [2:0] dac();
    return {B2, B1, B0};
  endfunction

  function automatic logic [2:0] d_lines();
    return {D2, D1, D0};
  endfunction

  function automatic logic [5:0] thermometer();
    return {UP3, UP2, UP1, DN3, DN2, DN1};
  endfunction

  function automatic logic [5:0] thermometer_of(input int d);
    return {d >= 3, d >= 2, d >= 1, d <= -3, d <= -2, d <= -1};
  endfunction

  // Trial code before decision k (0, 1, 2) of a final code
  function automatic logic [2:0] trial_of(input logic [2:0] code, input int k);
    case (k)
      0: return 3'b100;
      1: return {code[2], 2'b10};
      default: return {code[2:1], 1'b1};
    endcase
  endfunction

  // Check the outputs while no result is shown
  task automatic check_cleared(input string where);
    check(DONE === 1'b0, {"DONE low ", where});
    check(d_lines() === 3'b000, {"D zero ", where});
    check(thermometer() === 6'b0, {"thermometer code zero ", where});
  endtask

  task automatic check_complements(input string where);
    check({B2N, B1N, B0N} === ~dac(), {"DAC complements ", where});
  endtask

  // Answer each request as a StrongARM with an output latch
  // The comparator is clocked SA_DELAY after REQ rises and compares the input
  // with the DAC code of that moment. The latch output moves LATCH_SKEW before
  // or after READY rises and holds through the reset. A request withdrawn
  // before READY aborts the decision.
  initial begin : comparator
    bit decision;
    READY = 1'b0;
    forever begin
      @(posedge REQ);
      if (mute) continue;
      fork : evaluation
        begin
          #SA_DELAY;
          trial = dac();
          decision = level > threshold(trial);
          fork
            begin
              #(REGENERATE + skew);
              DEC = decision;
            end
            begin
              #REGENERATE;
              READY = 1'b1;
            end
          join
        end
        begin
          @(negedge REQ);
          if (!READY) disable evaluation;
        end
      join
      if (READY) begin
        if (REQ) @(negedge REQ);
        #RESET;
        READY = 1'b0;
      end
    end
  end

  // Count each conversion from tracking
  always @(posedge PHI1) begin
    requests = 0;
    decisions = 0;
    reads = 0;
  end

  // Watch every request
  always @(posedge REQ) begin
    requests++;
    check(READY === 1'b0, "REQ rises only while READY is low");
    check(RSTN === 1'b1 && PHI1 === 1'b0, "REQ rises only while converting");
    check(requests <= 3, "no REQ after the third READY");
  end

  // READY rising drops the request and leaves the DAC alone
  always @(posedge READY) begin
    decisions++;
    #1;
    check(REQ === 1'b0, "REQ falls when READY rises");
    check(dac() === trial, "DAC holds while READY is high");
    check_cleared("before the last decision is stored");
  end

  // READY falling stores the decision, switches the DAC and asks again
  always @(negedge READY) begin
    if (RSTN === 1'b1 && PHI1 === 1'b0) begin
      reads++;
      #1;
      check_complements("after READY falls");
      if (reads < 3) begin
        check(dac() === trial_of(expected_code, reads), $sformatf("trial code %0d after decision %0d", trial_of(expected_code, reads), reads));
        check(REQ === 1'b1, "REQ rises when READY falls");
        check_cleared("before the third decision");
      end else begin
        check(dac() === expected_code, $sformatf("final DAC code %0d", expected_code));
        check(REQ === 1'b0, "REQ stays low after the third decision");
        check(DONE === 1'b1, "DONE rises with the third decision");
        check($signed(d_lines()) === d_of(expected_code), $sformatf("D %0d", d_of(expected_code)));
        check(thermometer() === thermometer_of(d_of(expected_code)), "thermometer code");
      end
    end
  end

  // Track, then convert one level
  task automatic convert(input real vin, input int latch_skew, input bit previous);
    level = vin;
    skew = latch_skew;
    expected_code = code_of(vin);
    PHI1 = 1'b1;
    DEC = previous;
    #1;
    check(dac() === 3'b100 && REQ === 1'b0, "tracking state when PHI1 rises");
    check_complements("while tracking");
    check_cleared("while tracking");
    #(TRACK - 1);
    PHI1 = 1'b0;
    #1;
    check(REQ === 1'b1, "REQ rises when PHI1 falls");
    #(CONVERT - 1);
    check(decisions == 3 && reads == 3, $sformatf("three decisions, %0d seen", decisions));
    check(DONE === 1'b1 && $signed(d_lines()) === d_of(expected_code), "result held until tracking");
  endtask

  initial begin : stimulus
    real levels[8];
    int d;
    levels = '{-0.80, -0.50, -0.25, 0.0, 0.25, 0.50, 0.75, 0.95};
    failures = 0;
    checks = 0;
    mute = 0;
    level = 0.0;
    skew = 0;
    expected_code = 3'b100;
    trial = 3'b100;

    // Hold reset for two cycles
    #1000;
    RSTN = 1'b0;
    PHI1 = 1'b1;
    DEC = 1'b0;
    repeat (2) begin
      #TRACK PHI1 = 1'b0;
      #CONVERT PHI1 = 1'b1;
    end
    check(REQ === 1'b0 && DONE === 1'b0 && dac() === 3'b100, "reset state");
    RSTN = 1'b1;

    // Convert every code with the latch early and late, from either latch state
    foreach (levels[i]) begin
      for (int late = 0; late < 2; late++) begin
        for (int previous = 0; previous < 2; previous++) begin
          convert(levels[i], late ? LATCH_SKEW : -LATCH_SKEW, previous);
        end
      end
      d = d_of(code_of(levels[i]));
      $display("level %+.2f Vref: code %0d, D %+0d, %0d failures so far", levels[i], code_of(levels[i]), d, failures);
    end

    // Miss every READY in one cycle
    $display("comparator muted for one cycle");
    mute = 1;
    PHI1 = 1'b1;
    #TRACK PHI1 = 1'b0;
    #CONVERT;
    check(DONE === 1'b0 && REQ === 1'b1, "a muted cycle gives no DONE and keeps REQ");
    mute = 0;
    convert(0.25, LATCH_SKEW, 1'b0);

    // Drop RSTN in the middle of a conversion
    $display("reset during a conversion");
    level = -0.50;
    expected_code = code_of(level);
    PHI1 = 1'b1;
    #TRACK PHI1 = 1'b0;
    // Wait for two reads, for no longer than a conversion
    for (int waited = 0; waited < CONVERT && reads < 2; waited += 100) #100;
    check(reads >= 2, "two decisions read before the reset");
    #200;
    RSTN = 1'b0;
    #1;
    check(REQ === 1'b0 && dac() === 3'b100, "RSTN clears the conversion");
    check_cleared("in reset");
    #(CONVERT - 201);
    PHI1 = 1'b1;
    #TRACK RSTN = 1'b1;
    convert(-0.50, -LATCH_SKEW, 1'b1);

    PHI1 = 1'b1;
    #1;
    check_cleared("when PHI1 rises");
    $display("%0d checks", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
