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

  real  lead_ps;
  logic ref_seen, fb_seen;
  logic arm1, arm2, arm2_late, armed, both;

  initial begin
    {ref_seen, fb_seen, arm1, arm2, arm2_late} = 5'b0;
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

  // core flops and their reset
  assign both = up & dn;

  always @(posedge fb_seen)  if (armed) up <= 1'b1;
  always @(posedge ref_seen) if (armed) dn <= 1'b1;

  always @(posedge both) begin
    up <= #(PFD_RESET_PS) 1'b0;
    dn <= #(PFD_RESET_PS) 1'b0;
  end

  always @(negedge armed) begin
    up <= 1'b0;
    dn <= 1'b0;
  end
endmodule
