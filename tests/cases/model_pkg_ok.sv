// ================================================================================================
// model_pkg_ok.sv: a package in the RTL's form, for the model's parser tests
// ================================================================================================
package ocapick_pkg;
  localparam logic [15:0] DELIM  = 16'h3B6D;
  localparam logic [5*NS-1:0] EVEN_SRC = {5'd3, 5'd11, 5'd2, 5'd10, 5'd1, 5'd9,  5'd0, 5'd8};
  localparam logic [5*NS-1:0] ODD_SRC  = {5'd7, 5'd15, 5'd6, 5'd14, 5'd5, 5'd13, 5'd4, 5'd12};
endpackage
