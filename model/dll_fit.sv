`ifndef DLL_FIT
`define DLL_FIT "fits/tt.svh"
`endif
`include `DLL_FIT
