`timescale 1ns / 1ps

// Directed testbench of qtc_seq alone
module qtc_seq_test;

  logic clk = 1'b0;
  logic rst_n;
  logic disc = 1'b0;
  logic below = 1'b0;
  logic test = 1'b0;
  logic strobe = 1'b0;
  logic out;
  logic release_cint;
  logic arm;
  logic calen;

  qtc_seq dut (
      .clk(clk),
      .rst_n(rst_n),
      .disc(disc),
      .below(below),
      .test(test),
      .strobe(strobe),
      .out(out),
      .release_cint(release_cint),
      .arm(arm),
      .calen(calen)
  );

  always #5 clk = ~clk;

  int passed = 0;
  int failed = 0;

  task automatic check(input bit condition, input string what);
    if (condition) passed++;
    else begin
      failed++;
      $display("FAIL at %0t ns: %s", $realtime, what);
    end
  endtask

  // Event log
  int out_rises = 0;
  int arm_rises = 0;
  realtime out_rise_time = 0;
  realtime out_fall_time = 0;
  realtime arm_rise_time = 0;
  realtime release_rise_time = 0;
  realtime release_fall_time = 0;

  always @(posedge out) begin
    out_rises++;
    out_rise_time = $realtime;
  end
  always @(negedge out) out_fall_time = $realtime;
  always @(posedge arm) begin
    arm_rises++;
    arm_rise_time = $realtime;
  end
  always @(posedge release_cint) release_rise_time = $realtime;
  always @(negedge release_cint) release_fall_time = $realtime;

  // Cint returns above VREF once the reset switch closes, so BELOW falls shortly after RELEASE.
  always @(negedge release_cint) #20 below = 1'b0;

  // Unknown outputs once reset has been applied
  // Icarus misreads $isunknown of a concatenation, so the outputs are gathered in one vector first.
  wire [3:0] outputs = {out, release_cint, arm, calen};
  bit watch_unknown = 1'b0;

  always @(outputs or posedge clk)
    if (watch_unknown && $isunknown(outputs))
      check(1'b0, "unknown output after reset");

  function automatic bit in_range(input realtime value, input realtime low, input realtime high);
    return value >= low && value <= high;
  endfunction

  // One hit: DISC of the given width at a clock phase, BELOW at a delay after DISC (negative: never)
  task automatic conversion(input string name, input realtime width, input realtime phase,
                            input realtime below_delay);
    realtime start;
    int rises_before;
    int arms_before;
    realtime expected_fall;

    @(posedge clk);
    #(phase);
    start = $realtime;
    rises_before = out_rises;
    arms_before = arm_rises;

    fork
      if (below_delay >= 0) begin
        #(below_delay) below = 1'b1;
      end
    join_none

    fork
      begin
        disc = 1'b1;
        #(width) disc = 1'b0;
      end
    join_none
    #1200;

    check(out_rises == rises_before + 1, $sformatf("%s: one OUT pulse (saw %0d)", name, out_rises - rises_before));
    check(in_range(out_rise_time, start, start + 0.5), $sformatf("%s: OUT rises with DISC", name));
    check(in_range(release_rise_time, start, start + 0.5), $sformatf("%s: RELEASE rises with DISC", name));
    check(arm_rises == arms_before + 1 && in_range(arm_rise_time - start, 400, 420),
          $sformatf("%s: ARM at %0.1f ns", name, arm_rise_time - start));

    if (below_delay >= 420) begin
      expected_fall = start + below_delay;
      check(in_range(out_fall_time, expected_fall, expected_fall + 0.5),
            $sformatf("%s: OUT width %0.1f ns, expected %0.1f", name, out_fall_time - start, below_delay));
    end else begin
      check(in_range(out_fall_time - start, 840, 850),
            $sformatf("%s: bound at %0.1f ns", name, out_fall_time - start));
    end

    check(in_range(release_fall_time - out_fall_time, 0, 31),
          $sformatf("%s: RELEASE falls %0.1f ns after OUT", name, release_fall_time - out_fall_time));
    check(!out && !arm && !release_cint, $sformatf("%s: idle outputs low", name));
  endtask

  initial begin
    // Reset with a DISC inside it
    #1 rst_n = 1'b0;
    #11 disc = 1'b1;
    #3 disc = 1'b0;
    #40;
    check(out === 1'b0 && release_cint === 1'b0 && arm === 1'b0 && calen === 1'b0,
          "outputs low and known in reset");
    check(out_rises == 0, "DISC during reset ignored");
    rst_n = 1'b1;
    watch_unknown = 1'b1;
    #100;
    check(!$isunknown(outputs), "outputs known after reset");

    // Short DISC pulses at several clock phases
    for (int w = 0; w < 4; w++) begin
      realtime width;
      width = (w == 0) ? 2.0 : (w == 1) ? 3.0 : (w == 2) ? 5.0 : 10.0;
      for (int p = 0; p < 5; p++) begin
        realtime phase;
        phase = 0.1 + 2.3 * p;
        conversion($sformatf("DISC %0.0f ns at phase %0.1f ns", width, phase), width, phase, 520);
      end
    end

    // Widths near both ends of the range
    conversion("BELOW just after ARM", 3, 4.0, 425);
    conversion("50 pC width", 3, 6.0, 830);

    // BELOW already low before ARM, and BELOW never
    conversion("BELOW before ARM", 3, 1.0, 300);
    conversion("BELOW never", 3, 7.5, -1);

    // DISC held high
    begin
      int rises_before;
      rises_before = out_rises;
      conversion("DISC held high", 3000, 2.0, 500);
      check(out_rises == rises_before + 1, "DISC held high gives a single pulse");
      #2000;
      check(out_rises == rises_before + 1, "no second pulse while DISC stays high");
    end

    // Hits while busy
    begin
      int rises_before;
      @(posedge clk);
      #3;
      rises_before = out_rises;
      fork
        #500 below = 1'b1;
      join_none
      disc = 1'b1;
      #3 disc = 1'b0;
      #297 disc = 1'b1;
      #3 disc = 1'b0;
      #297 disc = 1'b1;
      #3 disc = 1'b0;
      #600;
      check(out_rises == rises_before + 1, "hits while busy ignored");
    end

    // Next hit accepted right after the reset
    begin
      realtime first;
      int rises_before;
      @(posedge clk);
      #9.9;
      first = $realtime;
      rises_before = out_rises;
      fork
        #830 below = 1'b1;
      join_none
      disc = 1'b1;
      #3 disc = 1'b0;
      wait (!release_cint);
      wait (!below);
      #(first + 1000 - $realtime);
      disc = 1'b1;
      #3 disc = 1'b0;
      #1;
      check(out_rises == rises_before + 2 && out, "hit 1.0 us after a full-scale hit accepted");
      #1200;
      check(!out, "second hit ends at the bound");
    end

    // STROBE outside test mode
    begin
      int rises_before;
      rises_before = out_rises;
      @(posedge clk);
      #2 strobe = 1'b1;
      #50 strobe = 1'b0;
      #1200;
      check(out_rises == rises_before, "STROBE outside test mode ignored");
    end

    // STROBE in test mode
    begin
      int rises_before;
      realtime strobe_time;
      test = 1'b1;
      #600;
      check(calen, "CALEN follows TEST");
      rises_before = out_rises;
      @(posedge clk);
      #2 strobe = 1'b1;
      strobe_time = $realtime;
      fork
        #520 below = 1'b1;
      join_none
      #50 strobe = 1'b0;
      #1200;
      check(out_rises == rises_before + 1, "STROBE in test mode gives one conversion");
      check(in_range(out_rise_time - strobe_time, 10, 40), $sformatf("STROBE start %0.1f ns", out_rise_time - strobe_time));
      check(in_range(arm_rise_time - out_rise_time, 390, 410), "STROBE gate length");
      check(in_range(out_fall_time - strobe_time, 519.9, 520.5), "STROBE width ends on BELOW");
      test = 1'b0;
      #600;
      check(!calen, "CALEN clears with TEST");
    end

    // Mode change holds the channel busy while the CAL switch's charge settles
    begin
      int rises_before;
      rises_before = out_rises;
      @(posedge clk);
      #1 test = 1'b1;
      @(posedge calen);
      #3 disc = 1'b1;
      #3 disc = 1'b0;
      #300 disc = 1'b1;
      #3 disc = 1'b0;
      #1200;
      check(out_rises == rises_before, "DISC within 500 ns of a mode change ignored");
      test = 1'b0;
      #600;
    end

    // TEST edges inside a conversion wait for the channel to go idle
    for (int edge_case = 0; edge_case < 2; edge_case++) begin
      realtime start;
      realtime calen_time;
      bit level;
      level = (edge_case == 0);
      @(posedge clk);
      #3 start = $realtime;
      fork
        #520 below = 1'b1;
      join_none
      disc = 1'b1;
      #3 disc = 1'b0;
      #297 test = level;
      @(calen);
      calen_time = $realtime;
      check(!release_cint && !out && calen == level,
            $sformatf("TEST edge %0d: CALEN moves only once the reset has ended", edge_case));
      check(calen_time - start > 600,
            $sformatf("TEST edge %0d: CALEN moved %0.1f ns after the hit", edge_case, calen_time - start));
      #600;
    end

    // RST_N during a conversion
    begin
      int rises_before;
      @(posedge clk);
      #4 disc = 1'b1;
      #3 disc = 1'b0;
      #450 rst_n = 1'b0;
      #1;
      check(!out && !arm && !release_cint, "RST_N clears a conversion at once");
      #50 rst_n = 1'b1;
      below = 1'b0;
      #100;
      check(!$isunknown(outputs), "outputs known after a second reset");
      rises_before = out_rises;
      conversion("hit after a reset", 3, 5.0, 520);
    end

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1);
    $finish;
  end

endmodule
