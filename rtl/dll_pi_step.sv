module dll_pi_step (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [5:0] target,   // the code asked for (register 0)
  output logic [5:0] code,     // the code applied now
  output logic [3:0] sela,     // one-hot: phase 0, 2, 4, 6
  output logic [3:0] selb,     // one-hot: phase 1, 3, 5, 7
  output logic [7:0] w         // thermometer: units on side B
);
  // units on side B: bit 3 is the segment's parity, bits 2:0 are r
  function automatic logic [3:0] wcount(input logic [3:0] c);
    wcount = c[3] ? 4'd8 - {1'b0, c[2:0]} : {1'b0, c[2:0]};
  endfunction

  function automatic logic [7:0] therm(input logic [3:0] n);
    therm = 8'hFF >> (4'd8 - n);
  endfunction

  // index of a one-hot select
  function automatic logic [1:0] onehot_idx(input logic [3:1] oh);
    onehot_idx = {oh[3] | oh[2], oh[3] | oh[1]};
  endfunction

  logic [5:0] diff;        // target - code, mod 64
  logic       moving, down;
  logic [2:0] s;           // segment
  logic       boundary;    // r = 0
  logic [2:0] free_ph;     // phase the free side should carry at r = 0
  logic [1:0] free_idx;
  logic       free_is_a;
  logic       switch_a, switch_b;
  logic [5:0] code_n;

  assign diff      = target - code;
  assign moving    = (diff != 6'd0);
  assign down      = diff[5];                    // 32..63 codes ahead: go down
  assign s         = code[5:3];
  assign boundary  = (code[2:0] == 3'd0);
  assign free_ph   = down ? s - 3'd1 : s + 3'd1;   // mod 8
  assign free_idx  = free_ph[2:1];
  assign free_is_a = s[0];
  assign switch_a  = boundary &&  free_is_a && (onehot_idx(sela[3:1]) != free_idx);
  assign switch_b  = boundary && !free_is_a && (onehot_idx(selb[3:1]) != free_idx);
  assign code_n    = down ? code - 6'd1 : code + 6'd1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      code <= 6'd0;
      sela <= 4'b0001;   // phase 0
      selb <= 4'b0001;   // phase 1
      w    <= 8'h00;
    end else if (switch_a) begin
      sela <= 4'b0001 << free_idx;
    end else if (switch_b) begin
      selb <= 4'b0001 << free_idx;
    end else if (moving) begin
      code <= code_n;
      w    <= therm(wcount(code_n[3:0]));
    end

  logic unused;
  assign unused = free_ph[0];

`ifndef SYNTHESIS
  always @(negedge clk)
    if (!$isunknown({sela, selb, w}))
      assert ($onehot(sela) && $onehot(selb) && (w & (w + 8'd1)) == 8'd0)
        else $error("dll_pi_step: select not one-hot or weight not a thermometer");
`endif
endmodule
