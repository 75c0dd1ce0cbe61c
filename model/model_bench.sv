// mesring model stimulus bench

`timescale 1ns / 1ps

module model_bench;

  // Two-phase clock: 500 ns period, 5 ns gaps
  localparam real PHASE = 245.0;
  localparam real GAP = 5.0;

  logic CK1 = 1'b0;
  logic CK2 = 1'b0;
  real VIN = 0.0;
  logic DA, DB;
  real STATE_A, STATE_B;

  mesring_model model (
    .CK1(CK1), .CK2(CK2), .VIN(VIN),
    .OPENA(1'b0), .KICKA(1'b0), .CLRA(1'b0), .OPENB(1'b0), .KICKB(1'b0), .CLRB(1'b0),
    .DA(DA), .DB(DB), .STATE_A(STATE_A), .STATE_B(STATE_B)
  );

  string stimulus_path, decisions_path;
  integer stimulus, decisions, count, m, start;
  real samples[$];
  real value;

  // Decision m is read from the path that integrated in the phase ending at instant m
  function automatic logic decided(input integer m);
    logic phi1_ended;
    phi1_ended = ((m + start) % 2) == 1;
    decided = phi1_ended ? DB : DA;
  endfunction

  initial begin
    // Read the input, one differential sample per sampling instant
    if (!$value$plusargs("stimulus=%s", stimulus_path)) $fatal(1, "model_bench: no +stimulus=FILE");
    if (!$value$plusargs("decisions=%s", decisions_path)) $fatal(1, "model_bench: no +decisions=FILE");
    if (!$value$plusargs("start=%d", start)) start = 1;
    if (start != 1 && start != 2) $fatal(1, "model_bench: +start must be 1 (phi1 first) or 2");
    start = start % 2;
    stimulus = $fopen(stimulus_path, "r");
    if (stimulus == 0) $fatal(1, "model_bench: cannot open %s", stimulus_path);
    while ($fscanf(stimulus, "%f\n", value) == 1) samples.push_back(value);
    if (!$feof(stimulus)) $fatal(1, "model_bench: %s holds a line that is not a number", stimulus_path);
    $fclose(stimulus);
    count = samples.size();
    if (count < 2) $fatal(1, "model_bench: %s holds %0d samples", stimulus_path, count);
    $display("model_bench: %0d samples from %s", count, stimulus_path);

    decisions = $fopen(decisions_path, "w");
    if (decisions == 0) $fatal(1, "model_bench: cannot write %s", decisions_path);

    // Clock each phase, and read the last decision just before the next instant
    for (m = 0; m <= count; m++) begin
      if ((m + start) % 2 == 1) CK1 = 1'b1;
      else CK2 = 1'b1;
      #(PHASE - 1.0);
      if (m > 0) $fdisplay(decisions, "%0d", decided(m - 1) ? 1 : -1);
      if (m == count) break;
      VIN = samples[m];
      #1.0;
      CK1 = 1'b0;
      CK2 = 1'b0;
      #(GAP);
    end
    $fclose(decisions);
    $display("model_bench: %0d decisions written to %s", count, decisions_path);
    $finish;
  end

endmodule
