module cp_ctrl #(
    parameter int unsigned READY_CYCLES = 256
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    output logic pump_en,
    output logic rdy
);

  localparam int unsigned COUNT_BITS = $clog2(READY_CYCLES + 1);

  logic [1:0] en_sync;
  logic [COUNT_BITS-1:0] count;

  // en synchroniser
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) en_sync <= 2'b00;
    else en_sync <= {en_sync[0], en};
  end

  // pump_en moves on the falling edge, so the clock generator sees it change
  // only while clk is low and never cuts a phase short
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) pump_en <= 1'b0;
    else pump_en <= en_sync[1];
  end

  // ready count of enabled cycles
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count <= '0;
      rdy   <= 1'b0;
    end else if (!pump_en) begin
      count <= '0;
      rdy   <= 1'b0;
    end else if (!rdy) begin
      count <= count + 1'b1;
      rdy   <= count == COUNT_BITS'(READY_CYCLES - 1);
    end
  end

endmodule
