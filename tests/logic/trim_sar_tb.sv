// Trim search logic testbench

`timescale 1ns / 1ps

module trim_sar_tb;

  localparam realtime PERIOD = 50.0;
  localparam realtime START_LATENCY = 2.5 * PERIOD;
  localparam realtime FIRST_RELEASE = 20 * PERIOD;
  localparam realtime HOLD = 4 * PERIOD;
  localparam realtime WINDOW = 2 * PERIOD;
  localparam realtime SEARCH = 51 * PERIOD;
  localparam realtime COMPARATOR_DELAY = 2.0;
  localparam int SEARCH_WAIT = 60;
  localparam int ARRAY_BASE = 28;
  localparam real VREF = 0.4;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       en = 1'b1;
  logic       trim_start = 1'b0;
  logic       comp_out = 1'bx;
  logic [4:0] fuse_code = '0;
  logic       fuse_valid = 1'b0;
  logic       trim_en;
  logic       replica_reset;
  logic       comp_az;
  logic       comp_strobe;
  logic       trim_done;
  logic [4:0] trim_code;
  logic [4:0] filter_code;

  int         failures = 0;
  int         reset_unknowns = 0;
  int         strobes = 0;
  int         expected = 0;
  real        tau_unit = 1.0;
  realtime    ramp_start = 0.0;
  logic [4:0] released_code;
  realtime    search_time = -1.0e9;
  realtime    release_time, reset_time, az_fall_time, strobe_rise_time, strobe_fall_time;
  realtime    enable_rise_time, enable_fall_time;

  trim_sar dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL at %0.1f ns: %s", $realtime, what);
    end
  endtask

  // Replica integrator
  // Its input resistor stays on vref, so the charge grows linearly from the reset release, and
  // the output is that charge over the array of the code present now.
  always @(negedge replica_reset) ramp_start = $realtime;

  function automatic real replica_out();
    if (replica_reset !== 1'b0) return 0.0;
    return VREF * ($realtime - ramp_start) / (tau_unit * (ARRAY_BASE + trim_code));
  endfunction

  // Auto-zeroed comparator
  // The output latch holds each decision through the next auto-zero until the next strobe. A
  // strobe during auto-zero resolves on the preamplifier's own offset, so its output is X.
  always @(posedge comp_strobe) begin
    if (comp_az === 1'b0) comp_out <= #(COMPARATOR_DELAY) (replica_out() > VREF);
    else comp_out <= #(COMPARATOR_DELAY) 1'bx;
  end

  // Largest code whose time constant fits in the window
  function automatic int expected_code(input real unit);
    int code;
    code = int'($floor(WINDOW / unit)) - ARRAY_BASE;
    if (code < 0) return 0;
    if (code > 31) return 31;
    return code;
  endfunction

  // Record edge times
  always @(negedge replica_reset) release_time = $realtime;
  always @(posedge replica_reset) reset_time = $realtime;
  always @(negedge comp_az) az_fall_time = $realtime;
  always @(posedge comp_strobe) strobe_rise_time = $realtime;
  always @(negedge comp_strobe) strobe_fall_time = $realtime;
  always @(posedge trim_en) enable_rise_time = $realtime;
  always @(negedge trim_en) enable_fall_time = $realtime;

  // Check the hold before each integration
  // Edges of a search that a restart cut short are skipped.
  always @(negedge replica_reset) begin
    #1;
    released_code = trim_code;
    if (release_time > search_time) begin
      if (strobes == 0)
        check(release_time - search_time == FIRST_RELEASE, "first release not 20 cycles after start");
      else
        check(release_time - reset_time == HOLD, "replica reset not held for 4 cycles");
      check(trim_en, "replica released while trim_en is low");
    end
  end

  // Check the window and the trial code at each strobe
  always @(posedge comp_strobe) begin
    #1;
    check(strobe_rise_time - release_time == WINDOW, "window is not exactly 100 ns");
    check(az_fall_time - release_time == 1.5 * PERIOD, "comp_az did not fall 1.5 cycles after release");
    check(!replica_reset && !comp_az, "strobe while replica or comparator is in reset");
    check(trim_code == released_code, "code moved during the window");
    if (strobe_rise_time > search_time) begin
      check(strobes < 5, "more than five strobes in a search");
      if (strobes < 5) begin
        check(trim_code[4-strobes] == 1'b1, "trial bit not set");
        check((trim_code & ((5'd1 << (4 - strobes)) - 5'd1)) == '0, "bits below the trial bit not clear");
        check((trim_code >> (5 - strobes)) == (expected >> (5 - strobes)),
              $sformatf("decided bits of trial code %0d differ from expected code %0d", trim_code, expected));
      end
      strobes++;
    end
  end

  // Check the end of each strobe and the return of comp_az
  always @(negedge comp_strobe) begin
    if (rst_n && en) begin
      #1;
      check(strobe_fall_time - strobe_rise_time == PERIOD, "strobe not one cycle wide");
      check(reset_time == strobe_fall_time, "replica reset did not return with the strobe end");
      #(PERIOD / 2 - 2);
      check(!comp_az, "comp_az returned before the falling edge");
      #2;
      check(comp_az, "comp_az did not return half a cycle after the strobe");
    end
  end

  // Check the start
  always @(posedge trim_en) begin
    #1;
    check(enable_rise_time == search_time, "trim_en not raised 3 edges after trim_start");
    check(!trim_done, "trim_done still high during a search");
    check(trim_code == '0, "register not cleared at start");
    check(replica_reset && comp_az && !comp_strobe, "trim blocks not in reset at start");
  end

  // Check the end
  always @(posedge trim_done) begin
    #1;
    check(!trim_en && enable_fall_time == $realtime - 1, "trim_en did not fall with trim_done");
    check($realtime - 1 - search_time == SEARCH, "search did not take 51 cycles");
    check(strobes == 5, "search did not strobe five times");
    check(replica_reset && !comp_strobe, "trim blocks not back in reset at the end");
  end

  // Check the fuse multiplexer every cycle
  always @(negedge clk) begin
    if (rst_n && en)
      check(filter_code == (fuse_valid ? fuse_code : trim_code), "filter_code is not the fuse multiplexer");
  end

  // Start a search on a falling edge, so it is taken 2.5 cycles later
  // The part's trip is the real code at which its time constant equals the window.
  task automatic start_search(input real trip);
    @(negedge clk);
    tau_unit = WINDOW / (ARRAY_BASE + trip);
    expected = expected_code(tau_unit);
    trim_start = 1'b1;
    search_time = $realtime + START_LATENCY;
    strobes = 0;
    repeat (4) @(negedge clk);
    trim_start = 1'b0;
  endtask

  task automatic finish_search(input string name);
    repeat (SEARCH_WAIT) @(posedge clk);
    #1;
    check(trim_done && !trim_en, {name, ": search did not finish"});
    check(trim_code == expected, $sformatf("%s: tau unit %0.4f ns gave code %0d, expected %0d",
                                           name, tau_unit, trim_code, expected));
  endtask

  // Wait as long as a search takes and check that none started
  task automatic expect_no_search(input string name);
    repeat (SEARCH_WAIT) @(posedge clk);
    #1;
    check(enable_rise_time < $realtime - SEARCH_WAIT * PERIOD, {name, ": trim_en rose"});
    check_reset_values(name);
  endtask

  // Count output bits that are X or Z while in reset
  task automatic count_unknowns(input string name);
    logic [16:0] outputs;
    outputs = {trim_en, replica_reset, comp_az, comp_strobe, trim_done, trim_code, filter_code};
    for (int k = 0; k < $bits(outputs); k++)
      if ($isunknown(outputs[k])) begin
        reset_unknowns++;
        $display("UNKNOWN at %0.1f ns: %s, output bit %0d", $realtime, name, k);
      end
  endtask

  task automatic check_reset_values(input string name);
    check(trim_code == 5'd12, {name, ": trim_code not 12"});
    check(!trim_en && !trim_done && !comp_strobe, {name, ": trim_en, trim_done or comp_strobe high"});
    check(replica_reset && comp_az, {name, ": replica_reset or comp_az low"});
  endtask

  initial begin
    // Check the power-up state
    $display("trim_sar_tb: power-up");
    #1 rst_n = 1'b0;
    #1;
    count_unknowns("power-up");
    repeat (3) @(posedge clk);
    #1;
    count_unknowns("power-up");
    check_reset_values("power-up");
    check(filter_code == 5'd12, "power-up: filter_code not 12");
    @(negedge clk) rst_n = 1'b1;
    repeat (5) @(posedge clk);
    #1;
    check_reset_values("after reset release");

    // Search parts that trip half a step above every code
    $display("trim_sar_tb: every code");
    for (int code = 0; code < 32; code++) begin
      start_search(code + 0.5);
      check(expected == code, $sformatf("every code: trip at %0d.5 expects code %0d", code, expected));
      finish_search($sformatf("every code, %0d", code));
    end

    // Keep the result after the search
    repeat (20) @(posedge clk);
    #1;
    check(trim_done && trim_code == 5'd31, "result not held after the search");

    // Search parts beyond both ends of the array
    $display("trim_sar_tb: fast part, every code trips");
    start_search(40.0);
    check(expected == 31, "fast part: expected code not 31");
    finish_search("fast part");
    $display("trim_sar_tb: slow part, no code trips");
    start_search(-8.0);
    check(expected == 0, "slow part: expected code not 0");
    finish_search("slow part");

    // Search with the fuse selected
    $display("trim_sar_tb: fuse selected during a search");
    fuse_code = 5'd7;
    fuse_valid = 1'b1;
    start_search(21.5);
    finish_search("fused part");
    check(filter_code == 5'd7, "fused part: filter_code left the fuse");
    fuse_valid = 1'b0;
    #1;
    check(filter_code == 5'd21, "fuse released: filter_code not the search result");

    // Restart during a search
    $display("trim_sar_tb: restart during a search");
    start_search(3.5);
    repeat (25) @(posedge clk);
    start_search(26.5);
    finish_search("restart");

    // Reset during a search
    $display("trim_sar_tb: reset during a search");
    start_search(9.5);
    repeat (30) @(posedge clk);
    #7 rst_n = 1'b0;
    #1;
    count_unknowns("asynchronous reset");
    check_reset_values("asynchronous reset");
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (5) @(posedge clk);
    #1;
    check_reset_values("reset during a search");
    start_search(17.5);
    finish_search("after reset");

    // Power down during a search, then start a search in power-down with a fuse selected
    $display("trim_sar_tb: power-down");
    start_search(5.5);
    repeat (30) @(posedge clk);
    #7 en = 1'b0;
    #1;
    count_unknowns("power-down");
    check_reset_values("power-down during a search");
    fuse_code = 5'd19;
    fuse_valid = 1'b1;
    search_time = 1.0e9;
    @(negedge clk) trim_start = 1'b1;
    repeat (4) @(negedge clk);
    trim_start = 1'b0;
    expect_no_search("start in power-down");
    check(filter_code == 5'd19, "power-down: filter_code left the fuse");
    count_unknowns("power-down");
    fuse_valid = 1'b0;

    // Wake with trim_start held high, which must not start a search
    @(negedge clk) trim_start = 1'b1;
    repeat (3) @(negedge clk);
    en = 1'b1;
    expect_no_search("wake with trim_start high");
    @(negedge clk) trim_start = 1'b0;
    start_search(14.5);
    finish_search("after power-down");

    $display("trim_sar_tb: done, failures %0d, reset unknowns %0d", failures, reset_unknowns);
    $finish;
  end

endmodule
