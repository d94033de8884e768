`timescale 1ns / 1ps

// Reset test: no output of the sequencer or of the channel model is unknown once RST_N is low
module qtc_reset_test;

  localparam real PERIOD_NS = 10.0;
  localparam real STEP_NS = 0.1;
  localparam real RESET_FALL_NS = 1.0;
  localparam real RESET_RISE_NS = 201.0;
  localparam real HIT_NS = 500.0;
  localparam real HIT_PC = 10.0;
  localparam int CYCLES = 250;
  localparam int OUTPUTS = 5;

  logic clk = 1'b0;
  logic rst_n;
  logic test = 1'b0;
  logic strobe = 1'b0;
  real i_in = 0.0;
  real v_cal = 0.0;
  logic out;

  qtc_channel_model channel (
      .clk(clk),
      .rst_n(rst_n),
      .test(test),
      .strobe(strobe),
      .i_in(i_in),
      .v_cal(v_cal),
      .out(out)
  );

  initial
    forever begin
      #(PERIOD_NS / 2) clk = 1'b1;
      #(PERIOD_NS / 2) clk = 1'b0;
    end

  // RST_N starts unknown and goes low, so the asynchronous clears see an edge
  initial begin
    #(RESET_FALL_NS) rst_n = 1'b0;
    #(RESET_RISE_NS - RESET_FALL_NS) rst_n = 1'b1;
  end

  // One 10 pC hit after the reset, so that flops used only inside a conversion are sampled too
  initial begin
    real peak;
    #(HIT_NS);
    peak = HIT_PC * 2.0e-12 / 30.0e-9;
    for (int k = 1; k <= 300; k++) begin
      #(STEP_NS);
      i_in = k < 100 ? peak * k / 100.0 : peak * (300 - k) / 200.0;
    end
    i_in = 0.0;
  end

  // Outputs, sampled mid-cycle from the first falling clock edge after RST_N falls
  string names[0:OUTPUTS-1] = '{"out", "release_cint", "arm", "calen", "channel_out"};
  bit unknown[0:OUTPUTS-1];
  int samples = 0;
  int unknowns = 0;

  function automatic bit is_known(input logic level);
    return level === 1'b0 || level === 1'b1;
  endfunction

  initial begin
    logic levels[0:OUTPUTS-1];
    wait (rst_n === 1'b0);
    repeat (CYCLES) begin
      @(negedge clk);
      levels[0] = channel.sequencer.out;
      levels[1] = channel.sequencer.release_cint;
      levels[2] = channel.sequencer.arm;
      levels[3] = channel.sequencer.calen;
      levels[4] = out;
      samples++;
      for (int k = 0; k < OUTPUTS; k++)
        if (!is_known(levels[k]) && !unknown[k]) begin
          unknown[k] = 1'b1;
          unknowns++;
          $display("UNKNOWN at %0.3f ns: %s", $realtime, names[k]);
        end
    end
    $display("reset_samples = %0d", samples);
    $display("reset_unknown = %0d", unknowns);
    $finish;
  end

endmodule
