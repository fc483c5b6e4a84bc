// thr_decoder_tb: self-checking Icarus bench of the threshold decoder (RTL or gate netlist).
// The reference model is written here independently of the RTL: sel = 1 << thr, sel_n = ~sel.
// Checks, each counted once in `failures`:
//   reset   : for each code, thr starts unknown (x) as at power-up, then is driven; every output
//             must then be known (no x or z) and equal to the model (2 checks per code);
//   codes   : the 16 codes in turn (1 check each);
//   steps   : every transition from code a to code b, 256 pairs (1 check each).
// Prints one line `failures = N` at the end; rtl/logic_sim.sh builds and runs it on both the RTL
// (rtl/thr_decoder.sv) and the Yosys gate netlist (build/rtl/thr_decoder.v, kit cell models).
`timescale 1ns / 1ps
`default_nettype none
module thr_decoder_tb;
  localparam int NCHECKS = 16 * 2 + 16 + 256;
  localparam time SETTLE = 20ns;   // gate models: unit delay per cell, one cell level

  logic [3:0]  thr;
  wire  [15:0] sel, sel_n;
  int failures = 0;
  int checks = 0;

  thr_decoder dut (.thr(thr), .sel(sel), .sel_n(sel_n));

  // Reference model: one-hot of the code, and its complement.
  function automatic logic [15:0] model_sel(input logic [3:0] code);
    return 16'd1 << code;
  endfunction

  task automatic check_value(input string what, input logic [3:0] code);
    logic [15:0] want;
    want = model_sel(code);
    checks++;
    if (sel !== want || sel_n !== ~want) begin
      failures++;
      $display("FAIL %s: thr=%0d sel=%b sel_n=%b, expected sel=%b sel_n=%b",
               what, code, sel, sel_n, want, ~want);
    end
  endtask

  task automatic check_known(input logic [3:0] code);
    checks++;
    if ((^{sel, sel_n}) === 1'bx) begin
      failures++;
      $display("FAIL reset: thr=%0d after power-up, unknown output sel=%b sel_n=%b",
               code, sel, sel_n);
    end
  endtask

  initial begin
    // reset test: inputs unknown, then driven
    for (int c = 0; c < 16; c++) begin
      thr = 4'bxxxx;
      #SETTLE;
      thr = 4'(c);
      #SETTLE;
      check_known(4'(c));
      check_value("reset", 4'(c));
    end
    // the 16 codes in turn
    for (int c = 0; c < 16; c++) begin
      thr = 4'(c);
      #SETTLE;
      check_value("codes", 4'(c));
    end
    // every transition a -> b
    for (int a = 0; a < 16; a++) begin
      for (int b = 0; b < 16; b++) begin
        thr = 4'(a);
        #SETTLE;
        thr = 4'(b);
        #SETTLE;
        check_value("steps", 4'(b));
      end
    end
    if (checks != NCHECKS) begin
      failures++;
      $display("FAIL bench: %0d checks run, %0d expected", checks, NCHECKS);
    end
    $display("checks run: %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
`default_nettype wire
