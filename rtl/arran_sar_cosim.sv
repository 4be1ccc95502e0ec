// Arran SAR controller for d_cosim

module arran_sar_cosim (
    input  logic [3:0]  din,
    output logic [22:0] dout
);

  logic       hold, strobe_en, drdy;
  logic [9:0] bits, code;

  arran_sar sar (
      .clk      (din[0]),
      .rst_n    (din[1]),
      .pd       (din[2]),
      .cmp      (din[3]),
      .hold     (hold),
      .strobe_en(strobe_en),
      .bits     (bits),
      .code     (code),
      .drdy     (drdy)
  );

  // Invert the switch controls; the bench's DVDD inverters restore them
  assign dout = {drdy, code, ~bits, ~strobe_en, ~hold};

  // Print each code as it becomes ready
  // The flush lets a reader of the simulator's output see the code at once.
  always @(posedge drdy) begin
    $display("arran_sar: code %0d ready", code);
    $fflush();
  end

endmodule
