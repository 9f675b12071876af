// ----------------------------------------------------------------------------
// trim_ctrl.sv  successive-approximation trim controller
// ----------------------------------------------------------------------------

module trim_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       en,
    input  logic       cmp,
    output logic [6:0] code,
    output logic       done,
    output logic       fail,
    output logic       strobe,
    output logic       trim,
    output logic       trim_n,
    output logic       on,
    output logic       on_n,
    output logic       run,
    output logic       run_n
);

  // ------------------------------------------------------------------ timing
  localparam int WAIT_STEPS = 4;
  localparam int LAST_STEP  = WAIT_STEPS + 2 * 7 - 1;

  logic [1:0] start_sync;
  logic       start_seen;
  logic       busy;
  logic [4:0] step;
  logic [2:0] bit_index;
  logic       decide;

  // ------------------------------------------------------------------ start edge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start_sync <= 2'b00;
      start_seen <= 1'b0;
    end else begin
      start_sync <= {start_sync[0], start};
      start_seen <= start_sync[1];
    end
  end

  // ------------------------------------------------------------------ search
  assign decide    = (step >= 5'(WAIT_STEPS)) && step[0];
  assign bit_index = 3'(6 - ((step - 5'(WAIT_STEPS)) >> 1));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy <= 1'b0;
      done <= 1'b0;
      step <= '0;
      code <= '0;
    end else if (start_sync[1] && !start_seen) begin
      busy <= 1'b1;
      done <= 1'b0;
      step <= '0;
      code <= 7'b100_0000;
    end else if (busy) begin
      if (decide) begin
        // Comparator high means V(REXT) above VREF: the bank is too low, so
        // the bit under test is cleared.
        if (cmp) code[bit_index] <= 1'b0;
        if (bit_index != 3'd0) code[bit_index - 3'd1] <= 1'b1;
      end
      if (step == 5'(LAST_STEP)) begin
        busy <= 1'b0;
        done <= 1'b1;
      end else begin
        step <= step + 5'd1;
      end
    end
  end

  // Strobe rises at the falling clock edge of each decide step, so the
  // latch has half a cycle to settle before the next rising edge samples it.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) strobe <= 1'b0;
    else        strobe <= busy && decide;
  end

  // ------------------------------------------------------------------ outputs
  assign fail   = done && ((code == 7'd0) || (code == 7'd127));
  assign trim   = busy && rst_n;
  assign trim_n = !trim;
  assign on     = en || rst_n;
  assign on_n   = !on;
  assign run    = en && !trim;
  assign run_n  = !run;

endmodule
