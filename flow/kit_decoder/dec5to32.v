// kit_dec5to32: the uvtspcslice 5-to-32 decoder macro's function, written for
// synthesis onto sg13g2_stdcell (flow/kit_decoder, run by benches/kit_decoder.py).
//
//   posedge CLK  the 6-bit register takes {EN, A4..A0} (SE = 0) or shifts
//                SI -> A0 -> A1 -> A2 -> A3 -> A4 -> EN -> SO (SE = 1);
//                RN low clears it at once (asynchronous, active low)
//   posedge CLK  the decoded word lines are registered once more, so WL for the
//                address taken at edge k appears after edge k+1 (as in our macro)
// WL[i] = EN_reg & (A_reg == i). The word-line register is cleared by RN as well.
module kit_dec5to32 (CLK, SI, SE, RN, A0, A1, A2, A3, A4, EN, SO, WL);
  input CLK, SI, SE, RN, A0, A1, A2, A3, A4, EN;
  output SO;
  output [31:0] WL;

  reg r_A0, r_A1, r_A2, r_A3, r_A4, r_EN;
  reg [31:0] wl_q;

  always @(posedge CLK or negedge RN)
    if (!RN) begin
      r_A0 <= 1'b0; r_A1 <= 1'b0; r_A2 <= 1'b0; r_A3 <= 1'b0; r_A4 <= 1'b0; r_EN <= 1'b0;
    end else if (SE) begin
      r_A0 <= SI; r_A1 <= r_A0; r_A2 <= r_A1; r_A3 <= r_A2; r_A4 <= r_A3; r_EN <= r_A4;
    end else begin
      r_A0 <= A0; r_A1 <= A1; r_A2 <= A2; r_A3 <= A3; r_A4 <= A4; r_EN <= EN;
    end

  wire [4:0] a = {r_A4, r_A3, r_A2, r_A1, r_A0};

  always @(posedge CLK or negedge RN)
    if (!RN) wl_q <= 32'b0;
    else wl_q <= r_EN ? (32'b1 << a) : 32'b0;

  assign SO = r_EN;
  assign WL = wl_q;
endmodule
