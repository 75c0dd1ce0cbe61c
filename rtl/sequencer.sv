// mesring test-mode sequencer

module sequencer (
  input  logic PHI1,
  input  logic PHI2,
  input  logic RST_N,
  input  logic TEST,
  input  logic DA,
  input  logic DB,
  output logic OPENA,
  output logic KICKA,
  output logic CLRA,
  output logic OPENB,
  output logic KICKB,
  output logic CLRB,
  output logic TDOA,
  output logic TDOB,
  output logic TVALID
);

  logic test_meta, test_sync;
  logic run_n;
  logic gated_ck;
  logic decision_a;
  logic clear;
  logic [4:0] count;

  // synchronize TEST
  always_ff @(posedge PHI1 or negedge RST_N)
    if (!RST_N) begin
      test_meta <= 1'b0;
      test_sync <= 1'b0;
    end else begin
      test_meta <= TEST;
      test_sync <= test_meta;
    end

  assign OPENA = test_sync;

  // gate the clock outside the test
  // The state is cleared as the synchronized TEST falls, so the gated clock
  // never has to run to bring it back to idle.
  sequencer_clock_gate clock_gate (.CLK(PHI1), .GATE(test_sync), .GCLK(gated_ck));

  assign run_n = RST_N & test_sync;

  // capture DA half a period after comparator A decides
  always_ff @(negedge gated_ck or negedge run_n)
    if (!run_n) decision_a <= 1'b0;
    else        decision_a <= DA;

  // retime both decisions to CK1 rising
  // DB is already half a period old at this edge.
  always_ff @(posedge gated_ck or negedge run_n)
    if (!run_n) begin
      TDOA <= 1'b0;
      TDOB <= 1'b0;
    end else begin
      TDOA <= decision_a;
      TDOB <= DB;
    end

  // step through clear, kick, wait, stream and done
  // Preamble states (clear, count): (0,0) idle, (1,0) and (1,1) clear,
  // (0,1) kick, (0,3) wait. The stream runs count from 3 round to 2 with
  // TVALID high, then holds at (0,2) until TEST falls.
  always_ff @(posedge gated_ck or negedge run_n)
    if (!run_n) begin
      clear  <= 1'b0;
      TVALID <= 1'b0;
      count  <= 5'd0;
    end else if (TVALID) begin
      if (count == 5'd2) TVALID <= 1'b0;
      else               count <= count + 5'd1;
    end else begin
      case ({clear, count})
        {1'b0, 5'd0}: clear  <= 1'b1;
        {1'b1, 5'd0}: count  <= 5'd1;
        {1'b1, 5'd1}: clear  <= 1'b0;
        {1'b0, 5'd1}: count  <= 5'd3;
        {1'b0, 5'd3}: TVALID <= 1'b1;
        default: ;
      endcase
    end

  assign CLRA = clear;

  // decode the kick state
  // Entering and leaving it changes one input of this decode at a time,
  // and TVALID holds it low through the stream, so KICKA has no glitch.
  assign KICKA = !TVALID && !clear && count[0] && !count[1];

  // hand path A's controls to path B while phi2 is high
  // The latches take PHI2 itself, never the gated clock, so that every phi2
  // reloads them after test exit, after a reset and from power-up.
  sequencer_latch open_latch  (.D(OPENA), .GATE(PHI2), .Q(OPENB));
  sequencer_latch kick_latch  (.D(KICKA), .GATE(PHI2), .Q(KICKB));
  sequencer_latch clear_latch (.D(CLRA),  .GATE(PHI2), .Q(CLRB));

endmodule

// Latch-based clock gate. Synthesis replaces it with the kit's integrated
// clock-gating cell, so the latch never appears as a separate cell.
module sequencer_clock_gate (
  input  logic CLK,
  input  logic GATE,
  output logic GCLK
);

  logic enable;

  always_latch
    if (!CLK) enable = GATE;

  assign GCLK = CLK & enable;

endmodule

// Latch transparent while GATE is high. Synthesis replaces it with the
// kit's sg13g2_dlhq_1.
module sequencer_latch (
  input  logic D,
  input  logic GATE,
  output logic Q
);

  always_latch
    if (GATE) Q = D;

endmodule
