`timescale 1ps/1fs
module dll_pfd_model (
  input  logic ref_in,
  input  logic fb_in,
  input  logic rst,
  input  real  offset_ps,
  output logic up,
  output logic dn
);
  import dll_fit::*;

  real  lead_ps, up_ps, dn_ps, error_ps;
  logic ref_seen, fb_seen;
  logic arm1, arm2, arm2_late, armed, both;

  initial begin
    {ref_seen, fb_seen, arm1, arm2, arm2_late} = 5'b0;
    up_ps = 0.0;
    dn_ps = 0.0;
    {up, dn} = 2'b0;
  end

  // offset_ps is a detector and pump offset that only the trim sees;
  // PFD_SKEW_PS, dn's lag at zero error, acts as a delay of ref
  assign lead_ps = offset_ps - PFD_SKEW_PS;
  always @(posedge ref_in) ref_seen <= #(lead_ps < 0.0 ? -lead_ps : 0.0) 1'b1;
  always @(negedge ref_in) ref_seen <= #(lead_ps < 0.0 ? -lead_ps : 0.0) 1'b0;
  always @(posedge fb_in)  fb_seen  <= #(lead_ps > 0.0 ?  lead_ps : 0.0) 1'b1;
  always @(negedge fb_in)  fb_seen  <= #(lead_ps > 0.0 ?  lead_ps : 0.0) 1'b0;

  // arming: the second falling fb edge after rst (review R1)
  always @(negedge fb_seen or posedge rst)
    if (rst) {arm1, arm2} <= 2'b00;
    else     {arm1, arm2} <= {1'b1, arm1};

  always @(posedge arm2) arm2_late <= #(PFD_ARM_PS) 1'b1;
  always @(negedge arm2) arm2_late <= 1'b0;
  assign armed = arm2 & arm2_late & !rst;

  // the measured curve: a lead of e ps carries the charge of e - loss(e);
  // linear from no loss at no lead through the points, held beyond the last
  function automatic real curve_error(input int k);
    case (k)
      1: return PFD_CURVE_E1_PS;
      2: return PFD_CURVE_E2_PS;
      3: return PFD_CURVE_E3_PS;
      4: return PFD_CURVE_E4_PS;
      5: return PFD_CURVE_E5_PS;
      6: return PFD_CURVE_E6_PS;
      default: return 0.0;
    endcase
  endfunction

  function automatic real curve_loss(input int k, input logic up_side);
    case (k)
      1: return up_side ? PFD_LOSS_UP1_PS : PFD_LOSS_DN1_PS;
      2: return up_side ? PFD_LOSS_UP2_PS : PFD_LOSS_DN2_PS;
      3: return up_side ? PFD_LOSS_UP3_PS : PFD_LOSS_DN3_PS;
      4: return up_side ? PFD_LOSS_UP4_PS : PFD_LOSS_DN4_PS;
      5: return up_side ? PFD_LOSS_UP5_PS : PFD_LOSS_DN5_PS;
      6: return up_side ? PFD_LOSS_UP6_PS : PFD_LOSS_DN6_PS;
      default: return 0.0;
    endcase
  endfunction

  function automatic real loss(input real e, input logic up_side);
    if (e <= 0.0) return 0.0;
    for (int k = 1; k <= 6; k++)
      if (e < curve_error(k))
        return curve_loss(k - 1, up_side) + (curve_loss(k, up_side) - curve_loss(k - 1, up_side))
               * (e - curve_error(k - 1)) / (curve_error(k) - curve_error(k - 1));
    return curve_loss(6, up_side);
  endfunction

  // core flops and their reset
  assign both = up & dn;

  always @(posedge fb_seen) if (armed && !up) begin
    up    <= 1'b1;
    up_ps  = $realtime;
  end
  always @(posedge ref_seen) if (armed && !dn) begin
    dn    <= 1'b1;
    dn_ps  = $realtime;
  end

  // the leading flop clears early by the loss of the input's lead, the
  // flops' lead less the skew that offsets them at zero error
  always @(posedge both) begin
    error_ps = dn_ps - up_ps - PFD_SKEW_PS;
    up <= #(dn_ps > up_ps ? clear_ps(loss(error_ps, 1'b1)) : PFD_RESET_PS) 1'b0;
    dn <= #(up_ps > dn_ps ? clear_ps(loss(-error_ps, 1'b0)) : PFD_RESET_PS) 1'b0;
  end

  function automatic real clear_ps(input real early_ps);
    return (PFD_RESET_PS - early_ps > 0.0) ? PFD_RESET_PS - early_ps : 0.0;
  endfunction

  always @(negedge armed) begin
    up <= 1'b0;
    dn <= 1'b0;
  end
endmodule
