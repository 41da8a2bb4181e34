// dll_regs: the register port, in the cfg_clk domain.
//
//   addr 0  PI code [5:0]                                  read/write
//   addr 1  control: bit 0 restart (reads 1 until the request has reached
//           clk_ctl), bit 1 manual mode, bit 2 hold in manual mode   r/w
//   addr 2  status: bit 0 lock, 1 fail, 2 lol, 3 ref_lost, bits 6:4 band
//                                                          read only
//   addr 3  band [2:0] (manual mode; the band search starts from it)  r/w
//   addr 4  trim [4:0]: written, the trim of manual mode; read, the written
//           value in manual mode, else the trim in use (calibrated)
//   other addresses read 0.
//
// Writes are taken at the rising edge of cfg_clk with cfg_we high. The
// clk_ctl copy is sent as one word by dll_xfer (request toggle, data held
// until acknowledged); a write made while a word is in flight is sent when
// the acknowledge is back. Restart travels as a toggle inside the word, so
// each restart arrives once however writes are merged.
// Status comes back as one word (dll_xfer the other way, through two-flop
// synchronisers of its toggles); ref_lost is this domain's own (watchdog).
// While ref_lost is 1, lock reads 0 (the last word from clk_ctl is stale).
module dll_regs (
  input  logic        clk,         // cfg_clk
  input  logic        rst_n,       // cfg_clk domain reset
  input  logic        we,
  input  logic [2:0]  addr,
  input  logic [7:0]  wdata,
  output logic [7:0]  rdata,
  // to clk_ctl: the configuration word
  output logic [16:0] cfg_word,    // {restart toggle, trim, band, hold, manual, pi}
  output logic        cfg_load,
  input  logic        cfg_busy,
  // from clk_ctl: the status word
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
      if (dirty_q && !cfg_busy) begin        // dll_xfer takes the word now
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

  // ---- read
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
  assign unused = ^wdata[7:6];  // no register has bits 7:6
endmodule
