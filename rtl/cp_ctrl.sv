module cp_ctrl #(
    parameter int unsigned READY_CYCLES = 256,
    parameter int unsigned MAX_SKIPS = 2
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic regulate,
    input  logic skip,
    output logic pump_en,
    output logic rdy
);

  localparam int unsigned COUNT_BITS = $clog2(READY_CYCLES + 1);
  localparam int unsigned SKIP_BITS = MAX_SKIPS > 0 ? $clog2(MAX_SKIPS + 1) : 1;

  logic [1:0] en_sync;
  logic [1:0] regulate_sync;
  logic run;
  logic [SKIP_BITS-1:0] skipped;
  logic hold_off;
  logic [COUNT_BITS-1:0] count;

  // synchronisers
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en_sync       <= 2'b00;
      regulate_sync <= 2'b00;
    end else begin
      en_sync       <= {en_sync[0], en};
      regulate_sync <= {regulate_sync[0], regulate};
    end
  end

  // skip limit
  // Every falling edge that does not hold the pump off clears skipped, one
  // with en_sync[1] low included, so that a new run starts from zero.
  assign hold_off = regulate_sync[1] && skip && skipped < SKIP_BITS'(MAX_SKIPS);

  // run and pump_en move on the falling edge, so the clock generator sees
  // pump_en change only while clk is low and never cuts a phase short.
  // skip needs no synchroniser, because the comparator latches it on the
  // rising edge and holds it through the falling edge. pump_en is a flop of
  // its own, since an AND of run and a registered skip could glitch when
  // both switch on the same edge.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      run     <= 1'b0;
      pump_en <= 1'b0;
      skipped <= '0;
    end else begin
      run     <= en_sync[1];
      pump_en <= en_sync[1] && !hold_off;
      skipped <= en_sync[1] && hold_off ? skipped + 1'b1 : '0;
    end
  end

  // ready count of running cycles
  // A skipped cycle counts as well, and only run clears the count, so that
  // rdy stays up while the regulator holds the pump off.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count <= '0;
      rdy   <= 1'b0;
    end else if (!run) begin
      count <= '0;
      rdy   <= 1'b0;
    end else if (!rdy) begin
      count <= count + 1'b1;
      rdy   <= count == COUNT_BITS'(READY_CYCLES - 1);
    end
  end

endmodule
