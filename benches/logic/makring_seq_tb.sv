`timescale 1ns / 1ps

module makring_seq_tb;

  localparam real HALF_PERIOD  = 15.625;  // 32 MHz CLK
  localparam real SETTLE       = 0.5;
  localparam int  SYNC_EDGES   = 2;
  localparam int  FAST_EDGE    = SYNC_EDGES + 1;
  localparam int  READY_EDGE   = 6;
  localparam int  RANDOM_SLOTS = 40000;   // half periods
  localparam int  RANDOM_SEED  = 7411;
  localparam int  REPORT_LIMIT = 6;       // mismatch lines per case
  localparam int  CASES        = 15;

  logic clk;
  logic pd;
  logic clk_run;
  wire  en, fast, boost, ready;

  makring_seq dut (
    .CLK  (clk),
    .PD   (pd),
    .EN   (en),
    .FAST (fast),
    .BOOST(boost),
    .READY(ready)
  );

  // CLOCK
  // CLK toggles only on a fixed grid of half periods, so a stopped clock restarts in phase
  // and every PD change can be kept at least 1 ns away from a CLK edge.
  event tick;

  initial begin
    clk     = 1'b0;
    clk_run = 1'b1;
    forever begin
      #HALF_PERIOD;
      if (clk_run) clk = ~clk;
      ->tick;
    end
  end

  // REFERENCE MODEL
  // Rising CLK edges since PD was last released. The first SYNC_EDGES of them pass the
  // release through the synchroniser, FAST falls on FAST_EDGE and READY rises on READY_EDGE.
  int   edges;
  logic model_en, model_fast, model_boost, model_ready;

  always @(posedge clk or posedge pd)
    if (pd)                      edges <= 0;
    else if (edges < READY_EDGE) edges <= edges + 1;

  assign model_en    = !pd;
  assign model_fast  = pd || edges < FAST_EDGE;
  assign model_boost = model_fast && !pd;
  assign model_ready = !pd && edges >= READY_EDGE;

  // CHECKER
  string case_names [CASES] = '{
    "power_up",
    "normal_sequence",
    "release_after_rise",
    "release_before_rise",
    "release_after_fall",
    "release_before_fall",
    "pulse_in_synchroniser",
    "pulse_after_fast",
    "pulse_across_rise",
    "pulse_after_ready",
    "pd_before_fast",
    "pd_before_ready",
    "clk_stopped_low",
    "clk_stopped_high",
    "random"
  };
  int case_index = 0;
  int case_checks [CASES];
  int case_failures [CASES];
  int checks   = 0;
  int failures = 0;

  task automatic compare();
    logic [3:0] got, want;
    got  = {en, fast, boost, ready};
    want = {model_en, model_fast, model_boost, model_ready};
    checks++;
    case_checks[case_index]++;
    if (got !== want) begin
      failures++;
      case_failures[case_index]++;
      if (case_failures[case_index] <= REPORT_LIMIT)
        $display("mismatch in %s at %0.3f ns: EN FAST BOOST READY %b, expected %b (CLK %b, PD %b, edge %0d)",
                 case_names[case_index], $realtime, got, want, clk, pd, edges);
    end
  endtask

  always @(clk or pd)
    fork
      begin
        #SETTLE;
        compare();
      end
    join_none

  // STIMULUS HELPERS
  int seed = RANDOM_SEED;

  function automatic int below(int limit);
    return ($random(seed) & 32'h7fff_ffff) % limit;
  endfunction

  task automatic hold_power_down(int periods);
    @(negedge clk);
    #3.0 pd = 1'b1;
    repeat (periods) @(posedge clk);
  endtask

  task automatic release_after_rise();
    @(posedge clk);
    #1.0 pd = 1'b0;
  endtask

  task automatic pulse(real width);
    pd = 1'b1;
    #width pd = 1'b0;
  endtask

  // RANDOM RUN
  // CLK may stop only in power-down or once READY is up, and restarts with the release.
  int wakeups = 0;

  always @(posedge model_ready) if (case_index == CASES - 1) wakeups++;

  task automatic power_down_mid_count(int edges);
    hold_power_down(3);
    release_after_rise();
    repeat (edges) @(posedge clk);
    #5.0 pd = 1'b1;
    repeat (4) @(posedge clk);
    #1.0 pd = 1'b0;
    repeat (10) @(posedge clk);
  endtask

  task automatic clock_stopped(logic level);
    hold_power_down(1);
    if (level) @(posedge clk);
    else       @(negedge clk);
    clk_run = 1'b0;
    repeat (40) @(tick);
    #3.0;
    pd      = 1'b0;
    clk_run = 1'b1;
    repeat (10) @(posedge clk);
  endtask

  task automatic random_run();
    real offset, width;
    for (int slot = 0; slot < RANDOM_SLOTS; slot++) begin
      @(tick);
      if (pd || model_ready) begin
        if (below(8) == 0) clk_run = !clk_run;
      end else begin
        clk_run = 1'b1;
      end

      // PD pulses stay clear of 0.4 ns to 0.6 ns, where a release would meet the settle check.
      offset = 1.0 + (HALF_PERIOD - 4.0) * below(1000) / 1000.0;
      if (below(2) == 0) width = 0.1 * (1 + below(3));
      else               width = 1.0 + (HALF_PERIOD - 2.0 - offset) * below(1000) / 1000.0;

      if (pd) begin
        if (below(6) == 0) begin
          #offset;
          pd      = 1'b0;
          clk_run = 1'b1;
        end
      end else begin
        case (below(48))
          0: #offset pd = 1'b1;
          1: #offset pulse(width);
          default: ;
        endcase
      end
    end
  endtask

  // CASES
  initial begin
    pd = 1'b1;
    repeat (4) @(posedge clk);

    case_index = 1;
    @(negedge clk);
    #7.0 pd = 1'b0;
    repeat (10) @(posedge clk);

    case_index = 2;
    hold_power_down(3);
    #1.0 pd = 1'b0;
    repeat (10) @(posedge clk);

    case_index = 3;
    hold_power_down(3);
    @(negedge clk);
    #(HALF_PERIOD - 1.0) pd = 1'b0;
    repeat (10) @(posedge clk);

    case_index = 4;
    hold_power_down(3);
    @(negedge clk);
    #1.0 pd = 1'b0;
    repeat (10) @(posedge clk);

    case_index = 5;
    hold_power_down(3);
    #(HALF_PERIOD - 1.0) pd = 1'b0;
    repeat (10) @(posedge clk);

    // Short PD pulses must restart the sequence from its first synchroniser stage.
    case_index = 6;
    hold_power_down(3);
    release_after_rise();
    @(posedge clk);
    #2.0 pulse(5.0);
    repeat (10) @(posedge clk);

    case_index = 7;
    hold_power_down(3);
    release_after_rise();
    repeat (4) @(posedge clk);
    @(negedge clk);
    #4.0 pulse(0.2);
    repeat (10) @(posedge clk);

    case_index = 8;
    hold_power_down(3);
    release_after_rise();
    repeat (2) @(posedge clk);
    @(negedge clk);
    #(HALF_PERIOD - 10.0) pulse(20.0);
    repeat (10) @(posedge clk);

    case_index = 9;
    hold_power_down(3);
    release_after_rise();
    repeat (8) @(posedge clk);
    #(HALF_PERIOD - 10.0) pulse(20.0);
    repeat (10) @(posedge clk);

    // PD held over several periods in the middle of the count
    case_index = 10;
    power_down_mid_count(2);
    case_index = 11;
    power_down_mid_count(4);

    // CLK stopped in power-down and restarted with the release
    case_index = 12;
    clock_stopped(1'b0);
    case_index = 13;
    clock_stopped(1'b1);

    case_index = 14;
    random_run();
    @(tick);
    clk_run = 1'b1;
    pd      = 1'b1;
    repeat (2) @(posedge clk);

    // SUMMARY
    #1.0;
    for (int index = 0; index < CASES; index++)
      $display("case %s: %0d mismatches in %0d checks", case_names[index], case_failures[index], case_checks[index]);
    $display("random run: %0d half periods, %0d wake-ups to READY", RANDOM_SLOTS, wakeups);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
