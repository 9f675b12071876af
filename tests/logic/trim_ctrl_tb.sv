// ----------------------------------------------------------------------------
// trim_ctrl_tb.sv  self-checking search testbench of trim_ctrl
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module trim_ctrl_tb;
  import trim_model::*;

  localparam int HALF_PERIOD_NS = 500;
  localparam int RANDOM_CASES   = 40;
  localparam int SEED           = 1187;
  localparam int TIMEOUT_NS     = 10_000_000;

  // ------------------------------------------------------------------ search timing
  // Edges are counted from the first TRIM_CLK edge that samples TRIM_START
  // high (edge 0). Two synchronizer edges later busy rises at step 0, steps 0
  // to 3 wait at code 64, and each bit has a settle and a decide step.
  localparam int BUSY_EDGE    = 2;
  localparam int FIRST_DECIDE = BUSY_EDGE + 5;
  localparam int LAST_DECIDE  = BUSY_EDGE + 17;
  localparam int DONE_EDGE    = 20;

  typedef enum {MODEL, STUCK_LOW, STUCK_HIGH} comparator_mode_t;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       start;
  logic       en;
  logic       cmp;
  logic [6:0] code;
  logic       done;
  logic       fail;
  logic       strobe;
  logic       trim;
  logic       trim_n;
  logic       on;
  logic       on_n;
  logic       run;
  logic       run_n;

  int               failures = 0;
  string            case_name = "reset";
  comparator_mode_t mode = MODEL;
  real              rext_ohm = 10.0e3;
  int               strobes = 0;
  int               trials[16];
  int               seed = SEED;

  trim_ctrl dut (
      .clk(clk), .rst_n(rst_n), .start(start), .en(en), .cmp(cmp),
      .code(code), .done(done), .fail(fail), .strobe(strobe),
      .trim(trim), .trim_n(trim_n), .on(on), .on_n(on_n),
      .run(run), .run_n(run_n)
  );

  output_monitor monitor (
      .rst_n(rst_n), .code(code), .done(done), .fail(fail), .strobe(strobe),
      .trim(trim), .trim_n(trim_n), .on(on), .on_n(on_n), .run(run), .run_n(run_n)
  );

  always #HALF_PERIOD_NS clk = ~clk;

  // ------------------------------------------------------------------ comparator
  // The latch decides on the code that the bank holds at the strobe's rising
  // edge and keeps its output until the next strobe.
  always @(posedge strobe) begin
    if (strobes < 16) trials[strobes] = code;
    strobes++;
    if (mode == MODEL) cmp <= comparator(code, rext_ohm);
  end

  // ------------------------------------------------------------------ checks
  task automatic check(input logic condition, input string message);
    if (condition !== 1'b1) begin
      failures++;
      $display("FAIL %0d ns %s: %s", $time, case_name, message);
    end
  endtask

  task automatic check_pins();
    check(trim_n === !trim, "trim_n is not the complement of trim");
    check(on === (en || rst_n), "on is not en or TRIM_RST_N");
    check(on_n === !on, "on_n is not the complement of on");
    check(run === (en && !trim), "run is not en and not trim");
    check(run_n === !run, "run_n is not the complement of run");
  endtask

  task automatic check_reset_values();
    check(code === 7'd0, $sformatf("code %0d in reset, 0 expected", code));
    check(done === 1'b0, "done high in reset");
    check(fail === 1'b0, "fail high in reset");
    check(strobe === 1'b0, "strobe high in reset");
    check(trim === 1'b0, "trim high in reset");
    check_pins();
  endtask

  task automatic idle(input int cycles);
    repeat (cycles) begin
      @(negedge clk);
      #1;
      check(trim === 1'b0, "trim high while idle");
      check(strobe === 1'b0, "strobe high while idle");
      check_pins();
    end
  endtask

  // ------------------------------------------------------------------ one search
  // Raises TRIM_START after a falling edge and checks every half cycle up to
  // two cycles after done. Before edge BUSY_EDGE the outputs still belong to
  // the state that the search started from (idle, done or another search).
  task automatic search(input string name, input comparator_mode_t comparator_mode,
                        input real rext, input int expected);
    logic busy_before;
    logic done_before;

    @(negedge clk);
    case_name   = name;
    mode        = comparator_mode;
    rext_ohm    = rext;
    busy_before = trim;
    done_before = done;
    if (mode == STUCK_LOW)  cmp = 1'b0;
    if (mode == STUCK_HIGH) cmp = 1'b1;
    start = 1'b1;

    for (int edge_count = 0; edge_count <= DONE_EDGE + 2; edge_count++) begin
      @(posedge clk);
      #1;
      if (edge_count == BUSY_EDGE) strobes = 0;

      if (edge_count < BUSY_EDGE) begin
        check(trim === busy_before, $sformatf("trim changed at edge %0d before busy", edge_count));
        check(done === done_before, $sformatf("done changed at edge %0d before busy", edge_count));
      end else begin
        check(trim === (edge_count <= LAST_DECIDE),
              $sformatf("trim is %b at edge %0d", trim, edge_count));
        check(done === (edge_count >= DONE_EDGE),
              $sformatf("done is %b at edge %0d", done, edge_count));
      end
      if (edge_count >= BUSY_EDGE && edge_count <= FIRST_DECIDE)
        check(code === 7'd64, $sformatf("code %0d at edge %0d, 64 held until the MSB is decided",
                                        code, edge_count));
      check(fail === (done && (code == 7'd0 || code == 7'd127)),
            $sformatf("fail is %b with done %b and code %0d", fail, done, code));
      check_pins();

      @(negedge clk);
      #1;
      if (edge_count >= BUSY_EDGE || !busy_before)
        check(strobe === (edge_count >= FIRST_DECIDE && edge_count <= LAST_DECIDE
                          && (edge_count - FIRST_DECIDE) % 2 == 0),
              $sformatf("strobe is %b after edge %0d", strobe, edge_count));
    end

    check(strobes == 7, $sformatf("%0d strobes, 7 expected", strobes));
    for (int index = 0; index < 7 && index < strobes; index++)
      check(trials[index] == trial_code(expected, 6 - index),
            $sformatf("code %0d at strobe %0d, %0d expected", trials[index], index,
                      trial_code(expected, 6 - index)));
    check(code === 7'(expected), $sformatf("result %0d, %0d expected", code, expected));
    check(done === 1'b1, "done low after the search");
    check(fail === (expected == 0 || expected == 127),
          $sformatf("fail is %b at result %0d", fail, code));

    @(negedge clk);
    start = 1'b0;
    idle(2);
  endtask

  // Positions keep at least 0.05 of a code from every boundary, so no
  // rounding of the bank conductance decides a case.
  task automatic model_case(input real position);
    search($sformatf("REXT at code %.2f", position), MODEL, rext_at(position),
           expected_code(rext_at(position)));
  endtask

  // ------------------------------------------------------------------ stimulus
  initial begin
    rst_n = 1'b0;
    start = 1'b0;
    en    = 1'b0;
    cmp   = 1'b0;
    repeat (3) @(negedge clk);
    #1;
    check_reset_values();
    rst_n = 1'b1;
    idle(2);

    // bank ends and mid-scale
    model_case(0.5);
    model_case(0.95);
    model_case(1.05);
    model_case(1.5);
    model_case(2.5);
    model_case(63.5);
    model_case(64.5);
    model_case(125.5);
    model_case(126.5);
    model_case(126.95);
    model_case(127.5);
    search("REXT open", MODEL, 1.0e12, 0);
    search("REXT shorted", MODEL, 1.0e-3, 127);

    // stuck comparator
    search("comparator stuck at 0", STUCK_LOW, 10.0e3, 127);
    search("comparator stuck at 1", STUCK_HIGH, 10.0e3, 0);

    // random codes, searched from run mode every other case
    for (int index = 0; index < RANDOM_CASES; index++) begin
      en = index[0];
      model_case(($unsigned($random(seed)) % 128) + 0.05
                 + 0.9 * (($unsigned($random(seed)) % 1000) / 1000.0));
    end
    en = 1'b0;

    // new start edge during a search
    case_name = "restart";
    mode      = MODEL;
    rext_ohm  = rext_at(37.5);
    @(negedge clk);
    start = 1'b1;
    repeat (BUSY_EDGE + 6) @(negedge clk);
    start = 1'b0;
    repeat (2) @(negedge clk);
    #1;
    check(trim === 1'b1, "trim low before the restart");
    search("restart", MODEL, rext_at(90.5), 90);

    // reset during a decide step, with the strobe high
    case_name = "reset in search";
    en        = 1'b1;
    rext_ohm  = rext_at(100.5);
    @(negedge clk);
    start = 1'b1;
    repeat (BUSY_EDGE + 8) @(negedge clk);
    #100;
    check(strobe === 1'b1 && trim === 1'b1, "not in a decide step at the reset");
    rst_n = 1'b0;
    #1;
    check(trim === 1'b0, "trim high 1 ns after TRIM_RST_N fell");
    check_reset_values();
    repeat (3) begin
      @(posedge clk);
      #1;
      check_reset_values();
      @(negedge clk);
      #1;
      check_reset_values();
      start = ~start;
    end
    start = 1'b0;
    @(negedge clk);
    rst_n = 1'b1;
    idle(3);
    check(code === 7'd0 && done === 1'b0, "search went on after the reset");
    en = 1'b0;

    model_case(64.5);

    $display("failures = %0d", failures + monitor.failures);
    $finish;
  end

  // A run that stops here prints no count, so it fails.
  initial begin
    #TIMEOUT_NS;
    $display("FAIL %0d ns: time-out", $time);
    $finish;
  end

endmodule
