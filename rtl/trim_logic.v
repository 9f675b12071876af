// ----------------------------------------------------------------------------
// trim_logic.v  co-simulation top of the synthesized controller
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

// d_cosim maps its ports in this order: inputs first, then the outputs.
module trim_logic (
    input        clk,
    input        rst_n,
    input        start,
    input        en,
    input        cmp,
    output [6:0] code,
    output       done,
    output       fail,
    output       strobe,
    output       trim,
    output       trim_n,
    output       on,
    output       on_n,
    output       run,
    output       run_n
);

  trim_ctrl controller (
      .clk(clk), .rst_n(rst_n), .start(start), .en(en), .cmp(cmp),
      .code(code), .done(done), .fail(fail), .strobe(strobe),
      .trim(trim), .trim_n(trim_n), .on(on), .on_n(on_n),
      .run(run), .run_n(run_n)
  );

  // Power-up state: +preset_busy_ns=N holds the busy flop's output high for
  // N ns, as a flop that powers up set would, from 0 or from
  // +preset_busy_from_ns=T.
  integer preset_ns;
  integer preset_from_ns;
  initial begin
    if ($value$plusargs("preset_busy_ns=%d", preset_ns)) begin
      if (!$value$plusargs("preset_busy_from_ns=%d", preset_from_ns)) preset_from_ns = 0;
      #(preset_from_ns) force controller.busy = 1'b1;
      #(preset_ns) release controller.busy;
    end
  end

endmodule
