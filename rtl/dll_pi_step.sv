// dll_pi_step: applies the interpolator code, one step a clk_ctl cycle.
//
// Map (doc/interfaces.md, "Phases and the interpolator code"): for code c,
// segment s = c div 8 lies between phase s and phase s+1 (mod 8), r = c mod 8.
// Side A of the multiplexer takes the even phases (sela one-hot: phase 0, 2,
// 4, 6), side B the odd ones (selb: 1, 3, 5, 7). w is a thermometer of the
// units steered to side B: r when s is even (A = phase s, B = phase s+1),
// 8 - r when s is odd (B = phase s, A = phase s+1).
//
// At a segment boundary (r = 0) all eight units sit on phase s and the other
// side (the free side) carries no weight. The free side's phase is then
// phase s+1 (the map), or phase s-1 while the code is moving down, since the
// next code down weights phase s-1.
//
// Each clk_ctl edge does at most one of two things (review R8):
//   - switch the free side's select, only at r = 0: that side's weight has
//     been zero since an earlier edge, so the switch comes at least one cycle
//     after its weight reached zero;
//   - step the code by one LSB (w changes by one unit), only when no select
//     has to change: a side gains weight at least one cycle after its select
//     was set.
// So the applied code moves one LSB a cycle, with one extra cycle at a
// segment boundary where a select changes. It moves towards the target the
// shorter way round the 64 codes (63 to 0 is one LSB); a target exactly 32
// codes away is reached going down.
module dll_pi_step (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [5:0] target,   // the code asked for (register 0)
  output logic [5:0] code,     // the code applied now
  output logic [3:0] sela,     // one-hot: phase 0, 2, 4, 6
  output logic [3:0] selb,     // one-hot: phase 1, 3, 5, 7
  output logic [7:0] w         // thermometer: units on side B
);
  // weight on side B, 0..8, for a code
  // c = code[3:0]: bit 3 is the segment's parity, bits 2:0 are r
  function automatic logic [3:0] wcount(input logic [3:0] c);
    wcount = c[3] ? 4'd8 - {1'b0, c[2:0]} : {1'b0, c[2:0]};
  endfunction

  function automatic logic [7:0] therm(input logic [3:0] n);
    therm = 8'hFF >> (4'd8 - n);
  endfunction

  // index of a one-hot select (bit 0 is implied when bits 3:1 are 0)
  function automatic logic [1:0] onehot_idx(input logic [3:1] oh);
    onehot_idx = {oh[3] | oh[2], oh[3] | oh[1]};
  endfunction

  logic [5:0] diff;        // target - code, mod 64
  logic       moving, down;
  logic [2:0] s;           // segment of the applied code
  logic       boundary;    // r = 0
  logic [2:0] free_ph;     // phase the free side should carry at r = 0
  logic [1:0] free_idx;    // its index on that side (phase div 2)
  logic       free_is_a;   // the free side is A (s odd)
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
  assign unused = free_ph[0];   // the side follows from s, not from this bit
endmodule
