// Sequencer testbench around the model

`timescale 1ns / 1ps

module sequencer_bench;

  logic CK1, CK2, RST_N, TEST;
  real VIN = 0.0;
  logic DA, DB;
  logic OPENA, KICKA, CLRA, OPENB, KICKB, CLRB, TDOA, TDOB, TVALID;
  real STATE_A, STATE_B;

  localparam real PERIOD = 500.0;
  integer failures = 0;
  integer periods = 0;
  bit armed = 0;
  event sample;

  // Sequencer on phi1 and phi2, as in the chip
  sequencer dut (
    .PHI1(CK1), .PHI2(CK2), .RST_N(RST_N), .TEST(TEST), .DA(DA), .DB(DB),
    .OPENA(OPENA), .KICKA(KICKA), .CLRA(CLRA), .OPENB(OPENB), .KICKB(KICKB), .CLRB(CLRB),
    .TDOA(TDOA), .TDOB(TDOB), .TVALID(TVALID)
  );

  mesring_model model (
    .CK1(CK1), .CK2(CK2), .VIN(VIN),
    .OPENA(OPENA), .KICKA(KICKA), .CLRA(CLRA), .OPENB(OPENB), .KICKB(KICKB), .CLRB(CLRB),
    .DA(DA), .DB(DB), .STATE_A(STATE_A), .STATE_B(STATE_B)
  );

  // Drive every input from unknown at time zero, so that the reset is an edge
  initial begin
    RST_N = 1'b0;
    TEST = 1'b0;
    CK2 = 1'b0;
  end

  // Two-phase clock with 5 ns gaps, and the tester's strobe 3 ns before CK1 falls
  // The input is a -6 dBFS tone near fs/4, set at the start of each phase.
  initial begin
    forever begin
      CK1 = 1'b1;
      VIN = 0.2 * $sin(2.0 * 3.14159265358979 * 1.00390625e-3 * $realtime);
      #242 -> sample;
      #3 CK1 = 1'b0;
      #5 CK2 = 1'b1;
      VIN = 0.2 * $sin(2.0 * 3.14159265358979 * 1.00390625e-3 * $realtime);
      #245 CK2 = 1'b0;
      #5 periods = periods + 1;
    end
  end

  task automatic fail(input string message);
    failures = failures + 1;
    $display("sequencer_bench: FAIL at %0.1f ns: %s", $realtime, message);
  endtask

  // List every output for a message
  function automatic string outputs();
    return $sformatf("OPENA %b KICKA %b CLRA %b OPENB %b KICKB %b CLRB %b TDOA %b TDOB %b TVALID %b",
                     OPENA, KICKA, CLRA, OPENB, KICKB, CLRB, TDOA, TDOB, TVALID);
  endfunction

  // Arm the checks below once the first phi2 has loaded path B's latches
  // The reset test starts from unknown latch states, so they must be unknown until then.
  initial begin
    @(sample);
    if ({OPENB, KICKB, CLRB} !== 3'bxxx)
      fail($sformatf("path B's latches were not unknown before the first phi2: %s", outputs()));
    @(negedge CK2);
    armed = 1;
  end

  // Fail on any unknown output, at every strobe once armed
  always @(sample)
    if (armed && (^{OPENA, KICKA, CLRA, OPENB, KICKB, CLRB, TDOA, TDOB, TVALID}) === 1'bx)
      fail($sformatf("unknown output %s", outputs()));

  // Fail on a path B control that changes while PHI2 is low
  always @(OPENB, KICKB, CLRB)
    if (armed && CK2 !== 1'b1)
      fail($sformatf("a path B control changed while PHI2 was low: %s", outputs()));

  // Fail on a path A control that changes while PHI1 is low, outside a reset
  always @(OPENA, KICKA, CLRA)
    if (armed && RST_N === 1'b1 && CK1 !== 1'b1)
      fail($sformatf("a path A control changed while PHI1 was low: %s", outputs()));

  // Check that path B holds path A's controls as each phi2 ends
  always @(negedge CK2)
    if (armed && {OPENB, KICKB, CLRB} !== {OPENA, KICKA, CLRA})
      fail($sformatf("path B's controls differ from path A's as PHI2 falls: %s", outputs()));

  // Check that every output rests at its idle level
  task automatic expect_idle(input string when);
    if ({OPENA, KICKA, CLRA, OPENB, KICKB, CLRB, TDOA, TDOB, TVALID} !== 9'b0)
      fail($sformatf("%s: outputs %s, all 0 expected", when, outputs()));
  endtask

  // Check that all six controls are low two periods after an event
  task automatic expect_controls_low(input string when);
    #(2 * PERIOD);
    if ({OPENA, KICKA, CLRA, OPENB, KICKB, CLRB} !== 6'b0)
      fail($sformatf("%s: controls still set two periods later: %s", when, outputs()));
  endtask

  // Check that the closed loop keeps its state within 0.65 V and makes decisions of both signs
  task automatic expect_closed_loop(input integer count, input string when);
    integer k, ones_a, ones_b;
    real worst;
    ones_a = 0;
    ones_b = 0;
    worst = 0.0;
    for (k = 0; k < count; k++) begin
      @(sample);
      if ({OPENA, KICKA, CLRA, OPENB, KICKB, CLRB} !== 6'b0)
        fail($sformatf("%s: a control is high: %s", when, outputs()));
      worst = (STATE_A > worst) ? STATE_A : (-STATE_A > worst) ? -STATE_A : worst;
      worst = (STATE_B > worst) ? STATE_B : (-STATE_B > worst) ? -STATE_B : worst;
      ones_a = ones_a + (DA === 1'b1);
      ones_b = ones_b + (DB === 1'b1);
    end
    if (worst > 0.65) fail($sformatf("%s: the loop state reached %.3f V", when, worst));
    if (ones_a == 0 || ones_a == count || ones_b == 0 || ones_b == count)
      fail($sformatf("%s: decisions stuck (%0d and %0d ones of %0d)", when, ones_a, ones_b, count));
  endtask

  // Raise TEST and check the whole sequence, period by period at the tester's strobe
  task automatic test_sequence(input string label);
    localparam integer WINDOW = 48;
    logic [WINDOW-1:0] open, clear, kick, open_b, clear_b, kick_b, valid, a, b;
    integer p, first_clear, first_kick, first_valid, clears, kicks, valids, wrong, k;

    // Raise TEST a little after CK2 falls, away from the sequencer's clock edges
    @(negedge CK2);
    #2 TEST = 1'b1;
    for (p = 0; p < WINDOW; p++) begin
      @(sample);
      open[p] = OPENA;
      clear[p] = CLRA;
      kick[p] = KICKA;
      open_b[p] = OPENB;
      clear_b[p] = CLRB;
      kick_b[p] = KICKB;
      valid[p] = TVALID;
      a[p] = TDOA;
      b[p] = TDOB;
    end

    // CLR for two periods, then one KICK, with the loop open throughout
    first_clear = -1;
    first_kick = -1;
    first_valid = -1;
    clears = 0;
    kicks = 0;
    valids = 0;
    for (p = 0; p < WINDOW; p++) begin
      if (clear[p] === 1'b1) begin
        clears++;
        if (first_clear < 0) first_clear = p;
      end
      if (kick[p] === 1'b1) begin
        kicks++;
        if (first_kick < 0) first_kick = p;
      end
      if (valid[p] === 1'b1) begin
        valids++;
        if (first_valid < 0) first_valid = p;
      end
    end
    if (first_clear < 0 || first_clear > 4)
      fail($sformatf("%s: CLR first rose in period %0d, within 4 expected", label, first_clear));
    if (clears != 2 || (first_clear >= 0 && clear[first_clear+1] !== 1'b1))
      fail($sformatf("%s: CLR was high for %0d periods, 2 in a row expected", label, clears));
    if (kicks != 1 || first_kick != first_clear + 2)
      fail($sformatf("%s: KICK was high for %0d periods from period %0d, once right after CLR expected",
                     label, kicks, first_kick));
    for (p = (first_clear < 0 ? 0 : first_clear); p < WINDOW; p++)
      if (open[p] !== 1'b1) fail($sformatf("%s: OPENA low in period %0d of the sequence", label, p));

    // Path B's controls are path A's of the period before, loaded in the phi2 between
    for (p = 1; p < WINDOW; p++)
      if ({open_b[p], kick_b[p], clear_b[p]} !== {open[p-1], kick[p-1], clear[p-1]})
        fail($sformatf("%s: path B's controls in period %0d are %b%b%b, path A's of period %0d were %b%b%b",
                       label, p, open_b[p], kick_b[p], clear_b[p], p - 1, open[p-1], kick[p-1], clear[p-1]));

    // Then 32 periods of TVALID, two decisions each, following + + - -
    if (valids != 32)
      fail($sformatf("%s: TVALID was high for %0d periods, 32 expected", label, valids));
    if (first_valid <= first_kick || first_valid > first_kick + 2)
      fail($sformatf("%s: TVALID rose in period %0d after the kick in %0d", label, first_valid, first_kick));
    wrong = 0;
    if (first_valid >= 0) begin
      for (k = 0; k < 32; k++) begin
        p = first_valid + k;
        if (valid[p] !== 1'b1) wrong += 2;
        else begin
          if (a[p] !== (k % 2 == 0)) wrong++;
          if (b[p] !== (k % 2 == 0)) wrong++;
        end
      end
    end
    if (wrong > 0)
      fail($sformatf("%s: %0d of the 64 decisions break the + + - - pattern", label, wrong));
    else
      $display("sequencer_bench: %s: CLR in periods %0d and %0d, KICK in %0d, 64 decisions from %0d",
               label, first_clear, first_clear + 1, first_kick, first_valid);
    for (p = 0; p < WINDOW; p++)
      if (p > first_kick && (kick[p] !== 1'b0 || clear[p] !== 1'b0))
        fail($sformatf("%s: a control rose again in period %0d", label, p));
  endtask

  // Raise TEST, assert RST_N in one state of the sequence, and check the return to normal operation
  // The states are 0 (second CLR period), 1 (kick), 2 (tenth streaming period) and 3 (first hold
  // period). RST_N falls 1 ns after the strobe in phi1, or 100 ns into phi2.
  task automatic reset_in(input integer state, input bit in_phi2);
    string name, label;
    integer p, streamed;
    bit found;
    case (state)
      0: name = "CLR";
      1: name = "kick";
      2: name = "stream";
      default: name = "hold";
    endcase
    label = $sformatf("reset in the %s state in %s", name, in_phi2 ? "phi2" : "phi1");

    // Find the state at the strobe
    @(negedge CK2);
    #2 TEST = 1'b1;
    found = 0;
    streamed = 0;
    for (p = 0; p < 60 && !found; p++) begin
      @(sample);
      if (TVALID === 1'b1) streamed++;
      case (state)
        0: found = CLRA === 1'b1 && CLRB === 1'b1;
        1: found = KICKA === 1'b1;
        2: found = streamed == 10;
        default: found = streamed > 0 && TVALID === 1'b0 && OPENA === 1'b1;
      endcase
    end
    if (!found) fail($sformatf("%s: the state was not reached within 60 periods", label));

    // Assert RST_N in the chosen phase
    if (in_phi2) begin
      @(posedge CK2);
      #100;
    end else begin
      #1;
    end
    if ((in_phi2 ? CK2 : CK1) !== 1'b1) fail($sformatf("%s: RST_N fell outside the phase", label));
    RST_N = 1'b0;
    TEST = 1'b0;
    expect_controls_low(label);
    expect_idle(label);

    // Release it and close the loop
    @(negedge CK2);
    #7 RST_N = 1'b1;
    expect_closed_loop(20, $sformatf("after the %s", label));
    $display("sequencer_bench: %s done", label);
  endtask

  initial begin
    string dump;
    if ($value$plusargs("dump=%s", dump)) begin
      $dumpfile(dump);
      $dumpvars(0, sequencer_bench);
    end

    // Reset test: every output known and idle while RST_N is low
    repeat (3) @(sample);
    expect_idle("in reset");
    @(negedge CK2);
    #7 RST_N = 1'b1;

    // Normal operation with the loop closed
    @(sample);
    expect_idle("after reset");
    expect_closed_loop(40, "after reset");

    // Whole test sequence, then TEST falls and the loop closes again
    test_sequence("first test");
    @(negedge CK2);
    #2 TEST = 1'b0;
    expect_controls_low("after TEST fell");
    @(sample);
    expect_idle("after TEST fell");
    expect_closed_loop(40, "after TEST fell");

    // RST_N in each state of the sequence, in either phase
    for (int state = 0; state < 4; state++) begin
      reset_in(state, 1'b0);
      reset_in(state, 1'b1);
    end

    // And a second whole sequence after that
    test_sequence("test after a reset");
    @(negedge CK2);
    #2 TEST = 1'b0;
    expect_controls_low("after the second TEST fell");
    expect_closed_loop(20, "after the second test");

    $display("sequencer_bench: %0d periods simulated", periods);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
