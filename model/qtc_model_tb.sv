`timescale 1ns / 1ps

// Record bench for the channel model: a list of events in, OUT's edges out
module qtc_model_tb;

  localparam real STEP_NS = 0.1;

  // bench pulse: 10 ns rise, 20 ns fall, peak current 66.6667 uA per pC
  localparam real RISE_NS = 10.0;
  localparam real FALL_NS = 20.0;
  localparam real CAL_EDGE_NS = 15.0;

  logic clk = 1'b0;
  logic rst_n;
  logic test = 1'b0;
  logic strobe = 1'b0;
  logic clock_on = 1'b1;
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

  // 100 MHz clock from the given phase; 'clock T 0' stops it
  real phase_ns = 0.0;
  initial begin
    void'($value$plusargs("clock_phase_ns=%f", phase_ns));
    #(phase_ns);
    forever begin
      #5.0 clk = clock_on;
      #5.0 clk = 1'b0;
    end
  end

  // RST_N low from 1 ns, so that the flops' asynchronous clears see an edge
  initial begin
    #1.0 rst_n = 1'b0;
    #20.0 rst_n = 1'b1;
  end

  // Anode pulses may overlap, so each adds its own share and the last to end zeroes the sum
  int pulses_on = 0;

  task automatic anode(input real charge_pc);
    real peak, now, last;
    int steps;
    peak = charge_pc * 2.0e-12 / ((RISE_NS + FALL_NS) * 1.0e-9);
    steps = $rtoi((RISE_NS + FALL_NS) / STEP_NS);
    pulses_on = pulses_on + 1;
    last = 0.0;
    for (int k = 1; k <= steps; k++) begin
      #(STEP_NS);
      now = k * STEP_NS < RISE_NS ? peak * k * STEP_NS / RISE_NS
          : peak * (RISE_NS + FALL_NS - k * STEP_NS) / FALL_NS;
      if (k == steps) now = 0.0;
      i_in = i_in + now - last;
      last = now;
    end
    pulses_on = pulses_on - 1;
    if (pulses_on == 0) i_in = 0.0;
  endtask

  // Each pulse and edge runs on its own, with its own copy of the value
  task automatic launch(input string what, input real value);
    fork
      if (what == "hit") anode(value);
      else cal_edge(value);
    join_none
  endtask

  task automatic cal_edge(input real target);
    real start;
    int steps;
    start = v_cal;
    steps = $rtoi(CAL_EDGE_NS / STEP_NS);
    for (int k = 1; k <= steps; k++) begin
      #(STEP_NS);
      v_cal = k == steps ? target : start + (target - start) * k / steps;
    end
  endtask

  // OUT edges
  always @(out) $display("%s %.4f", out === 1'b1 ? "rise" : out === 1'b0 ? "fall" : "unknown", $realtime);

  // Events, three fields a line: 'hit T Q', 'strobe T LEVEL', 'test T LEVEL', 'cal T VOLTS',
  // 'clock T ON', 'end T 0'
  string path, kind;
  int file, fields;
  real when, value;

  initial begin
    void'($value$plusargs("cal_rest_v=%f", v_cal));
    if (!$value$plusargs("events=%s", path)) $fatal(1, "no +events=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    while (!$feof(file)) begin
      fields = $fscanf(file, "%s %f %f\n", kind, when, value);
      if (fields <= 0) continue;
      if (fields != 3) $fatal(1, "bad event line in %s", path);
      if (when < $realtime) $fatal(1, "event %s at %f ns is out of order", kind, when);
      #(when - $realtime);
      if (kind == "hit" || kind == "cal") launch(kind, value);
      else if (kind == "strobe") strobe = value != 0.0;
      else if (kind == "test") test = value != 0.0;
      else if (kind == "clock") clock_on = value != 0.0;
      else if (kind == "end") begin
        $display("end %.4f", $realtime);
        $finish;
      end else $fatal(1, "unknown event %s", kind);
    end
    $fatal(1, "%s has no end event", path);
  end

endmodule
