// mesring real-number model

`timescale 1ns / 1ps

module mesring_model #(
  parameter string PARAMETERS = ""
) (
  input  logic CK1,
  input  logic CK2,
  input  real  VIN,
  input  logic OPENA,
  input  logic KICKA,
  input  logic CLRA,
  input  logic OPENB,
  input  logic KICKB,
  input  logic CLRB,
  output logic DA,
  output logic DB,
  output real  STATE_A,
  output real  STATE_B
);

  // Block parameters of one corner
  real vfs;
  real gain_db;
  real radius_a;
  real radius_b;
  real mismatch_pct;
  real offset_mv;
  real delay_ns;
  real noise_uv;
  integer seed;

  // Derived loop coefficients
  // The integrating phase has a feedback factor of about 0.24 (CI, CF and 2CF on the summing node).
  localparam real BETA = 0.24;
  real g_a, g_b;
  real offset, noise;

  // Path state and the decision each DAC holds through the next integration
  real v_a, v_b;
  real x_a, x_b;
  logic y_a, y_b;

  // Read one name-value file, every name required
  function automatic real lookup(input string path, input string name);
    integer file, count;
    string key;
    real value;
    bit found;
    found = 0;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "mesring_model: cannot open %s", path);
    while (!$feof(file)) begin
      count = $fscanf(file, "%s %f\n", key, value);
      if (count == 2 && key == name) begin
        lookup = value;
        found = 1;
      end else if (count != 2 && count > 0) begin
        $fatal(1, "mesring_model: %s has an unreadable line near %s", path, key);
      end
    end
    $fclose(file);
    if (!found) $fatal(1, "mesring_model: %s gives no %s", path, name);
  endfunction

  // Unit normal deviate from the seeded generator
  function automatic real normal();
    normal = $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  initial begin
    string path;
    path = PARAMETERS;
    void'($value$plusargs("parameters=%s", path));
    if (path == "") $fatal(1, "mesring_model: no parameter file (+parameters=FILE)");

    vfs          = lookup(path, "vfs");
    gain_db      = lookup(path, "gain_db");
    radius_a     = lookup(path, "radius_a");
    radius_b     = lookup(path, "radius_b");
    mismatch_pct = lookup(path, "mismatch_pct");
    offset_mv    = lookup(path, "offset_mv");
    delay_ns     = lookup(path, "delay_ns");
    noise_uv     = lookup(path, "noise_uv");
    seed         = $rtoi(lookup(path, "seed"));

    // Share the mismatch between the paths, and take the finite gain's error on g
    g_a = (1.0 + mismatch_pct / 200.0) / (1.0 + 1.0 / (BETA * 10.0 ** (gain_db / 20.0)));
    g_b = (1.0 - mismatch_pct / 200.0) / (1.0 + 1.0 / (BETA * 10.0 ** (gain_db / 20.0)));
    offset = offset_mv * 1.0e-3;
    noise = noise_uv * 1.0e-6;
  end

  initial begin
    v_a = 0.0;
    v_b = 0.0;
    x_a = 0.0;
    x_b = 0.0;
    y_a = 1'b1;
    y_b = 1'b1;
    DA = 1'b1;
    DB = 1'b1;
  end

  assign STATE_A = v_a;
  assign STATE_B = v_b;

  // One update: v[k] = -r v[k-1] - g x[k] + g vfs y[k-1]
  // With the loop open the input is never sampled and the DAC gives nothing, except the
  // forced y = +1 of a kick. The noise is input-referred and enters every update.
  function automatic real update(input real v, input real r, input real g, input real x,
                                 input logic y, input logic open, input logic kick,
                                 input logic clear);
    real input_term, dac_term;
    if (clear) return 0.0;
    input_term = open ? 0.0 : x;
    dac_term = open ? (kick ? 1.0 : 0.0) : (y ? 1.0 : -1.0);
    return -r * v - g * (input_term + noise * normal()) + g * vfs * dac_term;
  endfunction

  // End of phi1: path A samples and latches its decision, path B integrates and decides
  // Path B's controls come from the sequencer's phi2 latches and are steady through phi1.
  always @(negedge CK1) begin
    x_a = VIN;
    y_a = DA;
    v_b = update(v_b, radius_b, g_b, x_b, y_b, OPENB, KICKB, CLRB);
    DB <= #(delay_ns) (v_b > offset);
  end

  // End of phi2: path B samples and latches its decision, path A integrates and decides
  // Path A's controls change only after phi1 rises, so they are steady through phi2.
  always @(negedge CK2) begin
    x_b = VIN;
    y_b = DB;
    v_a = update(v_a, radius_a, g_a, x_a, y_a, OPENA, KICKA, CLRA);
    DA <= #(delay_ns) (v_a > offset);
  end

endmodule
