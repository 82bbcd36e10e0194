// ==============================================================================
// ducq4_sync.sv        two-flop synchronizer
// ==============================================================================

module ducq4_sync #(
  parameter int WIDTH = 1
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] d,
  output logic [WIDTH-1:0] q
);

  logic [WIDTH-1:0] stage;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {q, stage} <= '0;
    else        {q, stage} <= {stage, d};

endmodule
