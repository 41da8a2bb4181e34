module dll_regs (
  input  logic        clk,         // cfg_clk
  input  logic        rst_n,
  input  logic        we,
  input  logic [2:0]  addr,
  input  logic [7:0]  wdata,
  output logic [7:0]  rdata,
  output logic [16:0] cfg_word,    // {restart toggle, trim, band, hold, manual, pi}
  output logic        cfg_load,
  input  logic        cfg_busy,
  input  logic [10:0] st_word,     // {trim[4:0], band[2:0], lol, fail, lock}
  input  logic        ref_lost
);
  logic [5:0] pi_q;
  logic       manual_q, hold_q, rst_tgl_q;
  logic [2:0] band_q;
  logic [4:0] trim_q;
  logic       dirty_q;       // a write not yet sent
  logic       rst_pend_q;    // a restart not yet sent
  logic       rst_fly_q;     // the word in flight carries a restart

  assign cfg_word = {rst_tgl_q, trim_q, band_q, hold_q, manual_q, pi_q};
  assign cfg_load = dirty_q;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      pi_q       <= 6'd0;
      manual_q   <= 1'b0;
      hold_q     <= 1'b0;
      rst_tgl_q  <= 1'b0;
      band_q     <= 3'd0;
      trim_q     <= 5'd16;
      dirty_q    <= 1'b0;
      rst_pend_q <= 1'b0;
      rst_fly_q  <= 1'b0;
    end else begin
      if (dirty_q && !cfg_busy) begin        // taken by dll_xfer now
        dirty_q    <= 1'b0;
        rst_pend_q <= 1'b0;
        rst_fly_q  <= rst_pend_q;
      end
      if (we) begin
        case (addr)
          3'd0: begin pi_q <= wdata[5:0]; dirty_q <= 1'b1; end
          3'd1: begin
            manual_q <= wdata[1];
            hold_q   <= wdata[2];
            dirty_q  <= 1'b1;
            if (wdata[0]) begin
              rst_tgl_q  <= ~rst_tgl_q;
              rst_pend_q <= 1'b1;
            end
          end
          3'd3: begin band_q <= wdata[2:0]; dirty_q <= 1'b1; end
          3'd4: begin trim_q <= wdata[4:0]; dirty_q <= 1'b1; end
          default: ;
        endcase
      end
    end

  // read
  logic       st_lock, st_fail, st_lol;
  logic [2:0] st_band;
  logic [4:0] st_trim;
  assign {st_trim, st_band, st_lol, st_fail, st_lock} = st_word;

  always_comb
    case (addr)
      3'd0:    rdata = {2'b00, pi_q};
      3'd1:    rdata = {5'd0, hold_q, manual_q, rst_pend_q | (cfg_busy & rst_fly_q)};
      3'd2:    rdata = {1'b0, st_band, ref_lost, st_lol | ref_lost, st_fail,
                        st_lock & ~ref_lost};
      3'd3:    rdata = {5'd0, band_q};
      3'd4:    rdata = {3'd0, manual_q ? trim_q : st_trim};
      default: rdata = 8'd0;
    endcase

  logic unused;
  assign unused = ^wdata[7:6];
endmodule
