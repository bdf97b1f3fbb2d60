// Test-access register that selects the agref test source.
module agref_tar (
  input  logic sclk,
  input  logic sdi,
  input  logic sload,
  input  logic rst_n,
  output logic en_vbe,
  output logic en_ptat,
  output logic en_vref,
  output logic sdo
);

  logic [3:0] shift;

  // SHIFT CHAIN
  always_ff @(posedge sclk or negedge rst_n) begin
    if (!rst_n)
      shift <= '0;
    else if (!sload)
      shift <= {shift[2:0], sdi};
  end

  assign sdo = shift[3];

  // UPDATE REGISTER
  // Select bits [1:0] are decoded ahead of the flip-flops so that each enable
  // is a flop output and cannot glitch when the selection changes. Bits [3:2]
  // have no function and are only read back through the shift chain.
  always_ff @(posedge sclk or negedge rst_n) begin
    if (!rst_n) begin
      en_vbe  <= 1'b0;
      en_ptat <= 1'b0;
      en_vref <= 1'b0;
    end else if (sload) begin
      en_vbe  <= (shift[1:0] == 2'b01);
      en_ptat <= (shift[1:0] == 2'b10);
      en_vref <= (shift[1:0] == 2'b11);
    end
  end

endmodule
