// ----------------------------------------------------------------------------
// trim_reset_tb.sv  reset test of the trim_ctrl RTL
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module trim_reset_tb;

  localparam int HALF_PERIOD_NS = 500;
  localparam int SEED           = 2213;
  localparam int TIMEOUT_NS     = 1_000_000;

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

  int    failures = 0;
  string case_name = "power-up";
  int    seed = SEED;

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

  // Any decision will do here; only unknown outputs are looked for.
  always @(posedge strobe) cmp <= $random(seed);

  // ------------------------------------------------------------------ checks
  task automatic check(input logic condition, input string message);
    if (condition !== 1'b1) begin
      failures++;
      $display("FAIL %0d ns %s: %s", $time, case_name, message);
    end
  endtask

  task automatic check_known();
    check((^{code, done, fail, strobe, trim, trim_n, on, on_n, run, run_n}) !== 1'bx,
          $sformatf("unknown output: code %b done %b fail %b strobe %b trim %b/%b on %b/%b run %b/%b",
                    code, done, fail, strobe, trim, trim_n, on, on_n, run, run_n));
  endtask

  task automatic check_run_mode();
    check(trim === 1'b0, $sformatf("trim is %b with TRIM_RST_N low", trim));
    check(trim_n === 1'b1, $sformatf("trim_n is %b with TRIM_RST_N low", trim_n));
    check(run === en && run_n === !en, $sformatf("run is %b with en %b in reset", run, en));
  endtask

  task automatic check_reset_values();
    check_known();
    check_run_mode();
    check(code === 7'd0 && done === 1'b0 && fail === 1'b0 && strobe === 1'b0,
          $sformatf("code %0d done %b fail %b strobe %b in reset", code, done, fail, strobe));
    check(on === en && on_n === !en, $sformatf("on is %b with en %b in reset", on, en));
  endtask

  // Every flop of the RTL, forced to 1 as a power-up state or an upset might
  // leave it.
  task automatic force_flops();
    force dut.start_sync = '1;
    force dut.start_seen = 1'b1;
    force dut.busy       = 1'b1;
    force dut.done       = 1'b1;
    force dut.step       = '1;
    force dut.code       = '1;
    force dut.strobe     = 1'b1;
  endtask

  task automatic release_flops();
    release dut.start_sync;
    release dut.start_seen;
    release dut.busy;
    release dut.done;
    release dut.step;
    release dut.code;
    release dut.strobe;
  endtask

  // Pulses TRIM_START and runs a full search with outputs checked each half cycle.
  task automatic search_known(input int cycles);
    @(negedge clk);
    start = 1'b1;
    repeat (cycles) begin
      @(posedge clk);
      #1;
      check_known();
      @(negedge clk);
      #1;
      check_known();
    end
    start = 1'b0;
  endtask

  task automatic release_and_search(input string name);
    case_name = name;
    @(negedge clk);
    rst_n = 1'b1;
    #1;
    check_known();
    search_known(24);
  endtask

  // ------------------------------------------------------------------ stimulus
  initial begin
    rst_n = 1'b0;
    start = 1'b0;
    en    = 1'b0;
    cmp   = 1'b0;
    #1;
    check_reset_values();

    repeat (3) begin
      @(posedge clk);
      #1;
      check_reset_values();
    end

    // every flop at 1 with the reset held
    case_name = "flops forced to 1";
    for (int enable = 0; enable < 2; enable++) begin
      en = enable[0];
      @(negedge clk);
      force_flops();
      #1;
      check_run_mode();
      repeat (2) begin
        start = ~start;
        @(posedge clk);
        #1;
        check_run_mode();
        @(negedge clk);
        #1;
        check_run_mode();
      end

      // A released flop keeps its forced value until the next clock edge
      // resets it, so trim is checked in that window too.
      #100;
      release_flops();
      #1;
      check_run_mode();
      @(posedge clk);
      @(negedge clk);
      #1;
      check_reset_values();
    end
    start = 1'b0;
    en    = 1'b0;

    release_and_search("search after reset");

    // reset in a search, taken while every flop is forced to 1
    case_name = "forced flops, reset in search";
    en = 1'b1;
    @(negedge clk);
    start = 1'b1;
    repeat (9) @(negedge clk);
    #100;
    force_flops();
    #100;
    rst_n = 1'b0;
    #1;
    check_run_mode();
    @(posedge clk);
    #1;
    check_run_mode();
    release_flops();
    start = 1'b0;
    @(posedge clk);
    @(negedge clk);
    #1;
    check_reset_values();

    // release with en high
    release_and_search("search after a second reset");

    #1;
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
