// ==============================================================================
// ducq4_edges.sv        clk_fbh edge counters read in clk_logic
// ==============================================================================

module ducq4_edges #(
  parameter int BITS = 10
) (
  input  logic            clk_fbh,
  input  logic            rst_fbh_n,
  input  logic            clk_logic,
  input  logic            rst_logic_n,
  output logic [BITS-1:0] edges
);

  logic [BITS-1:0] rise_count, rise_gray, rise_sync;
  logic [BITS-1:0] fall_count, fall_gray, fall_sync;

  function automatic logic [BITS-1:0] to_gray(input logic [BITS-1:0] value);
    return value ^ (value >> 1);
  endfunction

  function automatic logic [BITS-1:0] to_binary(input logic [BITS-1:0] gray);
    logic [BITS-1:0] value;
    value[BITS-1] = gray[BITS-1];
    for (int i = BITS - 2; i >= 0; i--)
      value[i] = value[i+1] ^ gray[i];
    return value;
  endfunction

  // rising edges
  always_ff @(posedge clk_fbh or negedge rst_fbh_n)
    if (!rst_fbh_n) begin
      rise_count <= '0;
      rise_gray  <= '0;
    end else begin
      rise_count <= rise_count + 1'b1;
      rise_gray  <= to_gray(rise_count + 1'b1);
    end

  // falling edges
  always_ff @(negedge clk_fbh or negedge rst_fbh_n)
    if (!rst_fbh_n) begin
      fall_count <= '0;
      fall_gray  <= '0;
    end else begin
      fall_count <= fall_count + 1'b1;
      fall_gray  <= to_gray(fall_count + 1'b1);
    end

  // crossing to clk_logic
  ducq4_sync #(.WIDTH(BITS)) u_rise_sync (
    .clk   (clk_logic),
    .rst_n (rst_logic_n),
    .d     (rise_gray),
    .q     (rise_sync)
  );

  ducq4_sync #(.WIDTH(BITS)) u_fall_sync (
    .clk   (clk_logic),
    .rst_n (rst_logic_n),
    .d     (fall_gray),
    .q     (fall_sync)
  );

  // both edges, modulo 2^BITS
  always_ff @(posedge clk_logic or negedge rst_logic_n)
    if (!rst_logic_n) edges <= '0;
    else              edges <= to_binary(rise_sync) + to_binary(fall_sync);

endmodule
