// ==============================================================================
// ducq4_ctrl_cosim.sv        ducq4_ctrl on one input and one output vector
// ==============================================================================

`timescale 1ns/1ps

// vlnggen reorders ports, so d_cosim sees exactly one vector each way. Its
// shim takes each vector MSB first, so a deck lists inputs 14 down to 0 and
// outputs 15 down to 0.
module ducq4_ctrl_cosim (
  input  logic [14:0] inputs,
  output logic [15:0] outputs
);

  ducq4_ctrl u_ctrl (
    .clk_logic (inputs[0]),
    .clk_fbh   (inputs[1]),
    .rst_n     (inputs[2]),
    .reg_clk   (inputs[3]),
    .reg_we    (inputs[4]),
    .reg_addr  (inputs[6:5]),
    .reg_wdata (inputs[14:7]),
    .hold      (outputs[0]),
    .en        (outputs[1]),
    .band      (outputs[5:2]),
    .lock      (outputs[6]),
    .lol       (outputs[7]),
    .reg_rdata (outputs[15:8])
  );

endmodule
