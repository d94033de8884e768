`timescale 1ns / 1ps

// Conversion control for one ibaqt channel. A discriminator edge sets HIT without the clock, and HIT
// raises OUT and RELEASE at once, while a two-flop synchroniser hands the hit to a 100 MHz counter
// that arms the width comparator after the 400 ns gate. OUT ends on the first BELOW edge once armed
// (again without the clock) or at the window bound, and a 100 ns reset of Cint follows before the
// channel is ready again. In test mode a STROBE edge starts the same sequence from the clock.
module qtc_seq (
    input  logic clk,
    input  logic rst_n,
    input  logic disc,
    input  logic below,
    input  logic test,
    input  logic strobe,
    output logic out,
    output logic release_cint,
    output logic arm,
    output logic calen
);

  // Cycles counted from the edge on which the synchronised hit is first seen. ARM then lands 400 to
  // 410 ns after DISC, and the bound 840 to 850 ns, so the reset ends by 950 ns.
  localparam int GATE_CYCLES = 39;
  localparam int BOUND_CYCLES = 83;
  localparam int RESET_CYCLES = 10;

  // The CAL switch's own charge and the filter's 320 ns settling follow a mode change, so no hit
  // is taken for 500 ns after one.
  localparam int MODE_SETTLE_CYCLES = 50;

  // HIT is held clear from here to the end of the reset, which leaves two cycles to drain its
  // synchroniser before the channel is ready again.
  localparam int HIT_CLEAR_CYCLE = RESET_CYCLES - 3;

  typedef enum logic [1:0] {
    IDLE,
    GATE,
    ARMED,
    RESET
  } state_t;

  state_t state;
  logic [6:0] count;
  logic ready;
  logic resetting;
  logic clear_hit;
  logic clear_end;
  logic bound;
  logic [5:0] settle;
  logic [1:0] calen_wait;

  // Hit flop
  logic hit;
  logic strobe_hit;
  logic hit_any;
  wire hit_clear_n = rst_n & ~clear_hit;

  always_ff @(posedge disc or negedge hit_clear_n)
    if (!hit_clear_n) hit <= 1'b0;
    else if (ready) hit <= 1'b1;

  assign hit_any = hit | strobe_hit;

  // End of the width
  logic width_end;
  wire end_clear_n = rst_n & ~clear_end;

  always_ff @(posedge below or negedge end_clear_n)
    if (!end_clear_n) width_end <= 1'b0;
    else width_end <= arm;

  assign out = hit_any & ~width_end & ~bound;
  assign release_cint = hit_any & ~resetting;

  // Synchronisers
  logic [1:0] hit_sync;
  logic [1:0] out_sync;
  logic [2:0] strobe_sync;
  logic [1:0] test_sync;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      hit_sync <= '0;
      out_sync <= '0;
      strobe_sync <= '0;
      test_sync <= '0;
    end else begin
      hit_sync <= {hit_sync[0], hit};
      out_sync <= {out_sync[0], out};
      strobe_sync <= {strobe_sync[1:0], strobe};
      test_sync <= {test_sync[0], test};
    end

  wire strobe_rise = strobe_sync[1] & ~strobe_sync[2];
  wire mode_change = calen ^ test_sync[1];

  // Sequencer
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= IDLE;
      count <= '0;
      ready <= 1'b1;
      resetting <= 1'b0;
      clear_hit <= 1'b0;
      clear_end <= 1'b0;
      bound <= 1'b0;
      arm <= 1'b0;
      strobe_hit <= 1'b0;
      calen <= 1'b0;
      settle <= '0;
      calen_wait <= '0;
    end else begin
      // Mode change, only while idle
      // Closing the CAL switch inside a gate would add its charge to the reading. CALEN therefore
      // waits until the channel has stopped taking hits and two cycles have shown no HIT in the
      // synchroniser, so a hit set just before READY fell is seen first.
      if (state == IDLE && !ready && mode_change && !hit_sync[0] && !hit_sync[1] && !strobe_hit) begin
        if (calen_wait == 2'd2) begin
          calen <= test_sync[1];
          calen_wait <= '0;
          settle <= 6'(MODE_SETTLE_CYCLES - 1);
        end else calen_wait <= calen_wait + 2'd1;
      end else begin
        calen_wait <= '0;
        if (settle != 0) settle <= settle - 6'd1;
      end

      case (state)
        IDLE: begin
          if (hit_sync[1] || strobe_hit) begin
            state <= GATE;
            count <= 7'd1;
            ready <= 1'b0;
          end else if (ready && calen && !mode_change && strobe_rise) begin
            strobe_hit <= 1'b1;
            ready <= 1'b0;
          end else begin
            ready <= !mode_change && (settle <= 6'd1);
          end
        end

        GATE: begin
          count <= count + 7'd1;
          if (count == 7'(GATE_CYCLES - 1)) begin
            state <= ARMED;
            arm <= 1'b1;
          end
        end

        ARMED: begin
          count <= count + 7'd1;
          if (count == 7'(BOUND_CYCLES - 1) || !out_sync[1]) begin
            state <= RESET;
            count <= '0;
            bound <= (count == 7'(BOUND_CYCLES - 1));
            arm <= 1'b0;
            resetting <= 1'b1;
          end
        end

        RESET: begin
          count <= count + 7'd1;
          if (count == 7'(HIT_CLEAR_CYCLE - 1)) begin
            clear_hit <= 1'b1;
            strobe_hit <= 1'b0;
          end
          if (count == 7'(HIT_CLEAR_CYCLE)) clear_end <= 1'b1;
          if (count >= 7'(RESET_CYCLES - 1) && !hit_sync[1]) begin
            state <= IDLE;
            count <= '0;
            ready <= !mode_change;
            resetting <= 1'b0;
            clear_hit <= 1'b0;
            clear_end <= 1'b0;
            bound <= 1'b0;
          end
        end

        default: state <= IDLE;
      endcase
    end

endmodule

// Co-simulation top for d_cosim, which wants one input and one output vector
module qtc_seq_cosim (
    input  logic [5:0] inputs,
    output logic [3:0] outputs
);

  qtc_seq sequencer (
      .clk(inputs[5]),
      .rst_n(inputs[4]),
      .disc(inputs[3]),
      .below(inputs[2]),
      .test(inputs[1]),
      .strobe(inputs[0]),
      .out(outputs[3]),
      .release_cint(outputs[2]),
      .arm(outputs[1]),
      .calen(outputs[0])
  );

endmodule
