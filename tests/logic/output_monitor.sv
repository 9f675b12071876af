// ----------------------------------------------------------------------------
// output_monitor.sv  unknown outputs and trim mode in reset
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module output_monitor (
    input logic       rst_n,
    input logic [6:0] code,
    input logic       done,
    input logic       fail,
    input logic       strobe,
    input logic       trim,
    input logic       trim_n,
    input logic       on,
    input logic       on_n,
    input logic       run,
    input logic       run_n
);

  localparam int SAMPLE_NS = 10;

  int   failures = 0;
  logic armed    = 1'b0;
  logic unknown  = 1'b0;
  logic trimming = 1'b0;

  // Samples sit 5 ns off every clock and stimulus edge of the benches, and a
  // violation counts once when it begins, not at every sample it lasts. The
  // unknown test is a reduction XOR because Icarus 13 gives $isunknown of a
  // concatenation as 1 whatever its bits hold.
  initial begin
    #5;
    forever begin
      if (rst_n === 1'b0) armed = 1'b1;

      if (armed) begin
        if ((^{code, done, fail, strobe, trim, trim_n, on, on_n, run, run_n}) === 1'bx) begin
          if (!unknown) begin
            failures++;
            $display("FAIL %0d ns monitor: unknown output after reset", $time);
          end
          unknown = 1'b1;
        end else begin
          unknown = 1'b0;
        end

        if (rst_n === 1'b0 && trim !== 1'b0) begin
          if (!trimming) begin
            failures++;
            $display("FAIL %0d ns monitor: trim is %b with TRIM_RST_N low", $time, trim);
          end
          trimming = 1'b1;
        end else begin
          trimming = 1'b0;
        end
      end

      #SAMPLE_NS;
    end
  end

endmodule
