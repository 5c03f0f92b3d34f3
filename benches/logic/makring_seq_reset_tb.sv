`timescale 1ns / 1ps

module makring_seq_reset_tb;

  localparam real HALF_PERIOD  = 15.625;  // 32 MHz CLK
  localparam real SETTLE       = 0.5;
  localparam int  SCENARIOS    = 3;
  localparam int  REPORT_LIMIT = 6;       // unknown-output lines per scenario

  // Every flop, latch and input starts unknown. Each scenario has its own sequencer.
  logic [SCENARIOS-1:0] clk;
  logic [SCENARIOS-1:0] pd;
  logic [SCENARIOS-1:0] clk_run;
  wire  [SCENARIOS-1:0] en, fast, boost, ready;

  string scenario_names [SCENARIOS] = '{"clk_running", "clk_stopped_low", "clk_stopped_high"};
  logic  stopped_level [SCENARIOS]  = '{1'b0, 1'b0, 1'b1};

  int scenario_checks [SCENARIOS];
  int scenario_unknown [SCENARIOS];
  int checks  = 0;
  int unknown = 0;

  task automatic check(int index);
    logic [3:0] outputs;
    outputs = {en[index], fast[index], boost[index], ready[index]};
    checks++;
    scenario_checks[index]++;
    for (int bit_index = 0; bit_index < 4; bit_index++)
      if ($isunknown(outputs[bit_index])) begin
        unknown++;
        scenario_unknown[index]++;
      end
    if ($isunknown(outputs) && scenario_unknown[index] <= REPORT_LIMIT)
      $display("unknown output in %s at %0.3f ns: EN FAST BOOST READY %b (CLK %b, PD %b)",
               scenario_names[index], $realtime, outputs, clk[index], pd[index]);
  endtask

  for (genvar index = 0; index < SCENARIOS; index++) begin : scenario

    makring_seq dut (
      .CLK  (clk[index]),
      .PD   (pd[index]),
      .EN   (en[index]),
      .FAST (fast[index]),
      .BOOST(boost[index]),
      .READY(ready[index])
    );

    // CLOCK
    initial begin
      #5.0;
      clk[index]     = stopped_level[index];
      clk_run[index] = (index == 0);
      forever begin
        #HALF_PERIOD;
        if (clk_run[index]) clk[index] = ~clk[index];
      end
    end

    // POWER-DOWN, THEN RELEASE
    // Checks start after PD is asserted. The stopped clocks restart with the release, and
    // the checks go on through the wake-up, so state that PD left unknown shows here too.
    initial begin
      #50.0 pd[index] = 1'b1;
      for (int step = 0; step < 20; step++) begin
        #SETTLE check(index);
        #(HALF_PERIOD - SETTLE);
      end

      #3.0;
      pd[index]      = 1'b0;
      clk_run[index] = 1'b1;
      #SETTLE check(index);
      for (int step = 0; step < 24; step++) begin
        @(clk[index]);
        #SETTLE check(index);
      end
    end

  end

  // SUMMARY
  initial begin
    #2000.0;
    for (int index = 0; index < SCENARIOS; index++)
      $display("scenario %s: %0d unknown outputs in %0d checks", scenario_names[index],
               scenario_unknown[index], scenario_checks[index]);
    $display("reset_checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
