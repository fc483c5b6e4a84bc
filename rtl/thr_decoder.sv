// thr_decoder: static 4-to-16 one-hot decoder for the EUCLOS threshold string.
// thr[3:0]   : threshold code pins (static CMOS), 0 = tap nearest `zero` (lowest assert level).
// sel[15:0]  : sel[k] = 1 iff thr == k; drives the nfet gate of tap k's transmission gate.
// sel_n[15:0]: complement of sel; drives the pfet gate of the same transmission gate.
// Purely combinational, no clock, no state. Synthesised by rtl/synth.ys to sky130_fd_sc_hd.
module thr_decoder (
    input  logic [3:0]  thr,
    output logic [15:0] sel,
    output logic [15:0] sel_n
);
  always_comb begin
    for (int k = 0; k < 16; k++) begin
      sel[k] = (thr == 4'(k));
    end
  end
  assign sel_n = ~sel;
endmodule
