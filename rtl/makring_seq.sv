// Wake-up sequencer of the Makring mixer, reset asynchronously by PD.
module makring_seq (
  input  logic CLK,
  input  logic PD,
  output logic EN,
  output logic FAST,
  output logic BOOST,
  output logic READY
);

  localparam logic [2:0] READY_COUNT = 3'd4;  // READY on the sixth CLK edge after release

  logic       reset_n;
  logic       gate_enable;
  logic       gated_clk;
  logic [1:0] sync;
  logic [2:0] count;

  assign reset_n = ~PD;

  // CLOCK GATE
  // The clock stops in power-down and once READY is up, so the flops draw no clock power there.
  assign gate_enable = ~PD & ~READY;

  sg13g2_lgcp_1 clock_gate (
    .GCLK(gated_clk),
    .CLK (CLK),
    .GATE(gate_enable)
  );

  // RELEASE SYNCHRONISER
  always_ff @(posedge gated_clk or negedge reset_n) begin
    if (!reset_n) sync <= 2'b00;
    else          sync <= {sync[0], 1'b1};
  end

  // WINDOW COUNTER
  always_ff @(posedge gated_clk or negedge reset_n) begin
    if (!reset_n)                           count <= 3'd0;
    else if (sync[1] && count != READY_COUNT) count <= count + 3'd1;
  end

  // OUTPUTS
  // EN follows PD at once. FAST is a decode of the counter, so it is high from reset
  // until the third edge after release; BOOST is FAST outside power-down.
  assign EN    = ~PD;
  assign FAST  = (count == 3'd0);
  assign BOOST = FAST & ~PD;
  assign READY = (count == READY_COUNT);

endmodule
