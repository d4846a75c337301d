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

  logic en_meta, regulate_meta;
  logic en_sync, regulate_sync;
  logic run;
  logic [SKIP_BITS-1:0] skipped;
  logic hold_off;
  logic [COUNT_BITS-1:0] count;
  logic syncing;
  logic counting;
  logic busy;
  logic gclk;
  logic sync_gclk;
  logic count_gclk;

  // clock gates
  // Only the first gate's latch takes every edge of clk, so the settled logic
  // draws almost nothing, and the regulator clocks gclk for pump_en and the
  // skip count alone. en and regulate reach the first two latches with no
  // flop between, so a change as one closes can leave its clock a short
  // pulse. That gate's enable is then low from every other source, so each
  // flop behind it but en_meta and regulate_meta already holds its next value.
  assign syncing = en != en_meta || regulate != regulate_meta ||
                   en_meta != en_sync || regulate_meta != regulate_sync || run != en_sync;
  assign counting = (run && !rdy) || (!run && (rdy || count != '0));
  assign busy = syncing || counting || (regulate_sync && en_sync) || skipped != '0;

  cp_clock_gate gate (
      .clk   (clk),
      .enable(busy),
      .gclk  (gclk)
  );

  cp_clock_gate sync_gate (
      .clk   (gclk),
      .enable(syncing),
      .gclk  (sync_gclk)
  );

  cp_clock_gate count_gate (
      .clk   (gclk),
      .enable(counting),
      .gclk  (count_gclk)
  );

  // synchronisers
  always_ff @(posedge sync_gclk or negedge rst_n) begin
    if (!rst_n) begin
      en_meta       <= 1'b0;
      regulate_meta <= 1'b0;
      en_sync       <= 1'b0;
      regulate_sync <= 1'b0;
    end else begin
      en_meta       <= en;
      regulate_meta <= regulate;
      en_sync       <= en_meta;
      regulate_sync <= regulate_meta;
    end
  end

  always_ff @(negedge sync_gclk or negedge rst_n) begin
    if (!rst_n) run <= 1'b0;
    else run <= en_sync;
  end

  // skip limit
  // Every falling edge that does not hold the pump off clears skipped, one
  // with en_sync low included, so that a new run starts from zero.
  assign hold_off = regulate_sync && skip && skipped < SKIP_BITS'(MAX_SKIPS);

  // run and pump_en move on the falling edge, so the clock generator sees
  // pump_en change only while clk is low and never cuts a phase short.
  // run sits with the synchronisers, on their gate.
  // skip needs no synchroniser, because the comparator latches it on the
  // rising edge and holds it through the falling edge. pump_en is a flop of
  // its own, since an AND of run and a registered skip could glitch when
  // both switch on the same edge.
  always_ff @(negedge gclk or negedge rst_n) begin
    if (!rst_n) begin
      pump_en <= 1'b0;
      skipped <= '0;
    end else begin
      pump_en <= en_sync && !hold_off;
      skipped <= en_sync && hold_off ? skipped + 1'b1 : '0;
    end
  end

  // ready count of running cycles
  // A skipped cycle counts as well, and only run clears the count, so that
  // rdy stays up while the regulator holds the pump off.
  always_ff @(posedge count_gclk or negedge rst_n) begin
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

// the kit's latch-based gate for the flow, the same latch and AND for simulation
module cp_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gclk
);

`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 kit_gate (
      .CLK (clk),
      .GATE(enable),
      .GCLK(gclk)
  );
`else
  logic enable_latched;
  always_latch if (!clk) enable_latched = enable;
  assign gclk = clk && enable_latched;
`endif

endmodule
