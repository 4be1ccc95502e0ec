// Arran SAR controller

module arran_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       cmp,
    output logic       hold,
    output logic       strobe_en,
    output logic [9:0] bits,
    output logic [9:0] code,
    output logic       drdy
);

  // Every register resets to zero, so the bits are stored relative to their
  // preset. Zero is also where the compiled model in d_cosim powers up, and
  // it sees no reset edge at time zero.
  localparam logic [9:0] PRESET = 10'b10_0000_0000;

  // Cycle numbers within a conversion
  // Cycle 0 carries DRDY and already tracks, so a conversion samples for five
  // cycles, or six after wake-up, then holds for one and decides for ten.
  localparam logic [3:0] LAST_SAMPLE = 4'd4;
  localparam logic [3:0] FIRST_BIT = 4'd6;
  localparam logic [3:0] LAST_BIT = 4'd15;

  logic       rst_meta, rst_sync;
  logic       sleep;
  logic       wake_meta, awake;
  logic [3:0] cycle;
  logic       warm;
  logic [9:0] bits_delta;
  logic [9:0] bits_next;
  logic [3:0] bit_index;
  logic [3:0] cycle_next;
  logic       last_bit;
  logic [9:1] decided;

  // Reset synchroniser for the code register
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rst_meta <= 1'b0;
      rst_sync <= 1'b0;
    end else begin
      rst_meta <= 1'b1;
      rst_sync <= rst_meta;
    end
  end

  // Wake synchroniser
  // PD or RST_N clears both flops at once, so a pulse shorter than a cycle
  // still abandons the conversion. Release takes two falling edges.
  assign sleep = pd | ~rst_n;

  always_ff @(negedge clk or posedge sleep) begin
    if (sleep) begin
      wake_meta <= 1'b0;
      awake     <= 1'b0;
    end else begin
      wake_meta <= 1'b1;
      awake     <= wake_meta;
    end
  end

  // Next cycle and trial bits
  assign bits = bits_delta ^ PRESET;
  assign bit_index = LAST_BIT - cycle;
  assign cycle_next = cycle + 4'd1;

  always_comb begin
    bits_next = bits;
    if (cycle == LAST_BIT) begin
      bits_next = PRESET;
    end else if (cycle >= FIRST_BIT) begin
      for (int k = 0; k < 10; k++) begin
        if (bit_index == 4'(k)) bits_next[k] = cmp;
        if (bit_index == 4'(k + 1)) bits_next[k] = 1'b1;
      end
    end
  end

  // Conversion sequence
  // The first sample after wake-up is stretched by one cycle through warm,
  // which holds cycle 0 for an extra cycle.
  always_ff @(negedge clk or negedge awake) begin
    if (!awake) begin
      cycle      <= 4'd0;
      warm       <= 1'b0;
      hold       <= 1'b0;
      strobe_en  <= 1'b0;
      bits_delta <= 10'd0;
    end else if (!warm) begin
      warm <= 1'b1;
    end else begin
      cycle      <= cycle_next;
      hold       <= cycle_next > LAST_SAMPLE;
      strobe_en  <= cycle_next >= FIRST_BIT;
      bits_delta <= bits_next ^ PRESET;
    end
  end

  // Decided bits, kept apart from the conversion's asynchronous clear
  // PD clears bits at any instant, so near the last edge the code could mix cleared and
  // decided bits. The code is loaded from this copy, taken one edge earlier, and the ready
  // pulse and the code load share one decode of the cycle.
  always_ff @(negedge clk or negedge rst_sync) begin
    if (!rst_sync) begin
      decided <= 9'd0;
    end else begin
      decided <= bits_next[9:1];
    end
  end

  assign last_bit = cycle == LAST_BIT;

  // Ready pulse, cleared by RST_N alone
  always_ff @(negedge clk or negedge rst_sync) begin
    if (!rst_sync) begin
      drdy <= 1'b0;
    end else begin
      drdy <= last_bit;
    end
  end

  // Output code
  always_ff @(negedge clk or negedge rst_sync) begin
    if (!rst_sync) begin
      code <= 10'd0;
    end else if (last_bit) begin
      code <= {decided, cmp};
    end
  end

endmodule
